<!-- Written by: tclsh ilot.tcl report build/rx_icmfb -->
# rx_icmfb, the ICMFB OTA

The specification table and the area come from the sign-off run in `build/signoff/rx_icmfb` (`signoff run signoff/rx_icmfb.toml`) on the extracted layout, whose verdict was SIGNOFF PASS.

| Figures | Run | Netlist |
|---|---|---|
| Specification table | the sign-off run in `build/signoff/rx_icmfb` | the extracted layout |
| Area | the same sign-off run | the drawn layout |
| Loop gain and common-mode step | runs of this datasheet at tt and ss_hot | the extracted layout (`build/extracted/rx_icmfb.spice`) |
| Offset histogram | runs of the offset deck for this datasheet | the extracted layout (`build/extracted/rx_icmfb.spice`) |
| Predictions | the prediction check at tt and ss_hot | the schematic (`build/rx_icmfb/xschem/rx_icmfb.spice`) |
| Devices and gm/ID | the op run at tt (`build/rx_icmfb/op/tt/op.log`) | the schematic (`build/rx_icmfb/xschem/rx_icmfb.spice`) |

`rx_icmfb` is the input common-mode feedback OTA of an ultrasound receive front end. It is a single-ended folded cascode on the SKY130 5 V devices. The NMOS input pair folds into PMOS current sources with PMOS cascodes, and the output is taken from a wide-swing NMOS cascode mirror. Every bias voltage is made inside the block from the current that `ibias` sinks. The input pair (`xpair.m1` and `xpair.m2`) has 28 fingers of 4 µm at L = 0.5 µm in each device. At tt the op run of the schematic gives 231.7 µA from `vdd`, the reference included, and 94.1 µA in the tail (`mtail`).

You hold `inp` at vcm and close the loop from `out` through the read network of the ADC (C_CM on `out`, C_SNS on `inn`), as the `cmstep` testbench does. The testbenches take vcm = 1.65 V and `ibias` = 10 µA. The `ac`, `noise` and `offset` testbenches put `cload` (1 pF) on `out`. `cmstep` loads `out` with the read network alone, and the settling row holds for that load.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | supply, 3.3 V at tt |
| `vss` | supply | ground and substrate |
| `ibias` | input | reference current into the block (10 µA) |
| `inp` | input | common-mode reference, held at vcm (1.65 V) |
| `inn` | input | sensed common mode from C_SNS |
| `out` | output | drives C_CM |

`ibias` must sink 10 µA. Every row is signed off at exactly that current, and the UGB falls with it, so with the UGB row's margin of 5.1 % at fs_hot a reference that runs low can miss that row. The pin sits two NMOS gate-source voltages (`mrefc` on `mref`) above `vss`, so the source that feeds it must keep its current with only the rest of the supply across it.

## Specification

Every row below comes from the last sign-off run on the extracted layout. The worst value is the least for a lower limit, the greatest for an upper limit and the one farthest from the middle for a two-sided row. The margin is taken to the limit that binds, relative to it. The offset row is judged on the mean and three sigma of its mismatch samples, so its two values are mean − 3σ and mean + 3σ. A stretch row gates nothing.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| DC loop gain in unity feedback, 1 pF load (`dc_gain`) | ≥ 50 dB | 61.31 dB | fs_hot | 22.6 % | met |
| Unity-gain bandwidth, 1 pF load (`ugb`) | ≥ 80 MHz | 84.07 MHz | fs_hot | 5.1 % | met |
| Phase margin at the unity-gain frequency, 1 pF load (`phase_margin`) | ≥ 60° | 65.09° | sf_cold | 8.5 % | met |
| Common-mode step of vstep at the ADC input nodes settled to 0.5 % of the step (`cm_settle`) | ≤ 20 ns | 16.36 ns | fs_hot | 18.2 % | met |
| Current from the supply, reference current included (`supply_current`) | ≤ 250 µA | 232 µA | ff_cold | 7.2 % | met |
| Input offset, mean and three sigma over mismatch samples (`offset`) | -10 to 10 mV | -8.352 mV | tt, 3sigma of 40 samples | 16.5 % | met |
| Input-referred noise density at 10 MHz (`input_noise`) | ≤ 10 nV/√Hz | 10.92 nV/√Hz | fs_hot | -9.2 % | missed (stretch) |
| Bounding box of the laid-out block (`area`) | ≤ 2000 µm² | 9296 µm² | the bounding box of rx_icmfb | -364.8 % | missed (stretch) |

