# One-cell sizing for the port check tests
set sizing {
    format 1
    kit sky130A
    prefix rx
    block rx_icmfb
    ports {vdd vss ibias inp inn out}
    cells {
        rx_icmfb_pair {
            ports {inp inn dp dn tail vss}
            devices {
                m1 {type nfet_g5v0d10v5 role pair w 112 wf 4 nf 28 l 0.5 m 1 pins {d dp g inp s tail b vss}}
                m2 {type nfet_g5v0d10v5 role pair w 112 wf 4 nf 28 l 0.5 m 1 pins {d dn g inn s tail b vss}}
            }
        }
    }
    predictions {}
}
