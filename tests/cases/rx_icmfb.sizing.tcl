# Whole ICMFB OTA with rough hand sizes, for tests of the writers before the sizer runs
set sizing {
    format 1
    kit sky130A
    prefix rx
    block rx_icmfb
    ports {vdd vss ibias inp inn out}
    corners {design ss_hot offset tt}
    cells {
        rx_icmfb_pair {
            ports {inp inn dp dn tail vss}
            devices {
                m1 {type nfet_g5v0d10v5 role pair w 112 wf 4 nf 28 l 1.2 m 1 pins {d dp g inp s tail b vss}}
                m2 {type nfet_g5v0d10v5 role pair w 112 wf 4 nf 28 l 1.2 m 1 pins {d dn g inn s tail b vss}}
            }
        }
        rx_icmfb {
            ports {vdd vss ibias inp inn out}
            instances {
                xpair {cell rx_icmfb_pair pins {inp inp inn inn dp fold_p dn fold_n tail tail vss vss}}
            }
            devices {
                mtail {type nfet_g5v0d10v5 role tail w 72 wf 4 nf 18 l 1.2 m 1 pins {d tail g vbn s vss b vss}}
                mfoldp {type pfet_g5v0d10v5 role fold match fold w 40 wf 4 nf 10 l 1.2 m 1 pins {d fold_p g vbp s vdd b vdd}}
                mfoldn {type pfet_g5v0d10v5 role fold match fold w 40 wf 4 nf 10 l 1.2 m 1 pins {d fold_n g vbp s vdd b vdd}}
                mpcp {type pfet_g5v0d10v5 role pcasc match pcasc w 32 wf 4 nf 8 l 0.8 m 1 pins {d mirror g vbpc s fold_p b vdd}}
                mpcn {type pfet_g5v0d10v5 role pcasc match pcasc w 32 wf 4 nf 8 l 0.8 m 1 pins {d out g vbpc s fold_n b vdd}}
                mncp {type nfet_g5v0d10v5 role ncasc match ncasc w 16 wf 4 nf 4 l 0.5 m 1 pins {d mirror g vbnc s mid_p b vss}}
                mncn {type nfet_g5v0d10v5 role ncasc match ncasc w 16 wf 4 nf 4 l 0.5 m 1 pins {d out g vbnc s mid_n b vss}}
                mmirp {type nfet_g5v0d10v5 role mirror match mirror w 16 wf 4 nf 4 l 1.2 m 1 pins {d mid_p g mirror s vss b vss}}
                mmirn {type nfet_g5v0d10v5 role mirror match mirror w 16 wf 4 nf 4 l 1.2 m 1 pins {d mid_n g mirror s vss b vss}}
                mref {type nfet_g5v0d10v5 role ref w 8 wf 4 nf 2 l 1.2 m 1 pins {d vbn g vbn s vss b vss}}
                mrefc {type nfet_g5v0d10v5 role ref_cascode w 8 wf 4 nf 2 l 1.2 m 1 pins {d ibias g ibias s vbn b vss}}
                mtr {type nfet_g5v0d10v5 role transfer w 8 wf 4 nf 2 l 1.2 m 1 pins {d tr g vbn s vss b vss}}
                mtrc {type nfet_g5v0d10v5 role transfer_cascode w 8 wf 4 nf 2 l 1.2 m 1 pins {d vbp g ibias s tr b vss}}
                mpd {type pfet_g5v0d10v5 role pdiode w 4 wf 4 nf 1 l 1.2 m 1 pins {d vbp g vbp s vdd b vdd}}
                mpb1 {type pfet_g5v0d10v5 role pbias stack pbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d pb1 g vbpc s vdd b vdd}}
                mpb2 {type pfet_g5v0d10v5 role pbias stack pbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d pb2 g vbpc s pb1 b vdd}}
                mpb3 {type pfet_g5v0d10v5 role pbias stack pbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d vbpc g vbpc s pb2 b vdd}}
                mpsink {type nfet_g5v0d10v5 role pbias_sink w 4 wf 4 nf 1 l 1.2 m 1 pins {d vbpc g vbn s vss b vss}}
                mnsrc {type pfet_g5v0d10v5 role nbias_source w 4 wf 4 nf 1 l 1.2 m 1 pins {d vbnc g vbp s vdd b vdd}}
                mnb1 {type nfet_g5v0d10v5 role nbias stack nbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d vbnc g vbnc s nb1 b vss}}
                mnb2 {type nfet_g5v0d10v5 role nbias stack nbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d nb1 g vbnc s nb2 b vss}}
                mnb3 {type nfet_g5v0d10v5 role nbias stack nbias w 4 wf 4 nf 1 l 1.2 m 1 pins {d nb2 g vbnc s vss b vss}}
            }
        }
    }
    predictions {}
    timing {clock 80e6 clocks_per_conversion 2 settle 20e-9 accuracy 0.005}
}
