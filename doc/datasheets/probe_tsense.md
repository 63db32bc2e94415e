<!-- Written by: tclsh ilot.tcl report build/probe_tsense -->
# probe_tsense, the temperature sensor

`probe_tsense` is the temperature sensor of the probe chip. Its core is a ΔVBE loop on the kit's vertical PNP `sky130_fd_pr__pnp_05v5_W0p68L0p68`, with one unit (`q1`) on `ve1` and 8 units in parallel (`q8`) on `ve8`, each with its base and collector on `vss`. The core resistor `rcore` is drawn in `sky130_fd_pr__res_xhigh_po`, 0.35 µm wide and 5.19 µm long (38.07 kΩ), and lies in series with the 8 units. The core current is therefore ΔVBE over R, which the sizer puts at 1.501 µA at tt and 27 °C with a ΔVBE of 57.15 mV.

A PMOS mirror (`mp1` and `mp8`, 2 fingers each of 4 µm at L = 2 µm) feeds both core branches from the diode `mpd`, and `mpb` (1 of the same fingers) feeds the VBE branch (`qb` on `vbe`) at 0.5 of the core current. The core OTA has a PMOS input pair (`mpa` and `mpr`, 7 fingers each) and holds `ve1` at the top of the resistor. It drives the NMOS device `mnd` (14 fingers at L = 1.2 µm), which sinks the current of `mpd` and so sets the mirror gate. A PMOS capacitor from `vdd` to the driver's gate (`mpk`, 213 fF) lifts that gate while the supply ramps, so the loop can't stay at zero current. An NMOS capacitor from the same gate to `vss` (`mnc`, 142 fF) compensates the loop.

You read ΔVBE between `ve1` and `ve8` and VBE at `vbe`. The readout forms µ = α·ΔVBE / (VBE + α·ΔVBE) and gives the temperature as T = A·µ − 273.15 °C, with α = 9.325 and A = 713.9 K. The sizer fits both at tt over 0 to 70 °C, and they are then held for every corner and sample. The one-point trim at 35 °C adds to VBE a term in proportion to ΔVBE that makes the reading exact there, and that term is held over the whole range. ΔVBE rises by 199.7 µV/K in the kit's models, so α and A are fitted rather than taken from the ideal (kT/q)·ln 8.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | supply, 3.3 V at tt |
| `vss` | supply | ground, substrate and the PNP collectors and bases |
| `ve1` | output | emitter of the single PNP unit |
| `ve8` | output | emitter of the 8 parallel PNP units, at the foot of the core resistor |
| `vbe` | output | emitter of the VBE branch, one unit at 0.5 of the core current |

## Specification

Every row is judged on the schematic, because the layout with its trim is a later release. The rows come from the last sign-off run, whose verdict was SIGNOFF OPEN, so probe_tsense is not signed off.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| PTAT core current 20 us after a 0 to vdd supply ramp of 10 us, at 0 and 70 C (`startup`) | ≥ 1 µA | 1.181 µA | ss at 0 °C | 0.1813 µA (18 %) | met on the schematic |
| Largest temperature error from 0 to 70 C after a one-point trim at 35 C (`trim_error`) | ≤ 0.5 °C | 0.06501 °C | ss | 0.435 °C (87 %) | met on the schematic (stretch) |
| The same error over mismatch samples, mean plus three sigma (`trim_error_mismatch`) | ≤ 0.5 °C | 4.451 °C | tt, mean + 3σ of 20 samples | -3.951 °C (-790 %) | missed on the schematic (stretch) |
| Largest current from the supply from 0 to 70 C (`supply_current`) | ≤ 10 µA | 7.034 µA | ff | 2.966 µA (30 %) | met on the schematic (stretch) |

