<!-- Written by: tclsh ilot.tcl report build/lrx_icmfb -->
# lrx_icmfb, the ICMFB OTA

The specification table and the area come from the sign-off run in `build/signoff/lrx_icmfb` (`signoff run signoff/lrx_icmfb.toml`) on the extracted layout, whose verdict was SIGNOFF PASS.

| Figures | Run | Netlist |
|---|---|---|
| Specification table | the sign-off run in `build/signoff/lrx_icmfb` | the extracted layout |
| Area | the same sign-off run | the drawn layout |
| Loop gain and common-mode step | runs of this datasheet at tt and ss_hot | the extracted layout (`build/extracted/lrx_icmfb.spice`) |
| Offset histogram | runs of the offset deck for this datasheet | the extracted layout (`build/extracted/lrx_icmfb.spice`) |
| Predictions | the prediction check at tt and ss_hot | the schematic (`build/lrx_icmfb/xschem/lrx_icmfb.spice`) |
| Devices and gm/ID | the op run at tt (`build/lrx_icmfb/op/tt/op.log`) | the schematic (`build/lrx_icmfb/xschem/lrx_icmfb.spice`) |

`lrx_icmfb` is the input common-mode feedback OTA of an ultrasound receive front end. It is a single-ended folded cascode on the SKY130 5 V devices. The NMOS input pair folds into PMOS current sources with PMOS cascodes, and the output is taken from a wide-swing NMOS cascode mirror. Every bias voltage is made inside the block from the current that `ibias` sinks. The input pair (`xpair.m1` and `xpair.m2`) has 64 fingers of 4 µm at L = 0.8 µm in each device. At tt the op run of the schematic gives 180.4 µA from `vdd`, the reference included, and 73.6 µA in the tail (`mtail`).

You hold `inp` at vcm and close the loop from `out` through the read network of the ADC (C_CM on `out`, C_SNS on `inn`), as the `cmstep` testbench does. The testbenches take vcm = 1.5 V and `ibias` = 10 µA. The `ac`, `noise` and `offset` testbenches put `cload` (2 pF) on `out`. `cmstep` loads `out` with the read network alone, and the settling row holds for that load.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | supply, 3.3 V at tt |
| `vss` | supply | ground and substrate |
| `ibias` | input | reference current into the block (10 µA) |
| `inp` | input | common-mode reference, held at vcm (1.5 V) |
| `inn` | input | sensed common mode from C_SNS |
| `out` | output | drives C_CM |

`ibias` must sink 10 µA. Every row is signed off at exactly that current, and the UGB falls with it, so with the UGB row's margin of 6.0 % at fs_hot a reference that runs low can miss that row. The pin sits two NMOS gate-source voltages (`mrefc` on `mref`) above `vss`, so the source that feeds it must keep its current with only the rest of the supply across it.

## Specification

Every row below comes from the last sign-off run on the extracted layout. The worst value is the least for a lower limit, the greatest for an upper limit and the one farthest from the middle for a two-sided row. The margin is taken to the limit that binds, relative to it. The offset row is judged on the mean and three sigma of its mismatch samples, so its two values are mean − 3σ and mean + 3σ. A stretch row gates nothing.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| DC loop gain in unity feedback, 2 pF load (`dc_gain`) | ≥ 55 dB | 66.9 dB | fs_hot | 21.6 % | met |
| Unity-gain bandwidth, 2 pF load (`ugb`) | ≥ 35 MHz | 37.09 MHz | fs_hot | 6.0 % | met |
| Phase margin at the unity-gain frequency, 2 pF load (`phase_margin`) | ≥ 60° | 71.22° | sf_cold | 18.7 % | met |
| Common-mode step of vstep at the ADC input nodes settled to 0.5 % of the step, 40 MHz boxcar clock (`cm_settle`) | ≤ 40 ns | 33.71 ns | fs_hot | 15.7 % | met |
| Current from the supply, reference current included (`supply_current`) | ≤ 200 µA | 180.5 µA | ff_cold | 9.7 % | met |
| Input offset, mean and three sigma over mismatch samples (`offset`) | -8 to 8 mV | -4.293 mV | tt, 3sigma of 40 samples | 46.3 % | met |
| Input-referred noise density at 10 MHz (`input_noise`) | ≤ 12 nV/√Hz | 11.24 nV/√Hz | fs_hot | 6.3 % | met (stretch) |
| Bounding box of the laid-out block (`area`) | ≤ 2500 µm² | 1.17e+04 µm² | the bounding box of lrx_icmfb | -368.1 % | missed (stretch) |

