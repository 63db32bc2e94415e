# ilot-sizer

ilot-sizer sizes analog blocks on the SKY130 3.3 V and 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, pnp_05v5) by the gm/ID method. From a specification file it sizes a block, writes the xschem schematic and its testbenches, and draws the layout with Magic's own sky130 device generators. Every block is signed off after extraction, over corners and mismatch. The first block is the input common-mode feedback (ICMFB) OTA of an ultrasound receive front end ("A 125 µm-Pitch-Matched Transceiver ASIC", Section III-D), whose cells carry the prefix `rx`.

In this release the tool sizes the whole OTA `rx_icmfb` from its specification `specs/rx_icmfb.tcl` and the lookup tables in `luts/`, writes its xschem schematic and symbol, checks its operating point in ngspice, draws the layout of the block with its input pair `rx_icmfb_pair`, and measures every row of its specification on the extracted layout with four testbenches. `signoff run signoff/rx_icmfb.toml` ends in SIGNOFF PASS.

## Set-up

You need the chip machine's tools on PATH (Magic, xschem, netgen, ngspice, KLayout and `signoff`) and the sky130A kit under `$PDK_ROOT`. From a fresh clone, this builds everything from source and runs the main job, which is sign-off:

```
bash .ci/install && make signoff
```

This runs the tests:

```
bash .ci/install && make test
```

`.ci/install` installs the Debian packages that the project calls and stops when a tool or kit file is missing. `.ci/run` is the CI job. It runs both commands and prints the open items of `signoff/pending`.

## Commands

| Command | What it does | State |
|---|---|---|
| `tclsh ilot.tcl lut build -device D -L {0.5 0.8 1.2} -corners {tt ss ff} -out luts/` | lookup tables of gm/ID, gm/gds, ID/W, Cgg, drain capacitance, Vth and Vdsat per sign-off corner | built |
| `tclsh ilot.tcl lut compare luts build/luts` | compares two sets of tables, number for number | built |
| `tclsh ilot.tcl check spec specs/rx_icmfb.tcl signoff/rx_icmfb.limits.toml` | reads the specification and holds it to the locked limits | built |
| `tclsh ilot.tcl size ota -spec S -topology folded_cascode -out build/B` | sizes the OTA, prints every step and check, and writes `build/B/sizing.tcl` | built |
| `tclsh ilot.tcl emit xschem build/B` | writes each cell's schematic and symbol and the four testbench schematics, and netlists them with xschem | built |
| `tclsh ilot.tcl op build/B -corners {tt ss_hot}` | runs an ngspice operating point of the block and judges each device's region and the supply current | built |
| `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ilot_layout.tcl build/B` | draws the layout and writes the `.mag` cells and the GDS, and a flat copy of the pair | the block and its pair |
| `tclsh ilot.tcl check guard_ring build/B` | checks that a closed p+ ring labelled `vss` encloses the pair's devices | built |
| `tclsh ilot.tcl check pins build/B` | holds the labelled ports of each drawn cell to its netlist's, in order | built |
| `tclsh ilot.tcl check sizing FILE` | reads a sizing file and reports its first fault | built |
| `tclsh ilot.tcl bench build/B -corners {tt ss ff} -mc N -seed S` | runs the testbenches over corners and mismatch samples, on the extracted netlist when one exists | built |
| `tclsh ilot.tcl report build/B ?-check?` | compares the sizer's predictions with ngspice on the schematic; without `-check` it then writes the datasheet from the last sign-off run | built |

`make` chains the built commands into `build/rx_icmfb/`: the specification check, the sizer, the schematic, the layout, the guard-ring and port checks, the operating point and the prediction check. `make report` signs off and then writes the datasheet. `make luts` rebuilds the tables in place, and `make -j2 check-luts` rebuilds them under `build/luts/` and compares them with the committed ones, as CI does. A command that fails prints one line naming the file and the cause, exits non-zero, and leaves the earlier results in place.