## Loop gain

The `ac` testbench breaks the unity-feedback loop at `out` with Tian's double injection. These runs use the extracted layout (`build/extracted/rx_icmfb.spice`), at tt, the offset corner of the specification, and ss_hot, its design corner.

| Corner | DC gain (dB) | UGB (MHz) | Phase margin (°) |
|---|---|---|---|
| tt | 64.85 | 100.7 | 65.97 |
| ss_hot | 61.89 | 84.52 | 66.62 |

![Loop gain and phase at tt and ss_hot](rx_icmfb_loop.png)

## Common-mode step

The `cmstep` testbench drives the two reads of the read phase at tt on the same netlist. Read 1 starts from the reset state with channel A's nodes vstep above vcm. Read 2 follows a cut-off read and the reset slot, with channel B's nodes vstep below vcm. The lower panel shows how far the common mode of each read is from its own final value, and the dashed line is the settling band of 0.5 % of vstep. Read 1 settles in 13.45 ns and read 2 in 13.49 ns.

![Common mode of both reads at tt](rx_icmfb_cmstep.png)

## Offset

The 40 mismatch samples at tt (seeds 110001 to 110040) come from runs of the offset deck for this datasheet on `build/extracted/rx_icmfb.spice`. Their mean is 0.01 mV and their sigma 1.79 mV, so mean − 3σ is -5.37 mV and mean + 3σ is 5.39 mV. Sign-off draws its own samples, so its figures in the specification table differ.

![Histogram of the offset samples](rx_icmfb_offset.png)

## Predictions