## Loop gain

The `ac` testbench breaks the unity-feedback loop at `out` with Tian's double injection. These runs use the extracted layout (`build/extracted/lrx_icmfb.spice`), at tt, the offset corner of the specification, and ss_hot, its design corner.

| Corner | DC gain (dB) | UGB (MHz) | Phase margin (°) |
|---|---|---|---|
| tt | 69.19 | 42.24 | 71.86 |
| ss_hot | 67.73 | 37.4 | 72.06 |

![Loop gain and phase at tt and ss_hot](lrx_icmfb_loop.png)

## Common-mode step

The `cmstep` testbench drives the two reads of the read phase at tt on the same netlist. Read 1 starts from the reset state with channel A's nodes vstep above vcm. Read 2 follows a cut-off read and the reset slot, with channel B's nodes vstep below vcm. The lower panel shows how far the common mode of each read is from its own final value, and the dashed line is the settling band of 0.5 % of vstep. Read 1 settles in 28.95 ns and read 2 in 29.49 ns.

![Common mode of both reads at tt](lrx_icmfb_cmstep.png)

## Offset

The 40 mismatch samples at tt (seeds 110001 to 110040) come from runs of the offset deck for this datasheet on `build/extracted/lrx_icmfb.spice`. Their mean is -0.44 mV and their sigma 1.52 mV, so mean − 3σ is -4.98 mV and mean + 3σ is 4.11 mV. Sign-off draws its own samples, so its figures in the specification table differ.

![Histogram of the offset samples](lrx_icmfb_offset.png)

## Predictions

