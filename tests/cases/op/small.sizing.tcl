# Small block for the op parser and judge tests: one device of each kind and a stack of two
set sizing {
    format 1
    kit sky130A
    prefix rx
    block rx_icmfb
    ports {vdd vss ibias inp inn out}
    cells {
        rx_icmfb {
            ports {vdd vss ibias inp inn out}
            devices {
                mn {type nfet_g5v0d10v5 role tail w 8 wf 4 nf 2 l 1.2 m 1 pins {d out g inp s vss b vss}}
                mp {type pfet_g5v0d10v5 role load w 8 wf 4 nf 2 l 1.2 m 1 pins {d out g ibias s vdd b vdd}}
                ms1 {type nfet_g5v0d10v5 role nbias stack nbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d inn g inn s mid b vss}}
                ms2 {type nfet_g5v0d10v5 role nbias stack nbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d mid g inn s vss b vss}}
            }
        }
    }
    predictions {tt {idd_ua 100.0}}
}