## Specification file

`specs/rx_icmfb.tcl` is plain Tcl, read in a safe interpreter that knows only the commands below. `check spec` holds its corners, conditions and limits to the locked `signoff/rx_icmfb.limits.toml`, value for value, and names every disagreement.

| Command | Meaning |
|---|---|
| `prefix`, `block`, `kit`, `ports` | chip prefix, block name, kit under `$PDK_ROOT` and the block's ports |
| `condition NAME VALUE` | a bench condition of every corner (`vcm`, `cload`, `ccm`, `cnode`, `csns`, `vstep`, `iref`) |
| `corner NAME -process P -vdd V -temp T` | a sign-off corner |
| `limit NAME ?-min X? ?-max Y? -unit U ?-stretch?` | a row of the specification table |
| `timing -clock HZ -clocks_per_conversion N -settle S -accuracy F` | the read phase that the settling row comes from |
| `target NAME -key value …` | a sizing target: lengths, gm/ID, least pair area, wiring allowances, design corner and margin |

## Lookup tables

`luts/DEVICE/CORNER.lut` holds one table for each device and sign-off corner, so `ss` gives `ss_hot` (85 °C) and `ss_cold` (0 °C). Each is made by one ngspice run for each process, which loads the kit's combined models once and sweeps one finger of 4 µm, the layout's finger width, because the models are binned on W and L. The header names the command that made it.

| Axis | Points |
|---|---|
| L | 0.5, 0.8, 1.2 µm, and 2.0 µm for the PMOS |
| VGS | 0.30 to 2.20 V in 50 mV steps |
| VDS | 0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.8, 1.2, 1.8, 2.6 V |
| VSB | 0, 0.4, 0.8, 1.2 V |

The columns are `id_w` (A/µm), `gm_id`, `gm_gds`, `cgg_w` and `cdd_w` (F/µm), `vth` and `vdsat`, as magnitudes for the PMOS, and two mismatch columns: `sid`, the relative sigma of the drain current, and `svgs`, the sigma of the gate voltage, each for one finger. They come from 16 fixed-seed samples of the kit's mismatch models, swept in the same ngspice run after the nominal sweep, with the kit's mismatch switch turned on by `alterparam` and `reset`, so the models load once. Sixteen samples leave each sigma about 18 % uncertain. The reader interpolates the current geometrically and the rest linearly, and between two VSB planes it aligns them at equal VGS − Vth. Against a direct ngspice operating point (`tests/lut.test`), an nfet at L = 1.2 µm and VGS = 1.025 V is within 1.2 % in ID/W, gm/ID and gm/gds on a VSB plane, and within 3.1 % in ID/W and 1.6 % in gm/ID halfway between two planes. The current is interpolated least well in weak inversion between VSB planes, where it can read about 6 % high. `lut build` takes about 55 s for one device over the five corners (65 s for the PMOS with its fourth length), and `luts/` holds 5.2 MB.

## Sizer

`size ota` designs the block at `ss_hot` from the 85 °C tables, then solves its operating point at every corner from the tables and judges the result. It prints every step as it goes: the settling budget, the feedback factor of the read network with the pair's own input capacitance, the gm that the settling row needs, the pair, the folding sources, the cascodes, the mirror, the cascode bias stacks, and for each corner the operating point of every device, each resistance of the gain, each pole and phase term, the settling time, the folding-to-tail ratio, each device's share of the offset, the systematic offset, a white-noise estimate and the supply current. It then prints each check with its margin, and writes no sizing file when any fails.

The block is a folded cascode with an NMOS input pair. The reference current sunk by `ibias` runs through two stacked NMOS diodes (`mrefc` on `mref`), which give the mirror gate `vbn` and the cascode gate of the NMOS-to-PMOS transfer device. The transfer current feeds a PMOS diode (`mpd`) whose own cascode (`mpdc`) holds it at the folding sources' drain voltage, so the folding current follows the finger ratio at every corner. The cascode gates `vbpc` and `vbnc` come from diode-connected series stacks of one-finger devices, which act as one long device of low W/L, because a single 4 µm finger would need about 25 µA to reach the 1.7 V that `vbpc` needs.

