# ilot-sizer

ilot-sizer sizes analog blocks on the SKY130 3.3 V and 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, pnp_05v5) by the gm/ID method. From a specification file it sizes a block, writes the xschem schematic and its testbenches, and draws the layout with Magic's own sky130 device generators. Every block is signed off after extraction, over corners and mismatch. The first block is the input common-mode feedback (ICMFB) OTA of an ultrasound receive front end ("A 125 µm-Pitch-Matched Transceiver ASIC", Section III-D), whose cells carry the prefix `rx`. The second is the ICMFB OTA of the 20 MS/s receive chip, whose cells carry the prefix `lrx`. The third is the ΔVBE temperature sensor of the probe chip (prefix `probe`), sized and simulated on its schematic.

In this release the tool sizes each whole OTA from its specification (`specs/rx_icmfb.tcl`, `specs/lrx_icmfb.tcl`) and the lookup tables in `luts/` by a search over a grid of candidates, writes its xschem schematic and symbol, checks its operating point in ngspice, draws the layout of the block with its input pair, and measures every row of its specification on the extracted layout with four testbenches. Nothing in the tool changed between the two blocks. `signoff run signoff/rx_icmfb.toml` and `signoff run signoff/lrx_icmfb.toml` each end in SIGNOFF PASS. The temperature sensor is sized from the PNP table, written as a schematic with two testbenches, and judged on its schematic, so `signoff run signoff/probe_tsense.toml` ends in SIGNOFF OPEN until its layout exists.

## Set-up

You need the chip machine's tools on PATH (Magic, xschem, netgen, ngspice, KLayout with its Python module, OpenVAF and `signoff`) and the sky130A kit under `$PDK_ROOT`. From a fresh clone, this builds everything from source and runs the main job, which is sign-off:

```
bash .ci/install && make signoff
```

This runs the tests:

```
bash .ci/install && make test
```

`.ci/install` installs the Debian packages that the project calls and stops when a tool or kit file is missing. `.ci/run` is the CI job. It runs both commands and prints the open items of `signoff/pending`. On a clean clone pinned to two cores the job took 33.2 minutes at seven corners: the tests 7.6, the tables 1.3, and the build with its wiring loops, models and three sign-offs 24.3.

## Commands

| Command | What it does | State |
|---|---|---|
| `tclsh ilot.tcl lut build -specs {specs/*.tcl} -out luts/` | lookup tables of gm/ID, gm/gds, ID/W, Cgg, drain capacitance, Vth, Vdsat and mismatch for every device, finger width, process and temperature that the specifications ask for | built |
| `tclsh ilot.tcl lut build -device D -L {0.5 0.8 1.2} -corners {tt ss ff} -out luts/` | one device's tables at the processes named, at every temperature that the specifications give those processes and at the finger width that they all use (`-finger_width W` when they differ) | built |
| `tclsh ilot.tcl lut build -device D -finger_width 4 -L {0.5 0.8 1.2} -tables {tt_27 ss_85} -out luts/` | one device's tables of one finger width | built |
| `tclsh ilot.tcl lut compare luts build/luts` | compares two sets of tables, number for number | built |
| `tclsh ilot.tcl check spec specs/rx_icmfb.tcl signoff/rx_icmfb.limits.toml` | reads the specification and holds it to the locked limits | built |
| `tclsh ilot.tcl size ota -spec S -topology folded_cascode -out build/B` | searches the specification's grid of candidates, prints the candidates, the chosen design's steps and every check, and writes `build/B/sizing.tcl` | built |
| `tclsh ilot.tcl size tsense -spec S -topology delta_vbe -out build/B` | sizes the ΔVBE temperature sensor from the PNP and MOS tables, prints every step, and writes `build/B/sizing.tcl` | built |
| `tclsh ilot.tcl emit xschem build/B` | writes each cell's schematic and symbol and the four testbench schematics, and netlists them with xschem | built |
| `tclsh ilot.tcl op build/B ?-corners {C …}?` | runs an ngspice operating point of the block at the offset and design corners of its sizing, or at the corners you give, and judges each device's region and the supply current | built |
| `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ilot_layout.tcl build/B` | draws the layout and writes the `.mag` cells and the GDS, and a flat copy of the pair | the block and its pair |
| `tclsh ilot.tcl check guard_ring build/B` | checks that a closed p+ ring labelled `vss` encloses the pair's devices | built |
| `tclsh ilot.tcl check pins build/B` | holds the labelled ports of each drawn cell to its netlist's, in order | built |
| `tclsh ilot.tcl check sizing FILE` | reads a sizing file and reports its first fault | built |
| `tclsh ilot.tcl check library build/library.gds build/rx_icmfb build/lrx_icmfb` | merges the blocks' GDS into one library with KLayout, and fails on a cell without its block's chip prefix or on one name with two different contents | built |
| `tclsh ilot.tcl bench build/B ?-corners {C …}? -mc N -seed S` | runs, at every corner of the block's limits file or at the corners you give, the topology's own testbenches (`ac`, `cmstep`, `noise` and `offset` of an OTA, `startup` and `sweep` of a sensor) over corners and mismatch samples, on the extracted netlist when one exists | built |
| `tclsh ilot.tcl emit model build/B` | fits the Verilog-A model to runs of the extracted netlist and compiles it with OpenVAF | built |
| `tclsh ilot.tcl check model build/B` | runs each bench on the extracted netlist and on the model at every corner and holds each content to its tolerance | built |
| `tclsh ilot.tcl report build/B ?-check?` | compares the sizer's predictions with ngspice on the schematic; without `-check` it then writes the datasheet from the last sign-off run, or from the last bench command when no sign-off run exists | built |

`make` builds every specification in `specs/` into `build/BLOCK/`, each with its own `signoff/BLOCK.limits.toml`: the specification check, the sizer, the schematic, the layout, the guard-ring and port checks, the operating point, the prediction check, the extraction with `signoff extract`, the behavioural model and its check against the extracted netlist, and then merges the blocks' GDS into `build/library.gds`. A sensor (a specification with `topology delta_vbe`) has no layout yet, so `make` sizes it, writes its schematic and testbenches and runs its prediction check. A new block needs only its specification, its locked limits and its sign-off configuration, and `make BLOCKS=rx_icmfb` builds one block alone. Each step also has a target of its own for one block (`make layout-lrx_icmfb`). `make report` signs off every configuration and then writes each block's datasheet. `make luts` rebuilds the tables in place from every specification, and `make check-luts` rebuilds them under `build/luts/` and compares them with the committed ones, as CI does. A command that fails prints one line naming the file and the cause, exits non-zero, and leaves the earlier results in place.

## Source tree

Everything about one topology lies in its own folder under `topologies/`, and `lib/` holds only what every block uses.

| Folder | Contents |
|---|---|
| `lib/` | the lookup tables (`lut.tcl`, `pnp.tcl`), the specification reader, the sizing file, the run pool, the xschem writer and its testbench machinery, the op run, the bench command, the Magic primitives and row drawing, the guard-ring, port and library checks, and the prediction check (`report.tcl`) and the sign-off reading and plotting that both datasheet writers share (`results.tcl`) |
| `topologies/folded_cascode/` | the OTA's sizer (`sizer.tcl`), testbenches, floorplan, layout of the pair and the block, Verilog-A model and datasheet writer |
| `topologies/delta_vbe/` | the temperature sensor's sizer, testbenches and datasheet writer |

## Specification file

`specs/rx_icmfb.tcl` is plain Tcl, read in a safe interpreter that knows only the commands below. `check spec` holds its corners, conditions and limits to the locked `signoff/rx_icmfb.limits.toml`, value for value, and names every disagreement.