ngspice does not scale the body of `res_xhigh_po` by the tc1 and tc2 of its model card, so the simulated resistor is nearly flat over temperature and the simulated core current barely follows the resistor's temperature coefficient. The supply row above is judged on that flat resistor. The sizer also works out the supply current with the card's coefficients applied by hand, and this table comes from its log (`build/probe_tsense/sizing.log`). With the coefficients the supply current reaches 7.953 µA at ff and 70 °C, against 7.14 µA at the sizer's worst point in ngspice. The readout depends on R through the current of the VBE branch, so the error rows, like the supply row, are judged on ngspice's flat resistor and leave out the card's tc1 and tc2.

| Corner | Temperature (°C) | Supply in ngspice (µA) | R with tc1 and tc2 (kΩ) | Supply with tc1 and tc2 (µA) |
|---|---|---|---|---|
| tt | 0 | 4.76 | 40.47 | 4.472 |
| tt | 27 | 5.255 | 37.88 | 5.281 |
| tt | 70 | 6.046 | 34.06 | 6.782 |
| ss | 0 | 4.133 | 46.67 | 3.87 |
| ss | 27 | 4.56 | 43.52 | 4.585 |
| ss | 70 | 5.242 | 38.84 | 5.924 |
| ff | 0 | 5.612 | 34.31 | 5.291 |
| ff | 27 | 6.199 | 32.24 | 6.229 |
| ff | 70 | 7.14 | 29.2 | 7.953 |

## Error after the trim

The plot gives the error after the trim against temperature at tt, ss and ff, from runs of the `sweep` testbench that this datasheet makes on the schematic (`build/probe_tsense/datasheet/sweep`). The sweep starts at the trim temperature and runs up and then down in steps of 5 °C.

| Corner | Largest error, these runs (°C) | At (°C) | Sign-off (°C) |
|---|---|---|---|
| tt | 0.05433 | 0 | 0.05433 |
| ss | 0.06501 | 0 | 0.06501 |
| ff | 0.05774 | 0 | 0.05774 |

These runs take the corners' resistor and capacitor sheets as sign-off does (res high and cap high at ss, and res low and cap low at ff).

![Error after the trim at tt, ss and ff](probe_tsense_error.png)

## Mismatch

The 20 mismatch samples at tt (seeds 1 to 20) are sign-off's own runs of the `sweep` testbench (`build/signoff/probe_tsense/spec/sweep/tt_sample_N/run.log`). Their largest errors after the trim have a mean of 1.21 °C and a sigma of 1.08 °C, so mean + 3σ is 4.45 °C against the limit of 0.5 °C. 13 of the 20 samples exceed the limit on their own.

![Error after the trim of each mismatch sample](probe_tsense_mismatch.png)

## Predictions

The prediction check runs an operating point of the schematic at tt and 27 °C and holds ΔVBE and the core current to the sizer's predictions from the lookup tables.

| Figure | Predicted | Simulated | Difference | Tolerance |
|---|---|---|---|---|
| ΔVBE (mV) | 57.15 | 57.15 | -0.0 % | 5 % |
| Core current (µA) | 1.501 | 1.503 | +0.1 % | 5 % |

## Where the figures come from

The specification table and the mismatch samples come from `signoff run signoff/probe_tsense.toml` (signoff 1.6c) in `build/signoff/probe_tsense`, whose verdict was SIGNOFF OPEN. The checks `lock` and `faults` passed, `spec` (open) did not, and `drc`, `lvs`, `pex`, `lef`, `rebuilt` and `goals` had nothing to judge. The pending list holds `spec:startup` (probe_tsense has no layout yet; met on the schematic). The report's file was written at 2026-12-20 12:52 UTC.

None of its 4 inputs has changed since.

The error curves come from runs of this datasheet, and the predictions from the prediction check that the same `report` command ran before it, both on the schematic (`build/probe_tsense/xschem/probe_tsense.spice`) at commit 0aade5b with local changes. The sizes and the supply table come from `tclsh ilot.tcl size tsense -spec specs/probe_tsense.tcl -topology delta_vbe -out build/probe_tsense`, whose log is `build/probe_tsense/sizing.log`.