| Check | Source |
|---|---|
| the five binding rows that the sizer predicts, at their worst corner | the specification |
| folding current over tail current at least 1 at `ss_hot`, `ss_cold`, `ff_hot` and `ff_cold` | design review, finding 6 |
| PMOS cascode length at most 0.8 µm | finding 8 |
| folding sources and mirror at gm/ID 3.5 to 7 | findings 8 and 9 |
| pair W·L at least the target, pair fingers a multiple of four, matched pairs even | findings 4 and 5 |
| systematic offset at most 1 mV, and offset from mismatch at most 2.2 mV (1σ) at tt, the pair and the folding sources and mirror referred by their gm | finding 4 |
| Vds − Vdsat of every device at least 0.1 V at every corner, and at both ends of the output swing | the architecture's headroom |

These are the sizes that `make sizing` writes into `build/rx_icmfb/sizing.tcl`. Every finger is 4 µm wide.

| Device | Role | Type | Fingers | L (µm) | gm/ID at ss_hot |
|---|---|---|---|---|---|
| `xpair.m1`, `xpair.m2` | input pair | nfet | 28 | 0.5 | 15.3 |
| `mtail` | tail, 95 µA | nfet | 19 | 1.2 | 9.1 |
| `mfoldp`, `mfoldn` | folding sources, 100 µA | pfet | 20 | 2.0 | 4.4 |
| `mpcp`, `mpcn` | PMOS cascodes | pfet | 18 | 0.8 | 10.2 |
| `mncp`, `mncn` | NMOS cascodes | nfet | 4 | 0.5 | 10.4 |
| `mmirp`, `mmirn` | mirror | nfet | 4 | 1.2 | 5.7 |
| `mref`, `mrefc` | reference diodes, 10 µA | nfet | 2 | 1.2 | 9.1 |
| `mtr`, `mtrc` | transfer and its cascode, 5 µA | nfet | 1 | 1.2 | 9.1 |
| `mpd`, `mpdc` | PMOS diode and its cascode, 5 µA | pfet | 1 | 2.0, 0.8 | 4.4, 8.1 |
| `mpsink`, `mpbias1` to `mpbias6` | `vbpc` sink and stack, 5 µA | nfet, pfet | 1 each | 1.2 | |
| `mnsrc`, `mnbias1` to `mnbias7` | `vbnc` source and stack, 10 µA | pfet, nfet | 2, 1 each | 2.0, 1.2 | |

The predictions that the same run writes are below. The UGB is the loop's in unity feedback into 1 pF plus the block's own output and input capacitance, and the settling time is the single-pole estimate of a full read. The sizer counts the wiring that `signoff extract` finds in the block's layout (see below).