| Command | Meaning |
|---|---|
| `prefix`, `block`, `kit`, `ports` | chip prefix, block name, kit under `$PDK_ROOT` and the block's ports |
| `condition NAME VALUE` | a bench condition of every corner (`vcm`, `cload`, `ccm`, `cnode`, `csns`, `vstep`, `iref`) |
| `corner NAME -process P -vdd V -temp T` | a sign-off corner |
| `limit NAME ?-min X? ?-max Y? -unit U ?-stretch?` | a row of the specification table |
| `timing -clock HZ -clocks_per_conversion N -settle S -accuracy F` | the read phase that the settling row comes from |
| `target NAME -key value …` | a sizing target: lengths, gm/ID, least pair area, optional first figures of the wiring, design corner, the floor of every row's margin (`target design -margin`) and finger width |
| `search -pair_l {…} -pair_gm_id {…} -pair_area {…} -fold_l {…} -unit_current {…} -full N` | the free axes of the sizer's search, 256 base candidates at most, and how many of the screened candidates may be solved in full (12 when absent); the sizer draws the tail axis itself, and `-tail_scale` is refused |

Every length of a target (`-l`, or a key that ends in `_l`) and of the search must be 0.5 µm or more, and a shorter one is refused with its file and line. `size ota` and `size tsense` refuse a specification of the other topology, naming the command that sizes it, and one that lacks a target that the sizer reads, naming the file and the target's line.

## Lookup tables

A table holds one device, one finger width, one process section and one temperature, at `luts/DEVICE/wW/PROCESS_TEMP.lut` (for example `luts/nfet_g5v0d10v5/w4/ss_85.lut`). A decimal point in the width or temperature is written `p` and a minus sign `m` (`w4p5`, `ss_m40`). The finger width is part of the key because the kit's models are binned on W, and a 5 µm finger differs from a 4 µm one by up to 19 % in ID/W and 46 % in gm/gds. The header repeats the key in its `device`, `finger_width`, `process` and `temp` lines and names the command that made it. The reader refuses a table whose header disagrees with its path, and names the `lut build` command to run when a table or a length is missing.

`make luts` runs `tclsh ilot.tcl lut build -specs {specs/*.tcl} -out luts/`. It gives each device and finger width the union of the lengths and of the process and temperature pairs of every specification of that width, so two chips that share a process and temperature share a table and no build overwrites another's. Each device, width and process is one ngspice run, which loads the kit's combined models once and sweeps every temperature of that process. The runs share a pool of one worker a core (`-jobs N` sets it), and no table is written unless every run succeeds. Run `make luts` again after you add a specification or change its lengths, finger width or corners.

`lut build -device D -L {…} -corners {tt ss ff} -out luts/` builds one device's tables at the lengths you give. It reads the process and temperature pairs of `specs/*.tcl` as `-specs` does, so it takes every temperature of those processes that a corner or a sensor's sweep needs (0, 27 and 70 °C at tt, and 0, 27, 70 and 85 °C at ss and ff), and the finger width of their `target design -finger_width`. Run from the project's root for the nfet at 0.5, 0.8 and 1.2 µm, its 11 tables equalled the committed ones but for their command line (`tests/cli.test`, about 30 s on two cores). Every build checks its processes against the `.lib` sections of the kit's combined library before ngspice starts, so `-tables {tt_27 zz_27}` is refused naming `zz`. A length under 0.5 µm, the least length of both MOS devices, is refused by `lut build` and by the table reader.

| Axis | Points |
|---|---|
| L | the union of the specifications' lengths, now 0.5, 0.8 and 1.2 µm for the NMOS and 0.8, 1.2 and 2.0 µm for the PMOS |
| VGS | 0.30 to 2.20 V in 50 mV steps |
| VDS | 0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.8, 1.2, 1.8 and 2.6 V, then 0.6 V steps under the highest supply and that supply itself (3.2 and 3.63 V in every committed table) |
| VSB | 0, 0.4, 0.8, 1.2 V |

The columns are `id_w` (A/µm), `gm_id`, `gm_gds`, `cgg_w` and `cdd_w` (F/µm), `vth` and `vdsat`, as magnitudes for the PMOS, and two mismatch columns: `sid`, the relative sigma of the drain current, and `svgs`, the sigma of the gate voltage, each for one finger. They come from 16 fixed-seed samples of the kit's mismatch models, swept in the same ngspice run after the nominal sweep, with the kit's mismatch switch turned on by `alterparam` and `reset`, so the models load once. Sixteen samples leave each sigma about 18 % uncertain. The reader interpolates the current geometrically and the rest linearly, and between two VSB planes it aligns them at equal VGS − Vth. Against a direct ngspice operating point (`tests/lut.test`), an nfet at L = 1.2 µm and VGS = 1.025 V is within 1.2 % in ID/W, gm/ID and gm/gds on a VSB plane, and within 3.1 % in ID/W and 1.6 % in gm/ID halfway between two planes. The current is interpolated least well in weak inversion between VSB planes, where it can read about 6 % high. The mismatch samples are drawn in the order of the deck, so adding a length moves the sigma at the other lengths within that uncertainty. `make luts` writes the 28 MOS tables (15.3 MB) and the three PNP tables in 101 s with `-jobs 2` on two cores.

The VDS axis of each device and finger width ends at the highest `vdd` of every corner of every specification that uses it, so no candidate is dropped for a drain voltage under the supply. The committed tables serve 3.3 V blocks whose ff corners run at 3.63 V, so they end with 3.2 and 3.63 V, and a corner at 5.5 V would add 3.8, 4.4, 5.0 and 5.5 V. The header's `vds` line gives the axis and the supply that ends it, and `lut build` prints that supply and the corners that reach it. The reader refuses a table without the line, or one whose rows disagree with it. `-tables` takes the supply from the specifications in `specs/*.tcl` that use its device and finger width, and keeps the ten points when none does. When the axis grew from 2.6 to 3.63 V, every earlier row kept its bytes, mismatch columns included, because the samples are drawn once before the sweeps. At VDS = 3.5 V the tt nfet at L = 1.2 µm and VGS = 1.2 V reads ID/W within 0.01 % of a direct ngspice operating point (`tests/lut.test`).

A temperature sensor (`topology delta_vbe`) takes each device's lengths from its sizer (`::ilot::tsense::lengths`) and needs its MOS tables at both ends of its sweep and at each corner's own temperature. `specs/probe_tsense.tcl` puts its three corners (tt, ss and ff) at 27 °C and sweeps each from 0 to 70 °C, so it needs the tables at 0, 27 and 70 °C of each of those processes. Its corners are left off the `corners` line of the header, so a table that it shares with an OTA keeps its bytes. The samples are drawn once, before the temperature loop, so a temperature added to a run does not move the sigma of the other temperatures. With the sensor added, `make luts` kept the 14 tables of the OTAs byte for byte.

### PNP table

The sensor's core is read from one table a process, `luts/pnp_05v5/w0p68/PROCESS.lut`. It holds one unit of `sky130_fd_pr__pnp_05v5_W0p68L0p68`, whose emitter current is forced while its base and collector each go to ground through a 0 V source, so both currents are measured. Each process is one ngspice run in the same pool as the MOS runs, which loads the models once and sweeps the current at every temperature of the sensor's sweep. `make luts` builds it from every sensor specification, and this builds it alone:

```
tclsh ilot.tcl lut build -device pnp_05v5 -processes {tt ss ff} -temps {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70} -out luts/
```