The sizer predicts these figures from the lookup tables, and the prediction check simulates them on the schematic (the op run for the pair's gm, the `ac` testbench for the gain and the UGB). The schematic has no wiring, so its UGB is compared with the UGB that the sizer predicts with every wiring allowance at zero.

| Corner | Figure | Predicted | Simulated | Difference |
|---|---|---|---|---|
| tt | Pair gm (mS) | 0.8554 | 0.8602 | +0.6 % |
| tt | DC gain (dB) | 63.14 | 64.87 | +1.73 dB |
| tt | UGB, schematic without wiring (MHz) | 109.7 | 109.6 | -0.1 % |
| ss_hot | Pair gm (mS) | 0.7201 | 0.7295 | +1.3 % |
| ss_hot | DC gain (dB) | 60.03 | 62.13 | +2.10 dB |
| ss_hot | UGB, schematic without wiring (MHz) | 91.93 | 92.59 | +0.7 % |

## Devices

Every finger is 4 µm wide. The gm/ID and the region come from the op run of the schematic at tt, the offset corner (`build/rx_icmfb/op/tt/op.log`). A device is in saturation when |Vds| − |Vdsat| is at least 50 mV, and the lower members of a bias stack are not judged. A MOS capacitor is judged by its gate, which must lie at least 0.2 V past Vth.

| Device | Type | Role | W (µm) | L (µm) | Fingers | gm/ID at tt (1/V) | Region at tt |
|---|---|---|---|---|---|---|---|
| `mtail` | nfet_g5v0d10v5 | tail | 76 | 1.2 | 19 | 10.8 | saturation |
| `mfoldp` | pfet_g5v0d10v5 | fold | 80 | 2 | 20 | 5.0 | saturation |
| `mfoldn` | pfet_g5v0d10v5 | fold | 80 | 2 | 20 | 5.0 | saturation |
| `mpcp` | pfet_g5v0d10v5 | pcasc | 72 | 0.8 | 18 | 11.8 | saturation |
| `mpcn` | pfet_g5v0d10v5 | pcasc | 72 | 0.8 | 18 | 11.6 | saturation |
| `mncp` | nfet_g5v0d10v5 | ncasc | 16 | 0.5 | 4 | 12.2 | saturation |
| `mncn` | nfet_g5v0d10v5 | ncasc | 16 | 0.5 | 4 | 12.5 | saturation |
| `mmirp` | nfet_g5v0d10v5 | mirror | 16 | 1.2 | 4 | 6.7 | saturation |
| `mmirn` | nfet_g5v0d10v5 | mirror | 16 | 1.2 | 4 | 6.7 | saturation |
| `mref` | nfet_g5v0d10v5 | ref | 8 | 1.2 | 2 | 10.8 | saturation |
| `mrefc` | nfet_g5v0d10v5 | ref_cascode | 8 | 1.2 | 2 | 11.5 | saturation |
| `mtr` | nfet_g5v0d10v5 | transfer | 4 | 1.2 | 1 | 10.8 | saturation |
| `mtrc` | nfet_g5v0d10v5 | transfer_cascode | 4 | 1.2 | 1 | 11.5 | saturation |
| `mpd` | pfet_g5v0d10v5 | pdiode | 4 | 2 | 1 | 5.0 | saturation |
| `mpdc` | pfet_g5v0d10v5 | pdiode_cascode | 4 | 0.8 | 1 | 9.2 | saturation |
| `mpsink` | nfet_g5v0d10v5 | pbias_sink | 4 | 1.2 | 1 | 10.8 | saturation |
| `mnsrc` | pfet_g5v0d10v5 | nbias_source | 8 | 2 | 2 | 5.0 | saturation |
| `mbypass1` | pfet_g5v0d10v5 | bypass | 80 | 2 | 20 | – | capacitor, inverted |
| `mbypass2` | pfet_g5v0d10v5 | bypass | 80 | 2 | 20 | – | capacitor, inverted |
| `mpbias1` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 1.2 | in a bias stack, not judged |
| `mpbias2` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 1.4 | in a bias stack, not judged |
| `mpbias3` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 1.6 | in a bias stack, not judged |
| `mpbias4` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 2.0 | in a bias stack, not judged |
| `mpbias5` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 2.8 | in a bias stack, not judged |
| `mpbias6` | pfet_g5v0d10v5 | pbias | 4 | 1.2 | 1 | 7.1 | saturation |
| `mnbias1` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 1.4 | in a bias stack, not judged |
| `mnbias2` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 1.6 | in a bias stack, not judged |
| `mnbias3` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 1.8 | in a bias stack, not judged |
| `mnbias4` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 2.1 | in a bias stack, not judged |
| `mnbias5` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 2.6 | in a bias stack, not judged |
| `mnbias6` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 3.5 | in a bias stack, not judged |
| `mnbias7` | nfet_g5v0d10v5 | nbias | 4 | 1.2 | 1 | 7.9 | saturation |
| `xpair.m1` | nfet_g5v0d10v5 | pair | 112 | 0.5 | 28 | 18.3 | weak inversion |
| `xpair.m2` | nfet_g5v0d10v5 | pair | 112 | 0.5 | 28 | 18.3 | weak inversion |

The plot gives gm/ID against ID/W of one nfet_g5v0d10v5 finger at the pair's length from the lookup tables at tt and ss_hot, at the pair's own Vds and Vsb at tt. At the pair's current density (0.421 µA/µm) the table at tt gives a gm/ID of 18.18 1/V, and the op run gives 18.28 1/V (-0.5 %).

![gm/ID against ID/W of the pair's device](rx_icmfb_gm_id.png)

## Area

| Cell | Area (µm²) |
|---|---|
| `rx_icmfb` | 9296 |
| `rx_icmfb_pair` | 578 |

## Views

The block is handed over with these views under `views/`. Sign-off compares each with the one that a fresh build writes.

| View | Made by |
|---|---|
| `rx_icmfb.sym` | `tclsh ilot.tcl emit xschem build/rx_icmfb` |
| `rx_icmfb.lef` | Magic's `lef write -hide` in `ilot_layout.tcl` |
| `rx_icmfb.va` | `tclsh ilot.tcl emit model build/rx_icmfb`, from runs of the extracted netlist |

The Verilog-A model holds, for each sign-off corner, the gain, two poles, the output current limits of each edge, the swing limits, the input capacitances and the supply current. It takes its process from the `process` parameter (0 tt, 1 ss, 2 ff, 3 sf, 4 fs, and tt when it is not given) and then the nearest sign-off corner of that process in V(vdd, vss) and temperature, with no interpolation, so it matches the extracted block at the sign-off corners only. `tclsh ilot.tcl check model build/rx_icmfb` runs each bench on the extracted netlist and on the model. Its verdict is PASS, and these are its rows at tt and ss_hot.

| Content | Corner | Extracted | Model | Unit | Error | Tolerance | Verdict |
|---|---|---|---|---|---|---|---|
| DC gain | tt | 64.85 | 64.85 | dB | +0 dB | 1 dB | PASS |
| DC gain | ss_hot | 61.89 | 61.89 | dB | +1e-05 dB | 1 dB | PASS |
| UGB | tt | 100.7 | 100.4 | MHz | -0.33 % | 5 % | PASS |
| UGB | ss_hot | 84.52 | 84.28 | MHz | -0.29 % | 5 % | PASS |
| Phase margin | tt | 65.97 | 65.35 | deg | -0.6173 deg | 5 deg | PASS |
| Phase margin | ss_hot | 66.62 | 66.05 | deg | -0.5699 deg | 5 deg | PASS |
| Supply current | tt | 231.7 | 231.7 | uA | -0.00 % | 5 % | PASS |
| Supply current | ss_hot | 231.5 | 231.5 | uA | +0.00 % | 5 % | PASS |
| Slew rate, rising | tt | 82.37 | 83.01 | V/us | +0.77 % | 10 % | PASS |
| Slew rate, rising | ss_hot | 79.28 | 77.34 | V/us | -2.44 % | 10 % | PASS |
| Slew rate, falling | tt | 61.92 | 58.09 | V/us | -6.18 % | 10 % | PASS |
| Slew rate, falling | ss_hot | 60.96 | 56.96 | V/us | -6.57 % | 10 % | PASS |
| Output swing, low | tt | 0.01446 | 0.02035 | V | +0.005889 V | 0.05 V | PASS |
| Output swing, low | ss_hot | 0.01812 | 0.02408 | V | +0.005957 V | 0.05 V | PASS |
| Output swing, high | tt | 3.284 | 3.281 | V | -0.002674 V | 0.05 V | PASS |
| Output swing, high | ss_hot | 2.949 | 2.946 | V | -0.002683 V | 0.05 V | PASS |
| Read settling | tt | 13.49 | 12.3 | ns | -8.83 % | 10 % | PASS |
| Read settling | ss_hot | 16.09 | 14.73 | ns | -8.46 % | 10 % | PASS |

To use the model in ngspice, compile it with OpenVAF and load the library in `.spiceinit`:

```
openvaf views/rx_icmfb.va -o rx_icmfb.osdi
echo 'osdi rx_icmfb.osdi' >> .spiceinit
```

In the netlist, give the module a model card with the process of the corners that you simulate, and place it with an `N` line, ports in the order of the block. This card picks the ss corners:

```
.model rx_icmfb_model rx_icmfb process=1
Ndut vdd vss ibias inp inn out rx_icmfb_model
```

## Where the figures come from

The specification table and the area come from `signoff run signoff/rx_icmfb.toml` (signoff 1.6c), whose verdict was SIGNOFF PASS for rx_icmfb. The checks lock, drc, lvs, pex, lef, spec, rebuilt and faults passed, and goals did not apply.
The report carries no date, and its file was written at 2026-12-20 18:38 UTC.
Its 18 inputs (layouts, netlists, decks and fault patches) are unchanged.
The loop gain, the common-mode step, the device table and the gm/ID plot come from runs of this datasheet on the files of the build at commit 15928bf with local changes.