| Corner | Pair gm (mS) | DC gain (dB) | UGB (MHz) | Phase margin (°) | Settling (ns) | Supply (µA) | Folding over tail | Offset, mismatch (mV, 1σ) | Noise (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.855 | 63.5 | 103.6 | 64.8 | 16.1 | 232.3 | 1.071 | 2.12 | 7.2 |
| ss_hot | 0.720 | 60.4 | 87.2 | 65.0 | 19.1 | 231.2 | 1.066 | 2.16 | 8.6 |
| ss_cold | 0.920 | 62.7 | 110.4 | 63.7 | 15.1 | 231.8 | 1.078 | 2.10 | 6.6 |
| ff_hot | 0.736 | 63.0 | 90.1 | 66.0 | 18.6 | 231.7 | 1.057 | 2.16 | 8.6 |
| ff_cold | 0.950 | 65.0 | 115.2 | 64.6 | 14.6 | 232.4 | 1.068 | 2.09 | 6.5 |

The settling row and the supply row pull against each other. At 85 °C the pair's gm/ID can't exceed about 15.5, so the 0.72 mS that 19 ns needs takes a 95 µA tail, and the folding sources must carry more than that at every corner. The sizer therefore designs the settling for a 5 % margin (19 ns), which leaves 7 % on the supply row, and a 10 % margin on both rows is out of reach in this topology. A sizer run with the architecture's first estimate, a pair of 120 µm² at L = 1.2 µm, gave 0.49 pF of input capacitance, which lowers the feedback factor to 0.31 and needed a 150 µA tail and 365 µA of supply current. The pair is therefore drawn at L = 0.5 µm and W·L = 56 µm², which `doc/studies/pair_mismatch.tcl` puts at 1.61 mV (1σ) of pair offset from the kit's mismatch models (A_VT of about 8.5 mV·µm). With the folding sources at L = 1.2 µm the offset from mismatch came to 2.29 mV against the 2.2 mV budget, so they are drawn at L = 2 µm, where their share falls from 1.14 to 0.68 mV. `doc/studies/closing_the_table.md` records each attempt.

`make op` checks the schematic in ngspice at `tt` and `ss_hot`. Every device that is not a lower member of a bias stack must be in saturation (Vds − Vdsat of 0.05 V or more, or weak inversion above 4kT/q), and the supply current must lie within 10 % of the prediction. In the `make` run of the sizes above, every judged device was saturated, and the supply current was 231.7 µA at tt and 229.3 µA at ss_hot, 0.3 % and 0.8 % under the predictions. The pair's gm was 0.862 mS at tt and 0.731 mS at ss_hot, 0.7 % and 1.5 % over the predictions.

## Sizing file

`build/B/sizing.tcl` is the one source from which the schematic writer, the layout generator and the benches read. It is a Tcl script that sets the dict `sizing`, read in a safe interpreter.

| Key | Meaning |
|---|---|
| `format` | 1 |
| `kit` | `sky130A`, which must lie under `$PDK_ROOT` |
| `prefix`, `block` | chip prefix and block name (`rx`, `rx_icmfb`) |
| `ports` | the block's ports |
| `cells` | each cell's `ports`, `devices` and, for a cell that places another, `instances` |
| `predictions` | the sizer's predicted figures |

Each device holds `type`, `role`, `w` (total width in µm), `wf` (finger width), `nf` (finger count), `l`, `m` and `pins` (`d g s b` nets), and may hold `match` (its matched group) and `stack` (its series stack). Each instance holds `cell` and `pins`, the cell's ports with their nets. The reader refuses a width that is not `wf` times `nf`, a pair device whose finger count is not a multiple of four, a matched device with an odd count, and an unknown device or kit.

## The input pair

| Port | Function |
|---|---|
| `inp` | gate of `m1`, the common-mode reference side |
| `inn` | gate of `m2`, the sensed side |
| `dp` | drain of `m1` |
| `dn` | drain of `m2` |
| `tail` | common source |
| `vss` | guard ring, dummies and substrate |

Each device is 28 fingers of 4 µm at L = 0.5 µm (W·L = 56 µm²), as the sizer writes it. The fingers are placed as ABBA over BAAB, seven fingers a unit, with one dummy finger at each end of each row, shorted to `vss`. The gates leave each row on the side away from the other row, the drains and the tail join on metal2 over each row and on metal3 in the middle, and a closed p+ ring tied to `vss` encloses the array. The ports are labelled on metal3, and `vss` on the ring's metal1.

## Layout of the block

The block is drawn flat in Magic around the pair cell. The devices stand in rows, each row in its own closed ring of taps (p+ to `vss` for NMOS, n+ in an n-well to `vdd` for PMOS), with one shorted dummy finger at each end. From the top, the rows are the PMOS bias, the two rows of folding sources (ABBA over BAAB), the two rows of PMOS cascodes (AB over BA), the pair, the mirror beside the NMOS cascodes (each ABBA), the tail, the reference and the NMOS bias stack. The PMOS cascodes sit next to the pair, so the folding nodes run over four rows only.

Inside a row, each source and drain net has its own metal2 track over the diffusion (five at most on a 4 µm finger), each gate net a track beyond the gate pads, and the series devices of a stack are bridged on metal1. The tracks run left into a channel of vertical metal3 spines, one for each net that leaves a row. The pair's ports reach their spines on metal4. The signal spines (`fold_p`, `fold_n`, `out`, `mirror`) lie nearest the rows, at twice the spine pitch. The block's ports are labelled at the top of their spines.

`signoff extract signoff/rx_icmfb.toml rx_icmfb` gives this wiring capacitance, the pair's own included.

| Net | Wiring capacitance | Largest part | First sizer allowance |
|---|---|---|---|
| `fold_p` | 81.5 fF | 17.6 fF to `tail` | 26 fF |
| `fold_n` | 83.0 fF | 17.9 fF to `tail` | 26 fF |
| `out` | 37.2 fF | 11.1 fF to `fold_n` | 20 fF |
| `mirror` | 42.9 fF | 10.5 fF to `vss` | 10 fF |
| `inn` | 41.3 fF | 15.1 fF to `inp` | 32 fF |
| `inp` | 44.0 fF | 15.1 fF to `inn` | 32 fF |

With the first allowances the sizer predicted a phase margin of 67.6° to 69.9° before extraction. With the extracted wiring it predicts 63.7° to 66.0°, and the sizes stay as they were, so the specification now carries the extracted figures. `out` couples 0.64 fF to `inn`. The block is 76.48 by 103.39 µm (7921.4 µm² in sign-off), four times the 2000 µm² of the stretch row, because every row has its own ring, the folding sources are 2 µm long, and the spine channel takes about 18 µm of the width.

## Testbenches

`emit xschem` also writes four testbench schematics from xschem's own device symbols and the block's symbol, and netlists each into an ngspice deck (`build/rx_icmfb/xschem/bench_NAME.spice`). Each deck instantiates `rx_icmfb`, is fed from `{vdd}`, takes its conditions from the corner's parameters, and prints its figures as `name = number`. The ideal sources and switches belong to the benches only. `doc/benches.md` gives the rules of each.

| Bench | What it does | Figures |
|---|---|---|
| `ac` | unity feedback broken by Tian's double injection at `out`, 1 pF load | `gain_db`, `ugb_mhz`, `pm_deg`, `idd_ua` (supply current, reference included) |
| `cmstep` | the two reads of the read phase, with 500 Ω switches and the 5 ns reset slot, each read held 200 ns | `settle_ns`, printed only when both reads end within 15 mV of vcm |
| `noise` | unity-feedback follower, input-referred density at 10 MHz | `vn_nv` |
| `offset` | unity-feedback follower at vcm, mismatch samples drawn by the caller | `vos_mv` |

`tclsh ilot.tcl bench build/rx_icmfb -corners {tt ss ff} -mc 40 -seed 11` runs the same decks on the extracted netlist (or the schematic with `-schematic`) at every corner and on 40 mismatch samples of the offset bench, with as many workers as cores, each run in its own folder under `build/rx_icmfb/bench/`. It prints each figure at each corner, its worst corner and the verdict of each row. A run that crashes or prints no number fails the command. On six cores it took 155 s.

## Prediction check and datasheet

`tclsh ilot.tcl report build/rx_icmfb -check` runs the operating point and the `ac` bench on the schematic at tt and ss_hot and compares them with the sizer's predictions: the pair's gm within 20 %, the DC gain within 3 dB and the UGB within 25 %. A prediction that is missing, infinite or not a number fails its row. In the `make` run of the committed sizes every row passed.

| Figure | Corner | Predicted | Simulated | Error |
|---|---|---|---|---|
| Pair gm | tt | 0.855 mS | 0.860 mS | +0.6 % |
| Pair gm | ss_hot | 0.720 mS | 0.730 mS | +1.3 % |
| DC gain | tt | 63.45 dB | 64.87 dB | +1.42 dB |
| DC gain | ss_hot | 60.39 dB | 62.13 dB | +1.74 dB |
| UGB | tt | 103.6 MHz | 109.6 MHz | +5.8 % |
| UGB | ss_hot | 87.2 MHz | 92.6 MHz | +6.2 % |

The predicted UGB counts the extracted wiring and the simulated one runs on the schematic, so the simulation reads a little high. Without `-check`, `report` then writes the datasheet [`doc/datasheets/rx_icmfb.md`](doc/datasheets/rx_icmfb.md) from the last `signoff run`: ports, the specification table with each row's worst corner and margin, the predictions against simulation, the device table, the area, and plots of the loop gain, the two reads of `cmstep`, the offset samples and the pair's gm/ID.

## Sign-off

The sign-off command is `signoff`, a tool that this project needs and does not contain. Run `signoff run signoff/rx_icmfb.toml` from the repository root. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row. The specification's limits are locked copies (`signoff/*.limits.toml`), which `make lock` refreshes.

`signoff run signoff/rx_icmfb.toml` ends in SIGNOFF PASS. Every binding row is met on the extracted block at its worst corner.

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| DC gain | ≥ 50 dB | 61.9 dB | ss_hot | 24 % |
| Unity-gain bandwidth | ≥ 80 MHz | 84.7 MHz | ss_hot | 5.9 % |
| Phase margin | ≥ 60° | 65.1° | ss_cold | 8.4 % |
| Common-mode step settled to 0.5 % | ≤ 20 ns | 17.7 ns | ss_hot | 11 % |
| Supply current, reference included | ≤ 250 µA | 232.0 µA | ff_cold | 7.2 % |
| Offset, mean ± 3σ of 40 samples | within ±10 mV | 6.53 mV | tt | 35 % |
| Input noise at 10 MHz (stretch) | ≤ 10 nV/√Hz | 10.86 nV/√Hz | ss_hot | missed |
| Area (stretch) | ≤ 2000 µm² | 7921.4 µm² | | missed |

| Check | `rx_icmfb_pair` | `rx_icmfb` |
|---|---|---|
| `drc` (KLayout deck and Magic's full rules) | pass | pass |
| `lvs` | pass | pass |
| `pex` | pass | pass |
| area | 577.95 µm² | 7921.4 µm² |
| planted fault `guard_ring_removed` | caught by `check guard_ring` | |

Each planted fault is a patch in `tests/faults/` that sign-off applies to a copy of the project.

| Fault | What the patch breaks | Caught by |
|---|---|---|
| `tail_halved` | the tail is drawn and netlisted with 9 of its 19 fingers, the predictions left as sized | `spec:ugb`, 44.4 MHz at ss_hot |
| `tail_halved_settling` | the same patch | `spec:cm_settle`, 39.2 ns at ss_hot |
| `gds_dropped` | the sizer's gain loses the output PMOS cascode's gds, 8.7 to 10.7 dB too high | the prediction check, on the gain at tt and ss_hot |
| `guard_ring_removed` | the pair is drawn without its guard ring | `check guard_ring` |

The drains of the pair are the OTA's folding nodes, so the two drains are routed alike. `signoff extract signoff/rx_icmfb.toml rx_icmfb_pair` gives the pair's own wiring capacitance.

| Net | Wiring capacitance | Largest part |
|---|---|---|
| `dp` | 25.33 fF | 16.25 fF to `tail` |
| `dn` | 25.33 fF | 16.24 fF to `tail` |
| `inp` | 31.69 fF | 10.76 fF to `vss` |
| `inn` | 31.48 fF | 10.46 fF to `vss` |

The design review's findings and their coverage are in `doc/design_review.rst`.