| Axis or column | Points or meaning |
|---|---|
| `temp` | 0 to 70 °C in 5 °C steps (°C) |
| `ie` | 10 nA to 100 µA, ten points a decade (A) |
| `vbe` | emitter to base voltage (V) |
| `beta` | collector current over base current |

The header names the device and unit, the process, the temperatures, the current grid, the kit, the model file and section, the simulator and the command. `::ilot::pnp::load DIR PROCESS` refuses a table whose header names another device, unit or process than its path, or whose grid lacks a temperature or current point, and names the `lut build` command when the table is missing. `::ilot::pnp::vbe` and `::ilot::pnp::beta` interpolate linearly in log(IE) and in temperature and refuse a point outside the grid. `::ilot::pnp::delta_vbe TABLE I RATIO TEMP` returns VBE(I) − VBE(I / RATIO). Against a direct ngspice operating point at 1.5 µA (`tests/pnp.test`), the tt table reads VBE at 27 °C within 0.01 mV, beta within 0.1 %, and the ΔVBE of one unit against eight within 0.01 mV at 0, 27 and 70 °C (51.88, 57.15 and 65.49 mV). Note that the eight units of that check are one subcircuit with `m=8`, because `mult` alone only scales the mismatch.

With the sensor's specification, `make luts` writes 25 tables (10.1 MB) from nine runs, six MOS runs and three PNP runs. It took 47 s on three cores (`-jobs 3`), and each PNP run took 5 to 9 s of that.

## Sizer

`size ota` designs every row that it can predict from the specification and the tables. For each base candidate of the search (one pair length, pair gm/ID, pair W·L, folding-source length and unit current) the pair is first sized at the design corner (`ss_hot`, from the 85 °C tables) for the larger of the gm that the settling row needs, with the read network's feedback factor and the pair's own input capacitance counted, and the gm that the UGB row needs into `cload`, the output wiring and the pair's input. That gives the least tail current of the rows. The sizer then draws its own tail axis, in whole unit currents from that least current up to what the supply row allows, and widens the pair in groups of four fingers with the tail. When the least current already draws more than the supply row allows, the axis is empty and the sizer says so, naming the tail that the rows need and the tail that the supply row allows. The specification's `search` line gives only the free axes (pair length, pair gm/ID or least W·L, folding-source length and unit current, and `-full`), and a specification without one takes every length that its tables hold for the pair and the folding sources and its own targets for the rest.

Every candidate is screened with ideal bias, where the cascode gates sit where the bias stacks would aim them and every current is its drawn ratio of the reference. The screen runs first at the design corner and at the offset row's corner (`tt`) and then, for those that pass, at every corner. The survivors of the largest screened least margin are solved in full, bias stacks included, up to `-full` of them (12 when the search gives none). Of those that pass in full the sizer picks the one whose least margin over the binding rows is largest and breaks a tie by gate area, so spare current buys margin on the tightest row. It prints the screened and the fully solved candidates as tables, each fully solved candidate's margin on every row with the least one named, and then the chosen design's every step: the settling budget, the feedback factor of the read network, the gm that each of the settling and UGB rows needs, the pair, the folding sources, the cascodes, the mirror, the cascode bias stacks, and for each corner the operating point of every device, each resistance of the gain, each pole and phase term, the settling time, the folding-to-tail ratio, each device's share of the offset, the systematic offset, a white-noise estimate and the supply current. It then prints each check with its margin. When no candidate passes, it names each row in conflict with the best figure that a fully solved candidate reached while meeting every sizing rule, says when no candidate reached the full solve, exits non-zero and writes no sizing file.

Each binding row's margin is taken at its worst corner against its limit less its own guard, and the specification's design margin is a floor that every row must keep over that. A UGB row of 80 MHz with its 1.5 % guard and a floor of 2 % needs 82.8 MHz, and a supply row of 250 µA needs 245 µA. Every comparison with a limit carries a relative tolerance of 1e-9, so a supply row of 300 µA at 5 % accepts 285 µA.

| Row | Guard | Why |
|---|---|---|
| `ugb` | 1.5 % | on the schematics of both chips at tt, ss_hot and fs_hot the sizer read the UGB at most 0.9 % high |
| `phase_margin` | 2 % | the same runs read the phase margin at most 1.2° high |
| `cm_settle` | 4 % | the same runs read the read's settling at most 3.6 % short |
| `dc_gain`, `supply_current` | none | each was read worse than the block |
| `offset` | σ raised by 18 % | the row is judged on 40 samples, whose sigma can read 18 % high, so the row is predicted as the worst systematic offset plus 3 × 1.18 × σ at the offset corner |

