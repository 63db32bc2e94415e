# ilot-sizer

ilot-sizer sizes analog blocks on the SKY130 3.3 V and 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5, pnp_05v5) by the gm/ID method. From a specification file it sizes a block, writes the xschem schematic and its testbenches, and draws the layout with Magic's own sky130 device generators. Every block is signed off after extraction, over corners and mismatch. The first block is the input common-mode feedback (ICMFB) OTA of an ultrasound receive front end ("A 125 µm-Pitch-Matched Transceiver ASIC", Section III-D), whose cells carry the prefix `rx`.

In this release the tool draws the OTA's input pair, `rx_icmfb_pair`, from a sizing file, and signs off its layout. The sizes come from the case `tests/cases/rx_icmfb_pair.sizing.tcl` until the sizer exists.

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
| `tclsh ilot.tcl lut build -device D -L {0.5 0.8 1.2} -corners {tt ss ff} -out luts/` | lookup tables of gm/ID, gm/gds, ID/W and Cgg per sign-off corner | not built yet |
| `tclsh ilot.tcl size ota -spec S -topology folded_cascode -out build/B` | sizes the OTA and writes `build/B/sizing.tcl` | not built yet |
| `tclsh ilot.tcl emit xschem build/B` | writes each cell's schematic and symbol and netlists it with xschem | the input pair |
| `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ilot_layout.tcl build/B` | draws the layout and writes the `.mag` cells, the GDS and a flat copy | the input pair |
| `tclsh ilot.tcl check guard_ring build/B` | checks that a closed p+ ring labelled `vss` encloses the pair's devices | built |
| `tclsh ilot.tcl check sizing FILE` | reads a sizing file and reports its first fault | built |
| `tclsh ilot.tcl bench build/B -corners {tt ss ff} -mc N -seed S` | runs the testbenches over corners and mismatch | not built yet |
| `tclsh ilot.tcl report build/B` | compares predictions with simulation and writes the datasheet | not built yet |

`make` chains the built commands into `build/rx_icmfb/`. A command that fails prints one line naming the file and the cause, exits non-zero, and leaves the earlier results in place.

## Sizing file

`build/B/sizing.tcl` is the one source from which the schematic writer, the layout generator and the benches read. It is a Tcl script that sets the dict `sizing`, read in a safe interpreter.

| Key | Meaning |
|---|---|
| `format` | 1 |
| `kit` | `sky130A`, which must lie under `$PDK_ROOT` |
| `prefix`, `block` | chip prefix and block name (`rx`, `rx_icmfb`) |
| `ports` | the block's ports |
| `cells` | each cell's `ports` and `devices` |
| `predictions` | the sizer's predicted figures |

Each device holds `type`, `role`, `w` (total width in µm), `wf` (finger width), `nf` (finger count), `l`, `m` and `pins` (`d g s b` nets). The reader refuses a width that is not `wf` times `nf`, a pair device whose finger count is not a multiple of four, a matched device with an odd count, and an unknown device or kit.

## The input pair

| Port | Function |
|---|---|
| `inp` | gate of `m1`, the common-mode reference side |
| `inn` | gate of `m2`, the sensed side |
| `dp` | drain of `m1` |
| `dn` | drain of `m2` |
| `tail` | common source |
| `vss` | guard ring, dummies and substrate |

Each device is 28 fingers of 4 µm at L = 1.2 µm (W·L = 134 µm²). The fingers are placed as ABBA over BAAB, seven fingers a unit, with one dummy finger at each end of each row, shorted to `vss`. The gates leave each row on the side away from the other row, the drains and the tail join on metal2 over each row and on metal3 in the middle, and a closed p+ ring tied to `vss` encloses the array. The ports are labelled on metal3, and `vss` on the ring's metal1.

## Sign-off

The sign-off command is `signoff`, a tool that this project needs and does not contain. Run `signoff run signoff/rx_icmfb.toml` from the repository root. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row. The specification's limits are locked copies (`signoff/*.limits.toml`), which `make lock` refreshes.

| Check on `rx_icmfb_pair` | Result in `make signoff` |
|---|---|
| `drc` (KLayout deck and Magic's full rules) | pass |
| `lvs` | pass |
| `pex` | pass |
| planted fault `guard_ring_removed` | caught by `check guard_ring` |
| area | 918.78 µm² |

The drains of the pair are the OTA's folding nodes, where each 10 fF of wiring costs about 0.5° of phase margin, so the two drains are routed alike. `signoff extract signoff/rx_icmfb.toml rx_icmfb_pair` gives this wiring capacitance, which adds to the devices' own junction and overlap capacitance.

| Net | Wiring capacitance | Largest part |
|---|---|---|
| `dp` | 26.97 fF | 13.02 fF to `tail` |
| `dn` | 26.98 fF | 13.03 fF to `tail` |
| `inp` | 52.74 fF | 17.70 fF to `vss` |
| `inn` | 52.63 fF | 17.54 fF to `vss` |

Each gate adds about 53 fF of wiring to the OTA's input capacitance, against the 0.15 pF that the architecture assumes for C_in in the feedback factor, so the sizer must count it. Widening the gap between the two gate tracks from 0.4 to 1.2 µm took off only 3.6 fF for 15 % more area, and was not kept.

The specification rows of the OTA stay open until the sizer and the benches exist. The design review's findings and their coverage are in `doc/design_review.rst`.