The sizer predicts these figures from the lookup tables, and the prediction check simulates them on the schematic (the op run for the pair's gm, the `ac` testbench for the gain and the UGB). The schematic has no wiring, so its UGB is compared with the UGB that the sizer predicts with every wiring allowance at zero.

| Corner | Figure | Predicted | Simulated | Difference |
|---|---|---|---|---|
| tt | Pair gm (mS) | 0.7103 | 0.7125 | +0.3 % |
| tt | DC gain (dB) | 67.93 | 69.23 | +1.30 dB |
| tt | UGB, schematic without wiring (MHz) | 45.36 | 44.97 | -0.9 % |
| ss_hot | Pair gm (mS) | 0.6271 | 0.6335 | +1.0 % |
| ss_hot | DC gain (dB) | 65.96 | 68.28 | +2.32 dB |
| ss_hot | UGB, schematic without wiring (MHz) | 40.05 | 40.03 | -0.1 % |

## Devices

Every finger is 4 µm wide. The gm/ID and the region come from the op run of the schematic at tt, the offset corner (`build/lrx_icmfb/op/tt/op.log`). A device is in saturation when |Vds| − |Vdsat| is at least 50 mV, and the lower members of a bias stack are not judged. A MOS capacitor is judged by its gate, which must lie at least 0.2 V past Vth.

| Device | Type | Role | W (µm) | L (µm) | Fingers | gm/ID at tt (1/V) | Region at tt |
|---|---|---|---|---|---|---|---|
| `mtail` | nfet_g5v0d10v5 | tail | 120 | 1.2 | 30 | 13.7 | saturation |
| `mfoldp` | pfet_g5v0d10v5 | fold | 128 | 2 | 32 | 7.1 | saturation |
| `mfoldn` | pfet_g5v0d10v5 | fold | 128 | 2 | 32 | 7.1 | saturation |
| `mpcp` | pfet_g5v0d10v5 | pcasc | 56 | 0.8 | 14 | 11.7 | saturation |
| `mpcn` | pfet_g5v0d10v5 | pcasc | 56 | 0.8 | 14 | 11.6 | saturation |
| `mncp` | nfet_g5v0d10v5 | ncasc | 24 | 0.8 | 6 | 12.2 | saturation |
| `mncn` | nfet_g5v0d10v5 | ncasc | 24 | 0.8 | 6 | 12.4 | saturation |
| `mmirp` | nfet_g5v0d10v5 | mirror | 16 | 1.2 | 4 | 7.1 | saturation |
| `mmirn` | nfet_g5v0d10v5 | mirror | 16 | 1.2 | 4 | 7.1 | saturation |
| `mref` | nfet_g5v0d10v5 | ref | 16 | 1.2 | 4 | 13.7 | saturation |
| `mrefc` | nfet_g5v0d10v5 | ref_cascode | 16 | 1.2 | 4 | 14.7 | saturation |
| `mtr` | nfet_g5v0d10v5 | transfer | 4 | 1.2 | 1 | 13.7 | saturation |
| `mtrc` | nfet_g5v0d10v5 | transfer_cascode | 4 | 1.2 | 1 | 14.7 | saturation |
| `mpd` | pfet_g5v0d10v5 | pdiode | 4 | 2 | 1 | 7.1 | saturation |
| `mpdc` | pfet_g5v0d10v5 | pdiode_cascode | 4 | 0.8 | 1 | 12.3 | saturation |
| `mpsink` | nfet_g5v0d10v5 | pbias_sink | 4 | 1.2 | 1 | 13.7 | saturation |
| `mnsrc` | pfet_g5v0d10v5 | nbias_source | 8 | 2 | 2 | 7.0 | saturation |
| `mbypass1` | pfet_g5v0d10v5 | bypass | 128 | 2 | 32 | 1.5 | capacitor, inverted |
| `mpbias1` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 1.5 | in a bias stack, not judged |
| `mpbias2` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 1.7 | in a bias stack, not judged |
| `mpbias3` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 1.8 | in a bias stack, not judged |
| `mpbias4` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 2.1 | in a bias stack, not judged |
| `mpbias5` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 2.4 | in a bias stack, not judged |
| `mpbias6` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 3.0 | in a bias stack, not judged |
| `mpbias7` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 4.2 | in a bias stack, not judged |
| `mpbias8` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 9.8 | saturation |
| `mnbias1` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 1.9 | in a bias stack, not judged |
| `mnbias2` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 2.1 | in a bias stack, not judged |
| `mnbias3` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 2.3 | in a bias stack, not judged |
| `mnbias4` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 2.6 | in a bias stack, not judged |
| `mnbias5` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 3.0 | in a bias stack, not judged |
| `mnbias6` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 3.7 | in a bias stack, not judged |
| `mnbias7` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 5.1 | in a bias stack, not judged |
| `mnbias8` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 10.7 | saturation |
| `xpair.m1` | nfet_g5v0d10v5 | pair | 256 | 0.8 | 64 | 19.4 | weak inversion |
| `xpair.m2` | nfet_g5v0d10v5 | pair | 256 | 0.8 | 64 | 19.4 | weak inversion |

The plot gives gm/ID against ID/W of one nfet_g5v0d10v5 finger at the pair's length from the lookup tables at tt and ss_hot, at the pair's own Vds and Vsb at tt. At the pair's current density (0.144 µA/µm) the table at tt gives a gm/ID of 19.30 1/V, and the op run gives 19.36 1/V (-0.3 %).

![gm/ID against ID/W of the pair's device](lrx_icmfb_gm_id.png)

## Area

| Cell | Area (µm²) |
|---|---|
| `lrx_icmfb` | 1.17e+04 |
| `lrx_icmfb_pair` | 1361 |

## Views

The block is handed over with these views under `views/`. Sign-off compares each with the one that a fresh build writes.

| View | Made by |
|---|---|
| `lrx_icmfb.sym` | `tclsh ilot.tcl emit xschem build/lrx_icmfb` |
| `lrx_icmfb.lef` | Magic's `lef write -hide` in `ilot_layout.tcl` |
| `lrx_icmfb.va` | `tclsh ilot.tcl emit model build/lrx_icmfb`, from runs of the extracted netlist |

The Verilog-A model holds, for each sign-off corner, the gain, two poles, the output current limits of each edge, the swing limits, the input capacitances and the supply current. It takes its process from the `process` parameter (0 tt, 1 ss, 2 ff, 3 sf, 4 fs, and tt when it is not given) and then the nearest sign-off corner of that process in V(vdd, vss) and temperature, with no interpolation, so it matches the extracted block at the sign-off corners only. `tclsh ilot.tcl check model build/lrx_icmfb` runs each bench on the extracted netlist and on the model. Its verdict is PASS, and these are its rows at tt and ss_hot.

| Content | Corner | Extracted | Model | Unit | Error | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|
| DC gain | tt | 69.19 | 69.19 | dB | +1e-05 dB | 1 dB | PASS |
| DC gain | ss_hot | 67.73 | 67.73 | dB | -1e-05 dB | 1 dB | PASS |
| UGB | tt | 42.24 | 41.93 | MHz | -0.73 % | 5 % | PASS |
| UGB | ss_hot | 37.4 | 37.2 | MHz | -0.52 % | 5 % | PASS |
| Phase margin | tt | 71.86 | 71.49 | deg | -0.3678 deg | 5 deg | PASS |
| Phase margin | ss_hot | 72.06 | 71.69 | deg | -0.3667 deg | 5 deg | PASS |
| Supply current | tt | 180.4 | 180.4 | uA | +0.00 % | 5 % | PASS |
| Supply current | ss_hot | 180.2 | 180.2 | uA | +0.00 % | 5 % | PASS |
| Slew rate, rising | tt | 32.74 | 31.47 | V/us | -3.90 % | 10 % | PASS |
| Slew rate, rising | ss_hot | 32.24 | 30.19 | V/us | -6.35 % | 10 % | PASS |
| Slew rate, falling | tt | 25.15 | 23.57 | V/us | -6.31 % | 10 % | PASS |
| Slew rate, falling | ss_hot | 24.76 | 23.2 | V/us | -6.29 % | 10 % | PASS |
| Output swing, low | tt | 0.01602 | 0.0227 | V | +0.006679 V | 0.05 V | PASS |
| Output swing, low | ss_hot | 0.0185 | 0.02522 | V | +0.006723 V | 0.05 V | PASS |
| Output swing, high | tt | 3.285 | 3.282 | V | -0.002693 V | 0.05 V | PASS |
| Output swing, high | ss_hot | 2.952 | 2.95 | V | -0.002698 V | 0.05 V | PASS |
| Read settling | tt | 29.49 | 27.35 | ns | -7.24 % | 10 % | PASS |
| Read settling | ss_hot | 33.21 | 30.8 | ns | -7.26 % | 10 % | PASS |

To use the model in ngspice, compile it with OpenVAF and load the library in `.spiceinit`:

```
openvaf views/lrx_icmfb.va -o lrx_icmfb.osdi
echo 'osdi lrx_icmfb.osdi' >> .spiceinit
```

In the netlist, give the module a model card with the process of the corners that you simulate, and place it with an `N` line, ports in the order of the block. This card picks the ss corners:

```
.model lrx_icmfb_model lrx_icmfb process=1
Ndut vdd vss ibias inp inn out lrx_icmfb_model
```

## Where the figures come from

The specification table and the area come from `signoff run signoff/lrx_icmfb.toml` (signoff 1.6c), whose verdict was SIGNOFF PASS for lrx_icmfb. The checks lock, drc, lvs, pex, lef, spec, rebuilt and faults passed, and goals did not apply.
The report carries no date, and its file was written at 2026-12-20 18:34 UTC.
Its 18 inputs (layouts, netlists, decks and fault patches) are unchanged.
The loop gain, the common-mode step, the device table and the gm/ID plot come from runs of this datasheet on the files of the build at commit 15928bf with local changes.