The loop model counts the pair's gate overlaps, which the tables' intrinsic `cgg_w` leaves out (0.30 fF/µm a side for the NMOS and 0.21 fF/µm for the PMOS, the kit's `cgso` and `cgdo` with their bias-dependent part), so `inn` sees the pair's gate capacitance less what the tail follows plus the Miller share of its drain. It passes to the folding node's cascode only the share of the pair's current that the cascode's gm and gmb take from the folding node's own conductance, takes gmb from the slope of Vth over VSB in the tables, halves the junction of drains that fingers share, and adds the right-half-plane zero of the gate-to-drain feedthrough. The read's settling follows two poles, the crossover of the read network's own loop and one pole placed to give that loop's phase margin, because a loop near 80° settles to 0.5 % in about 4.4 time constants where a single pole takes 5.3. In the first version of the sizer, whose model had none of these, the UGB read 3.4 to 6.5 % high and the settling 17 % long after extraction on `rx_icmfb`.

The block is a folded cascode with an NMOS input pair. The reference current sunk by `ibias` runs through two stacked NMOS diodes (`mrefc` on `mref`), which give the mirror gate `vbn` and the cascode gate of the NMOS-to-PMOS transfer device. The transfer current feeds a PMOS diode (`mpd`) whose own cascode (`mpdc`) holds it at the folding sources' drain voltage, so the folding current follows the finger ratio at every corner. The cascode gates `vbpc` and `vbnc` come from diode-connected series stacks of one-finger devices, which act as one long device of low W/L, because a single 4 µm finger would need about 25 µA to reach the 1.7 V that `vbpc` needs. Such a stack is a weak source, and the gates of both PMOS cascodes couple every swing of the folding nodes into `vbpc`. In a read of the extracted block at tt, `vbpc` moved by up to 100 mV and recovered over tens of ns, which added a slow tail to the settling. `vbpc` is therefore bypassed to `vdd` by a PMOS capacitor (`mbypass1`, …), gate on `vbpc` and source, drain and body on `vdd`, in inversion at every corner. The sizer gives it at least three times the cascodes' gate capacitance from the tables and fills whole rows as long as a folding source. For `rx_icmfb` that is 165 fF of cascode gates, 494 fF needed and 830 fF drawn (two rows of 20 fingers at L = 2 µm), and the `cm_settle` row at ss_hot went from 17.7 ns to 16.1 ns in sign-off. `make op` judges such a capacitor by its gate, which must lie at least 0.2 V past Vth.

| Check | Source |
|---|---|
| the six binding rows that the sizer predicts, at their worst corner, each with its guard and the floor | the specification, design review cases 24 and 26 |
| folding current over tail current at least 1 at every corner | design review, finding 6 |
| PMOS cascode length at most 0.8 µm | finding 8 |
| folding sources and mirror at gm/ID 3.5 to 7 | findings 8 and 9 |
| pair W·L at least the target, pair fingers a multiple of four, matched pairs even | findings 4 and 5 |
| systematic offset at most 1 mV, and offset from mismatch at most 2.2 mV (1σ) at tt, the pair and the folding sources and mirror referred by their gm | finding 4 |
| Vds − Vdsat of every device at least 0.1 V at every corner, and at both ends of the output swing | the architecture's headroom |

In the second pass of the wiring loop the search screened 8 candidates on 8 base candidates, and 4 passed. These are the candidates solved in full, with their margins after each row's guard (floor 2 %):

| # | Pair L (µm) | Pair gm/ID | Folding L (µm) | Unit (µA) | Tail (µA) | Gain | UGB | PM | Settling | Supply | Offset | Least | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 0.5 | 12 | 2.0 | 5 | 95 | 19.0 % | 3.48 % | 8.09 % | 14.2 % | 7.05 % | 23.9 % | UGB | chosen |
| 7 | 0.5 | 15 | 2.0 | 5 | 95 | 19.0 % | 3.48 % | 8.09 % | 14.2 % | 7.05 % | 23.9 % | UGB | passes, the same sizes |
| 4, 8 | 0.5 | 12, 15 | 2.0 | 5 | 100 | 17.2 % | 8.19 % | 8.00 % | 18.0 % | −0.99 % | 22.6 % | supply | fails the supply row (252.5 µA at ff_cold) |

The search keeps the bias unit at 5 µA. With a 2.5 µA unit the search picked a 97.5 µA tail of 39 fingers and folding sources of 42 fingers, with 4.95 % least margin. That block met every row after extraction, but its behavioural model settled 11 % faster and slewed 11 % slower on the falling edge than the extracted block, outside the model check's 10 %, so the view could not be handed over. A second bypass row did not change that (−11.0 % and −10.9 %), so the misfit lies in the model's two poles rather than in the `vbpc` line.

Both candidates give the same device sizes, because gm/ID 12 and 15 both leave the pair at its least area at L = 0.5 µm. These are the sizes that `make sizing` writes into `build/rx_icmfb/sizing.tcl`. Every finger is 4 µm wide.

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
| `mbypass1`, `mbypass2` | `vbpc` bypass, 830 fF | pfet | 20 each | 2.0 | |

The predictions that the same run writes are below. The UGB is the loop's in unity feedback into the specification's `cload` (1 pF) plus the block's own output and input capacitance, and the settling time is the single-pole estimate of a full read. The sizer counts the wiring that `signoff extract` finds in the block's layout (see "Wiring of the block" below).

| Corner | Pair gm (mS) | DC gain (dB) | UGB (MHz) | Phase margin (°) | Settling (ns) | Supply (µA) | Folding over tail | Offset, mismatch (mV, 1σ) | Noise (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.855 | 63.5 | 103.6 | 64.8 | 16.1 | 232.3 | 1.071 | 2.08 | 7.2 |
| ss_hot | 0.720 | 60.4 | 87.2 | 65.0 | 19.1 | 231.2 | 1.066 | 2.12 | 8.6 |
| ss_cold | 0.920 | 62.7 | 110.4 | 63.7 | 15.1 | 231.8 | 1.078 | 2.06 | 6.6 |
| ff_hot | 0.736 | 63.0 | 90.1 | 66.0 | 18.6 | 231.7 | 1.057 | 2.12 | 8.6 |
| ff_cold | 0.950 | 65.0 | 115.2 | 64.6 | 14.6 | 232.4 | 1.068 | 2.05 | 6.5 |

The settling and UGB rows pull against the supply row. At 85 °C the pair's gm/ID can't exceed about 15.5, so the 0.72 mS that the rows need takes a 95 µA tail, and the folding sources must carry more than that at every corner. The next step of 5 µA buys almost 5 points of UGB margin but puts the supply current over its row, so the pick stops at 95 µA with 3.48 % left on the UGB row after its guard. The design is the one that the earlier search chose with a 4.5 % margin on every row, which the skewed corners had brought under that margin at fs_hot by 0.07 ns of predicted settling. A sizer run with the architecture's first estimate, a pair of 120 µm² at L = 1.2 µm, gave 0.49 pF of input capacitance, which lowers the feedback factor to 0.31 and needed a 150 µA tail and 365 µA of supply current. The pair is therefore drawn at L = 0.5 µm and W·L = 56 µm², which `doc/studies/pair_mismatch.tcl` puts at 1.61 mV (1σ) of pair offset from the kit's mismatch models (A_VT of about 8.5 mV·µm). With the folding sources at L = 1.2 µm the offset from mismatch exceeds the 2.2 mV budget (2.74 mV in the search), so they are drawn at L = 2 µm. `doc/studies/closing_the_table.md` records each attempt and the earlier search.

`make op` checks the schematic in ngspice at the offset and design corners of the specification, which the sizer copies into `build/B/sizing.tcl` (`corners {design ss_hot offset tt}` for both OTAs, so tt and ss_hot). Every device that is not a lower member of a bias stack must be in saturation (Vds − Vdsat of 0.05 V or more, or weak inversion above 4kT/q), and the supply current must lie within 10 % of the prediction. In the `make` run of the sizes above, every judged device was saturated, and the supply current was 231.7 µA at tt and 229.3 µA at ss_hot, 0.3 % and 0.8 % under the predictions. The pair's gm was 0.862 mS at tt and 0.731 mS at ss_hot, 0.7 % and 1.5 % over the predictions.

## The second chip's block

`specs/lrx_icmfb.tcl` sizes the ICMFB OTA of the 20 MS/s receive chip with the same tool. Its read phase runs on a 40 MHz boxcar clock (a 50 ns conversion with 40 ns to settle), it drives 2 pF, and its hot corners stop at 70 °C, so it is sized from the `ss_70` and `ff_70` tables. The search adds the pair's least W·L as a further axis, because the ±8 mV offset row leaves 1.8 mV (1σ) for mismatch. In the second pass of its wiring loop, sized with the wiring of its own extracted layout, 11 candidates were solved in full. Candidate 30 keeps 5.40 % on the UGB row, its least, against 4.20 % on the supply row of candidate 33, which draws 191.6 µA. The design of the first release (candidate 11, a pair of 160 µm² at L = 0.5 µm) now fails a mirror's headroom by a few mV once the sizer counts the pair's gate overlaps, and the search moved the pair to L = 0.8 µm.

| # | Pair L (µm) | Pair W·L (µm²) | Folding L (µm) | Unit (µA) | Tail (µA) | Gain (dB) | UGB (MHz) | PM (°) | Settling (ns) | Supply (µA) | Mismatch (mV) | Least margin | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 30 | 0.8 | 200 | 2.0 | 2.5 | 75 | 65.4 | 37.4 | 71.1 | 33.2 | 180.6 | 1.72 | 5.40 % (UGB) | chosen, solved in full |

| Device | Role | Type | Fingers | L (µm) |
|---|---|---|---|---|
| `xpair.m1`, `xpair.m2` | input pair | nfet | 64 | 0.8 |
| `mtail` | tail, 75 µA | nfet | 30 | 1.2 |
| `mfoldp`, `mfoldn` | folding sources, 80 µA | pfet | 32 | 2.0 |
| `mpcp`, `mpcn` | PMOS cascodes | pfet | 14 | 0.8 |
| `mncp`, `mncn` | NMOS cascodes | nfet | 6 | 0.8 |
| `mmirp`, `mmirn` | mirror | nfet | 4 | 1.2 |
| `mref`, `mrefc` | reference diodes, 10 µA | nfet | 4 | 1.2 |
| `mpbias1` to `mpbias8`, `mnbias1` to `mnbias8` | cascode bias stacks | pfet, nfet | 1 each | 1.2 |
| `mbypass1` | `vbpc` bypass, 662 fF | pfet | 32 | 2.0 |

After extraction the block keeps 6.0 % on the UGB row (37.09 MHz at fs_hot) and 15.7 % on settling (33.71 ns at fs_hot), and its offset row is −4.29 mV (3σ of 40 samples) against ±8 mV, half the first release's −5.16 mV with the longer pair. `doc/studies/closing_the_table.md` records each attempt, and [`doc/datasheets/lrx_icmfb.md`](doc/datasheets/lrx_icmfb.md) is its datasheet.

## The temperature sensor

`specs/probe_tsense.tcl` (topology `delta_vbe`, prefix `probe`) sizes the probe chip's ΔVBE temperature sensor. Its core holds one unit of the kit's vertical PNP `sky130_fd_pr__pnp_05v5_W0p68L0p68` in branch 1 and eight in branch 2, each with base and collector on `vss`. A PMOS mirror feeds both branches and a third branch of one unit at half the core current (`vbe`). A PMOS-input core OTA forces `ve1` equal to the top of the `res_xhigh_po` resistor above the eight units, so the core current is ΔVBE over R. The OTA drives an NMOS device (`mnd`) that sinks the current of the mirror's PMOS diode, which sets the mirror gate `vbp`, because a one-stage OTA's output can't reach that gate. An NMOS capacitor to `vss` on the OTA output compensates the loop. The start-up branch is a PMOS capacitor from `vdd` to the driver's gate (`mpk`): while the supply ramps it lifts that gate above threshold, the driver pulls the mirror gate down and the loop takes over, and it draws no current afterwards. The layout, with its trim, is a later release.

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 3.3 V |
| `vss` | supply | ground, substrate and PNP collectors |
| `ve1`, `ve8` | output | the two core emitters, across which ΔVBE is read |
| `vbe` | output | emitter of the VBE branch |

`tclsh ilot.tcl size tsense -spec specs/probe_tsense.tcl -topology delta_vbe -out build/probe_tsense` reads the PNP table and the MOS tables at 0, 27 and 70 °C and prints each step, which `build/probe_tsense/sizing.log` keeps. ΔVBE is taken as VBE(I) − VBE(I/8) from the PNP table, never from kT/q·ln 8. α and A are fitted together at tt over 0 to 70 °C for the least error, with A set so that the reading at the trim temperature is exact without a trim, because a trim that adds a term in ΔVBE trades α against A and leaves them otherwise undetermined. The sizer checks the OTA's output range against the driver's gate voltage at every corner and temperature, gives the pair and load fingers until the OTA's offset from mismatch meets `target ota -mismatch_mv`, places the loop's crossover at a third of the mirror gate's pole, and gives the start-up capacitor 40 % of the driver gate's capacitance to `vdd`. In the `make` run of this release:

| Figure | Value |
|---|---|
| ΔVBE at 27 °C, 1.5 µA | 57.15 mV (kT/q·ln 8 gives 53.78 mV), slope 199.7 µV/K, zero near 13.9 K |
| R | 38.07 kΩ, `res_xhigh_po` 0.35 by 5.19 µm, 18.92 squares |
| Core current at 0, 27 and 70 °C | 1.36, 1.50 and 1.73 µA at tt; 1.18 to 2.04 µA over the corners |
| α and A | 9.325 and 713.9 K, 0.065 °C at most after the trim at tt with ngspice's flat resistor |
| Mirror unit | one 4 by 2 µm finger at half the core current, gm/ID 11.9 |
| Core OTA | pair 7 fingers at 2 µm, load 7 fingers at 1.2 µm, gain 111 to 113, 2.83 mV offset from mismatch (1σ) |
| Loop | 41.2 dB, crossover 3.9 MHz against the mirror gate's 12.1 MHz pole, 72° |
| Start-up capacitor | 10 fingers at 2 µm, 213 fF, lifting the driver's gate to 1.23 to 1.50 V against a threshold of 0.72 to 0.87 V |
| Supply current | 4.1 to 7.1 µA in ngspice, 3.9 to 8.0 µA with the resistor card's tc1 and tc2 applied by hand |

ngspice does not scale the kit's `res_xhigh_po` body by its card's tc1 and tc2, so the simulated R barely moves with temperature. The sizer prints the supply current both ways. The readout depends on R through the current of the VBE branch, so the error rows, like the supply row, are judged on ngspice's flat resistor and leave out the card's tc1 and tc2.

The sensor has two testbenches. `startup` ramps `vdd` from 0 in 10 µs and prints `core_ua`, the current in one head of the resistor 20 µs after the ramp starts, because ngspice turns the resistor body's expression into a behavioural source. Sign-off runs it at 0 and 70 °C. `sweep` sweeps the temperature from the trim point to 70 °C and down to 0 °C in two DC sweeps, forms µ = α·ΔVBE / (VBE + α·ΔVBE) from the emitters, applies the one-point trim at 35 °C as a term in proportion to ΔVBE added to VBE, maps µ with A, and prints `error_c`, the largest error, and `idd_ua`, the largest supply current. It sets the mirror gate and the driver's gate near their working points with `.nodeset`, because the first solve at 0 °C otherwise ends at times where the resistor's expression has no physical meaning (−302 V on its top).

`tclsh ilot.tcl report build/probe_tsense -check` holds the predicted ΔVBE and core current at tt, 27 °C, to an op run of the schematic within 5 %: 57.15 mV against 57.15 mV and 1.501 µA against 1.503 µA in the `make` run. `signoff run signoff/probe_tsense.toml` judges the rows on the schematic. It ends in SIGNOFF OPEN, because the `startup` row has no layout to hold and stays in `signoff/pending`.

| Row | Limit | Worst on the schematic | Where | Status |
|---|---|---|---|---|
| Core current 20 µs after the ramp | ≥ 1 µA | 1.181 µA | ss, 0 °C | met on the schematic, pending for the layout |
| Error after the trim, 0 to 70 °C (stretch) | ≤ 0.5 °C | 0.065 °C | ss | met |
| The same over 20 mismatch samples, mean + 3σ (stretch) | ≤ 0.5 °C | 4.45 °C | tt | missed |
| Supply current, 0 to 70 °C (stretch) | ≤ 10 µA | 7.03 µA | ff | met |

The planted fault `startup_removed` leaves the start-up capacitor out, and the `startup` row fails on it (0.95 nA at ss, 0 °C). Slow supply ramps start the core too. In `doc/studies/sensor_startup.tcl` at ss and 0 °C, the core current reaches half its final value at 1.58 V of `vdd` on a ramp of 1 ms and at 1.42 V on a ramp of 100 ms. Without the start-up capacitor the core still starts, from the models' leakage, but only after about 3.4 ms, so the `startup` row fails on the planted fault by its timing. The mismatch row is missed because ΔVBE spreads over the samples (σ 1.76 mV at 0 °C), which a trim of VBE does not reach.

## Sizing file

`build/B/sizing.tcl` is the one source from which the schematic writer, the layout generator and the benches read. It is a Tcl script that sets the dict `sizing`, read in a safe interpreter.

| Key | Meaning |
|---|---|
| `format` | 1 |
| `kit` | `sky130A`, which must lie under `$PDK_ROOT` |
| `prefix`, `block` | chip prefix and block name (`rx`, `rx_icmfb`) |
| `ports` | the block's ports |
| `cells` | each cell's `ports`, `devices` and, for a cell that places another, `instances` |
| `timing` | the specification's `timing`: `clock` (Hz), `clocks_per_conversion`, `settle` (s) and `accuracy`, from which the `cmstep` schedule is made |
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

The block is drawn flat in Magic around the pair cell. Magic's generated device cells are renamed after the block (`sky130_fd_pr__nfet_g5v0d10v5_3396QM` becomes `rx_icmfb_nfet_g5v0d10v5_3396QM`), so every cell of a block's GDS carries its chip prefix and the GDS of several chips merge into one library. The devices stand in rows, each row in its own closed ring of taps (p+ to `vss` for NMOS, n+ in an n-well to `vdd` for PMOS), with one shorted dummy finger at each end. From the top, the rows are the bypass of `vbpc` (one row a device), the PMOS bias, the two rows of folding sources (ABBA over BAAB), the two rows of PMOS cascodes (AB over BA), the pair, the mirror beside the NMOS cascodes (each ABBA), the tail, the reference and the NMOS bias stack. The PMOS cascodes sit next to the pair, so the folding nodes run over four rows only.

Inside a row, each source and drain net has its own metal2 track over the diffusion (five at most on a 4 µm finger), each gate net a track beyond the gate pads, and the series devices of a stack are bridged on metal1. The tracks run left into a channel of vertical metal3 spines, one for each net that leaves a row. The pair's ports reach their spines on metal4. The signal spines (`fold_p`, `fold_n`, `out`, `mirror`) lie nearest the rows, at twice the spine pitch. The block's ports are labelled at the top of their spines.

The block is 76.48 by 121.36 µm (9295.8 µm² in sign-off), 4.6 times the 2000 µm² of the stretch row, because every row has its own ring, the folding sources are 2 µm long, the spine channel takes about 18 µm of the width, and the two bypass rows take 18 µm of the height.

### Wiring of the block

The sizer counts the wiring capacitance of six named nets: `inp` and `inn` (the pair's gates, of which `inn` loads the read network), `fold_p` and `fold_n` (the folding nodes, whose pole sets the phase margin), `mirror` and `out`. It takes each from one of three places, and prints which.

| Source | When |
|---|---|
| `build/B/wiring.tcl` | given with `size ota -wiring`, as the wiring loop does: the sum of every capacitor on the net in the extracted layout |
| the specification | when it gives all four of `target pair -gate_wiring -drain_wiring`, `target mirror -wiring` and `target output -wiring` (a specification that gives some of them is refused) |
| the floorplan estimate | otherwise: a first search without wiring sizes a design, and `topologies/folded_cascode/wiring.tcl` follows that design's rows, tracks and spines as the layout generator draws them |

The estimate takes each metal wire to the substrate by the kit's area and perimeter capacitance, the coupling of tracks and spines that run side by side by the kit's sidewall capacitance over their spacing, each finger's source and drain columns facing each other across the gate, the gate's fringe onto them, and each finger's poly beyond the diffusion. Every figure is read from the kit's Magic technology file (`defaultareacap`, `defaultperimeter`, `defaultsidewall` and `defaultsideoverlap`). `tclsh ilot.tcl wiring estimate build/B` prints the estimate beside the extracted netlist.

`make` sizes each OTA with `tclsh ilot.tcl wiring converge -spec specs/B.tcl -out build/B`. Each pass sizes, writes the schematic, draws the layout and runs `signoff extract`, and sums the extracted capacitance on each named net into `build/B/wiring.tcl`, a generated file that names its generator and keeps every pass. The next pass sizes with those sums. The loop stops when no net's extracted wiring lies more than 10 % from the wiring that its pass was sized with, and fails after three passes, naming the nets that still move. The first pass takes the wiring file of an earlier run when there is one.

In the CI run of the change that corrected the sizer's loop model (`fe9f2b7`, on two cores), both chips settled in their second pass, and the second pass drew exactly the wiring it was sized with. So did a third specification of the project's own (`tests/cases/ota/wide_load.tcl`), which gives its own first figures, in a run outside CI. The table gives the first pass: the wiring it was sized with and the wiring that its layout gave.

| Net | `rx_icmfb` estimate | extracted | `lrx_icmfb` estimate | extracted | third block, its specification's first figures | extracted |
|---|---|---|---|---|---|---|
| `inp` | 39.1 fF | 47.7 fF | 66.3 fF | 98.3 fF | 60.0 fF | 57.4 fF |
| `inn` | 37.0 fF | 44.0 fF | 64.5 fF | 95.1 fF | 60.0 fF | 53.7 fF |
| `fold_p` | 80.2 fF | 81.5 fF | 116.1 fF | 120.2 fF | 100.0 fF | 87.6 fF |
| `fold_n` | 83.4 fF | 83.0 fF | 119.2 fF | 121.6 fF | 100.0 fF | 89.0 fF |
| `mirror` | 42.7 fF | 42.9 fF | 40.2 fF | 42.3 fF | 45.0 fF | 52.7 fF |
| `out` | 42.5 fF | 39.0 fF | 39.7 fF | 37.7 fF | 40.0 fF | 49.4 fF |

The estimate reads the pair's gates low: by 16 to 18 % on `rx_icmfb` and by 33 % on the pair of 64 fingers at L = 0.8 µm of `lrx_icmfb`, where the extraction finds more coupling between the gate bars, the dummies and the ring than the model counts. The loop corrects it in its second pass. `tests/wiring.test` holds every net of the receive chip's block within 25 % of `signoff extract`. In that run the sizer's two passes took 38 s and 26 s for `rx_icmfb` and 107 s and 67 s for `lrx_icmfb` on one core, the first pass including the search that the estimate is drawn from.

## Testbenches

`emit xschem` also writes four testbench schematics from xschem's own device symbols and the block's symbol, and netlists each into an ngspice deck (`build/rx_icmfb/xschem/bench_NAME.spice`). Each deck instantiates `rx_icmfb`, is fed from `{vdd}`, takes its conditions from the corner's parameters, and prints its figures as `name = number`. The project's own runs of a deck load the kit's models as sign-off does, with the resistor and capacitor sheets that the corner names (`res` and `cap`, high at ss and low at ff) and the typical ones where it names none. The ideal sources and switches belong to the benches only. `doc/benches.md` gives the rules of each.

| Bench | What it does | Figures |
|---|---|---|
| `ac` | unity feedback broken by Tian's double injection at `out`, `cload` on `out` | `gain_db`, `ugb_mhz`, `pm_deg`, `idd_ua` (supply current, reference included) |
| `cmstep` | the two reads of the read phase, with 500 Ω switches and the reset slot, each read held for five settling allowances or 200 ns, whichever is longer | `settle_ns`, printed only when both reads end within 15 mV of vcm |
| `noise` | unity-feedback follower, input-referred density at 10 MHz | `vn_nv` |
| `offset` | unity-feedback follower at vcm, mismatch samples drawn by the caller | `vos_mv` |

The `cmstep` schedule follows the specification's `timing`, which the sizing file carries. The first read lasts the settling allowance, the reset slot fills the rest of the conversion period with 0.5 ns of non-overlap on each side, and channel B's read starts one conversion period after channel A's. For `specs/rx_icmfb.tcl` (80 MHz, two clocks a conversion, 20 ns to settle) the reads start at 5 and 30 ns, the slot ties the nodes to vcm from 25.5 to 29.5 ns, and each read is held for 200 ns. The settling band is the specification's `accuracy` of vstep.

`tclsh ilot.tcl bench build/rx_icmfb -mc 40 -seed 11` runs the same decks on the extracted netlist (or the schematic with `-schematic`) at every corner of `signoff/rx_icmfb.limits.toml` and on 40 mismatch samples of the offset bench, with as many workers as cores, each run in its own folder under `build/rx_icmfb/bench/`. It prints each figure at each corner, its worst corner and the verdict of each row. A run that crashes or prints no number fails the command.

Without `-benches` the command runs the topology's own benches, and it draws mismatch samples for every bench that a row judges over samples (`offset` for an OTA, `sweep` for a sensor). A row over samples is judged on its samples alone, as sign-off judges it, and a row that gives `at` (the sensor's `startup` row at 0 and 70 °C) is run there. With `-mc 0` such a row was not judged, so it prints `not run (no samples)`, and `bench` exits non-zero when that row is binding. Such a run never replaces a `summary.json` that holds samples. It writes `bench/summary_no_samples.json` beside it and says so, and the datasheet names it as not used.

## Prediction check and datasheet

`tclsh ilot.tcl report build/rx_icmfb -check` runs the operating point and the `ac` bench on the schematic at the sizing's offset and design corners (tt and ss_hot for both OTAs, and a sensor's design corner alone) and the `cmstep` bench there too, and compares them with the sizer's predictions: the pair's gm within 20 %, the DC gain within 3 dB, the UGB within 7 % and the settling time within 10 %. The schematic has no wiring, so its UGB and settling are held to the sizer's `ugb_schematic_mhz` and `settle_schematic_ns`, the figures of the same operating point with every wiring allowance at zero. A prediction that is missing, infinite or not a number fails its row, and a sizing file written before the sizer recorded its corners is refused, so size the block again. In the `make` run of the committed sizes every row passed.

| Figure | Corner | `rx_icmfb` predicted | simulated | error | `lrx_icmfb` predicted | simulated | error |
|---|---|---|---|---|---|---|---|
| Pair gm | tt | 0.855 mS | 0.860 mS | +0.6 % | 0.703 mS | 0.704 mS | +0.3 % |
| Pair gm | ss_hot | 0.720 mS | 0.730 mS | +1.3 % | 0.615 mS | 0.620 mS | +0.9 % |
| DC gain | tt | 63.45 dB | 64.87 dB | +1.42 dB | 64.94 dB | 66.17 dB | +1.23 dB |
| DC gain | ss_hot | 60.39 dB | 62.13 dB | +1.74 dB | 62.51 dB | 64.42 dB | +1.91 dB |
| UGB without wiring | tt | 114.0 MHz | 109.6 MHz | −3.8 % | 47.66 MHz | 44.55 MHz | −6.5 % |
| UGB without wiring | ss_hot | 95.87 MHz | 92.6 MHz | −3.4 % | 41.73 MHz | 39.12 MHz | −6.3 % |

The second chip's UGB error of −6.5 % lies close to the band's edge. The 7 % band lies between the receive chip's errors and those of a sizer that leaves the pair's input capacitance out of the load, which predicts 122.6 and 102.9 MHz (−10.6 % and −10.0 %). Against the UGB with wiring the same two sizers read +5.8 % and −5.4 %, which no band could tell apart. `tests/report.test` holds both cases.

Without `-check`, `report` then writes the datasheet [`doc/datasheets/rx_icmfb.md`](doc/datasheets/rx_icmfb.md): ports, the specification table with each row's worst corner and margin, the predictions against simulation, the device table, the area, and plots of the loop gain, the two reads of `cmstep`, the offset samples and the pair's gm/ID. It takes its figures from the last `signoff run` (`build/signoff/rx_icmfb/report.json`). `report` writes under `doc/datasheets/` only from a sign-off run of the extracted layout, or of the schematic for a block that has no layout yet (a block has a layout when its sign-off configuration gives a `[[cell]]` with a `layout`). From any other run, such as the last bench command (`build/rx_icmfb/bench/summary.json`, which `bench` writes with its command line, netlist, corners, samples and seed), it writes `build/rx_icmfb/datasheet.md` with its plots beside it, the page opens by saying that the block is not signed off and which run and netlist each figure comes from, and the last line of `report` says where the page went and why. With neither run, `report` fails with one line that names both places and leaves the earlier datasheet as it was.

## Views

Each signed-off block is handed over with its views, committed under `views/` and compared by sign-off's `rebuilt` check with the ones that a fresh build writes. The first line of each names the command that made it. `make views` copies a fresh build's symbol, LEF and model into `views/`.

| View | Made by | Checked by |
|---|---|---|
| `BLOCK.sym` | `tclsh ilot.tcl emit xschem build/BLOCK` | netlisted by xschem in every build, and `rebuilt` |
| `BLOCK.lef` | Magic's `lef write -hide` in `ilot_layout.tcl`: the ports on their metal3 spines with their use and direction (`vdd` power and `vss` ground, both inout), everything else as obstruction | sign-off's `lef` check against the layout, and `rebuilt` |
| `BLOCK.va` | `tclsh ilot.tcl emit model build/BLOCK`, from runs of the extracted netlist | `tclsh ilot.tcl check model build/BLOCK` in every `make`, and `rebuilt` |

| Block | LEF size |
|---|---|
| `rx_icmfb` | 76.48 by 121.36 µm |
| `lrx_icmfb` | 103.96 by 112.38 µm |

### Behavioural model

`tclsh ilot.tcl emit model build/BLOCK` writes `build/BLOCK/model/BLOCK.va` from runs of the extracted netlist (`make model-BLOCK` runs `signoff extract` first). For each sign-off corner the model holds the DC gain, a dominant and a second pole that give the extracted UGB and phase margin, the tail current, the output current limit of each edge, the output swing limits, the input capacitances, the tail node's capacitance and the supply current. It picks its corner at run time from the instance's `process` parameter, numbered in a comment at the top of the model (`0 tt, 1 ss, 2 ff, 3 sf, 4 fs` for both OTAs), and then the nearest corner of that process in V(vdd, vss) and temperature. The process must be given, because the skewed corners share their supply and temperature with ss_cold and ss_hot. A deck loads the model with `.model BLOCK_model BLOCK process=3` for the sf corner, as `build/BLOCK/model/BLOCK_wrapper.spice` does with process 0. The input pair is a pair of exponential branches around a tail node, so the tail node's charge and the pair's gate charge move as in the block.

The output current limits come from a 1 V step in unity feedback on the extracted netlist. The block slews with about 1.2 times its DC short-circuit current, because the folding sources carry more than the tail and the mirror node lags, so the fit takes the mean slope between 30 and 70 % of each edge times the output node's capacitance. On the falling edge the model's tail node falls with the output and takes part of the tail current, and the fit counts that share. A factor outside 0.5 to 2 times the tail current of the corner's operating point stops the fit, and the message names the edge, the corner, the factor and both bounds. The range is wide because a tail node that takes part of the current can put a correct block near 0.9 times the tail, so the check's 10 % comparison with the extracted slew rate is what holds the model to the block.

OpenVAF compiles the model in about 0.2 s into `BLOCK.osdi`, which ngspice loads with `osdi` in the run folder's `.spiceinit` (`pre_osdi` there is not a command under `set ngbehavior=hsa`). The datasheet's Views section shows how to load it.

`tclsh ilot.tcl check model build/BLOCK` runs each bench on the extracted netlist and on the model at every sign-off corner, prints one table of extracted, model and error for each content, writes it to `build/BLOCK/model/check.tsv` for the datasheet, and fails when any content is outside its tolerance or any run gives no value. The slew bench's 0.6 V step and 10 to 90 % reading differ from the fit's 1 V step and 30 to 70 % reading, so the slew rate is held to a measurement of its own. In the `make check-model` run of the change that corrected the sizer's loop model, every content passed at all seven corners of both blocks. These are the worst errors. Before the model took its process from a parameter, it ran sf_cold and fs_hot on the ss_cold and ss_hot figures, which share their supply and temperature, and still passed (read settling −9.99 % at fs_hot for `rx_icmfb`), so the check alone could not tell that the skewed corners were missing from the model.

| Content | Bench on both | Tolerance | `rx_icmfb` | `lrx_icmfb` |
|---|---|---|---|---|
| DC gain | `ac` | 1 dB | +4e-5 dB (fs_hot) | +1e-5 dB (tt) |
| UGB | `ac` | 5 % | −0.37 % (ff_cold) | −0.93 % (sf_cold) |
| Phase margin | `ac` | 5° | −0.66° (ff_cold) | −0.40° (fs_hot) |
| Supply current | operating point of `ac` | 5 % | 0.00 % | 0.00 % |
| Slew rate, rising | a 0.6 V step in unity feedback, 10 to 90 % | 10 % | −2.61 % (fs_hot) | −6.48 % (ff_hot) |
| Slew rate, falling | the same | 10 % | −7.20 % (fs_hot) | −6.66 % (fs_hot) |
| Output swing, low and high | DC sweep of the differential input | 50 mV | +6.0 mV and −2.7 mV | +6.7 mV and −2.7 mV |
| Read settling | `cmstep` | 10 % | −9.11 % (sf_cold) | −7.59 % (sf_cold) |

The model settles a little faster than the block in every corner, and the margin on `cmstep` is thin. Before `vbpc` was bypassed, the block's settling had a slow tail from that bias line, and the model read 18 to 21 % fast. `cmstep` moves with the output current limit too: with the limit halved by the planted fault below, the read settling error of `rx_icmfb` moved by about 10 points.

Each run on the extracted netlist keeps its printed figures in its folder (`figures.cache`), keyed by the SHA-256 of its deck, its `.spiceinit` and the netlist's bytes, with the netlist's path left out of the key so that a copy of the project keeps the cache. `emit` and `check` share the `ac` and swing runs, and a second run after a change to the model writer only runs the model. A cache that is missing, cut short or of another key is run again. The key does not cover the kit's model files or the ngspice version. On two cores `emit` then `check` took 213 s and 125 s for `rx_icmfb` and 340 s and 261 s for `lrx_icmfb` from cold, and under 2 s each when warm (helper measurements on `taskset -c 0,1`, before the bypass).

The planted fault `model_slew_halved` (`tests/faults/model_slew_halved.patch`) makes the writer take the output current limit from the pair's branch current instead of the tail current. Sign-off applies it, writes the model again and runs `check model`, which must fail on both slew rows.

## Sign-off

The sign-off command is `signoff`, a tool that this project needs and does not contain. Run `signoff run signoff/rx_icmfb.toml` from the repository root. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row. The specification's limits are locked copies (`signoff/*.limits.toml`), which `make lock` refreshes.

`signoff run signoff/rx_icmfb.toml` and `signoff run signoff/lrx_icmfb.toml` each end in SIGNOFF PASS. Every binding row is met on the extracted block at its worst corner.

| Row | `rx_icmfb` limit | worst | corner | margin | `lrx_icmfb` limit | worst | corner | margin |
|---|---|---|---|---|---|---|---|---|
| DC gain | ≥ 50 dB | 61.3 dB | fs_hot | 23 % | ≥ 55 dB | 66.9 dB | fs_hot | 22 % |
| Unity-gain bandwidth | ≥ 80 MHz | 84.07 MHz | fs_hot | 5.1 % | ≥ 35 MHz | 37.09 MHz | fs_hot | 6.0 % |
| Phase margin | ≥ 60° | 65.1° | sf_cold | 8.5 % | ≥ 60° | 71.2° | sf_cold | 19 % |
| Common-mode step settled to 0.5 % | ≤ 20 ns | 16.36 ns | fs_hot | 18 % | ≤ 40 ns | 33.71 ns | fs_hot | 16 % |
| Supply current, reference included | ≤ 250 µA | 232.0 µA | ff_cold | 7.2 % | ≤ 200 µA | 180.5 µA | ff_cold | 9.7 % |
| Offset, mean ± 3σ of 40 samples | within ±10 mV | −8.35 mV | tt | 16 % | within ±8 mV | −4.29 mV | tt | 46 % |
| Input noise at 10 MHz (stretch) | ≤ 10 nV/√Hz | 10.92 nV/√Hz | fs_hot | missed | ≤ 12 nV/√Hz | 11.24 nV/√Hz | fs_hot | met |
| Area (stretch) | ≤ 2000 µm² | 9295.8 µm² | | missed | ≤ 2500 µm² | 11702 µm² | | missed |

These figures come from the sign-off runs at seven corners of the change that corrected the sizer's loop model, on layouts extracted with capacitance only. `rx_icmfb` keeps the sizes of the first release. `lrx_icmfb` moved to a pair of 64 fingers at L = 0.8 µm. At five corners the worst corner of gain, UGB and settling had been ss_hot; the skewed corner fs_hot is now the worst of all three on both blocks.

| Check | `rx_icmfb_pair` | `rx_icmfb` | `lrx_icmfb_pair` | `lrx_icmfb` |
|---|---|---|---|---|
| `drc` (KLayout deck and Magic's full rules) | pass | pass | pass | pass |
| `lvs` | pass | pass | pass | pass |
| `pex` | pass | pass | pass | pass |
| area | 577.95 µm² | 9295.8 µm² | 1324.0 µm² | 11702 µm² |

Each planted fault is a patch in `tests/faults/` that sign-off applies to a copy of the project.

Every OTA runs the same five faults. The figures below come from the same sign-off runs as the table above. A fault that patches the sizer sizes the block again through its wiring loop, which starts from the wiring file of the unpatched build.

| Fault | What the patch breaks | Caught on `rx_icmfb` by | Caught on `lrx_icmfb` by |
|---|---|---|---|
| `tail_halved` | the tail is drawn and netlisted with half its fingers (19 become 9, 30 become 15), the predictions left as sized | `spec:ugb`, 43.9 MHz at fs_hot | `spec:ugb`, 19.3 MHz at fs_hot |
| `tail_halved_settling` | the same patch | `spec:cm_settle`, 37.7 ns at fs_hot | `spec:cm_settle`, 71.9 ns at fs_hot |
| `gds_dropped` | the sizer's gain loses the output PMOS cascode's gds | the prediction check, on the gain at tt and ss_hot | the same |
| `guard_ring_removed` | the pair is drawn without its guard ring | `check guard_ring` | `check guard_ring` |
| `model_slew_halved` | the model writer takes the output current limit from the pair's branch current | `check model`, on both slew rows | the same |

The drains of the pair are the OTA's folding nodes, so the two drains are routed alike. `signoff extract signoff/rx_icmfb.toml rx_icmfb_pair` gives the pair's own wiring capacitance.

| Net | Wiring capacitance | Largest part |
|---|---|---|
| `dp` | 25.33 fF | 16.25 fF to `tail` |
| `dn` | 25.33 fF | 16.24 fF to `tail` |
| `inp` | 31.69 fF | 10.76 fF to `vss` |
| `inn` | 31.48 fF | 10.46 fF to `vss` |

## Tests

`make test` runs every file in `tests/` with tcltest, each in its own process, and prints each test as it passes. A case that the project keeps as a known miss prints a `MISS` line, does not fail the run, and is listed again at the end. The tests use small committed cases under `tests/cases/` and stand-in simulators where a full run would be too slow, and run ngspice, xschem and Magic where the point is the tool's own output.

The design review's findings and their coverage are in `doc/design_review.rst`.
