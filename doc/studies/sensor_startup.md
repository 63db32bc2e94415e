# Start-up of the temperature sensor over slow supply ramps

The sensor starts through a PMOS capacitor from `vdd` to the driver's gate (`mpk`). While the supply ramps, the capacitor lifts that gate, the driver pulls the mirror gate down, and the core loop takes over. The `startup` bench ramps `vdd` in 10 µs, so this study checks that much slower ramps start the core as well, and how long the core takes to start from leakage alone when the capacitor is left out.

## Running

Build the sensor's schematic, then run the study from the repository root.

```
make xschem-probe_tsense
tclsh doc/studies/sensor_startup.tcl
```

Each case is one ngspice run with one thread, at the `ss` corner of `signoff/probe_tsense.limits.toml` (2.97 V, high resistor and capacitor sheets) and 0 °C, in its own folder under `build/studies/sensor_startup/`. The script prints the core current at the end of the run, the time at which it first reaches half that value, and the supply voltage at that time. It fails when a run prints no value.

## Results

The table was printed by the script on the sensor schematic of the commit that added this study.

| Case | Ramp | Final core current | Half reached at | `vdd` then |
|---|---|---|---|---|
| With start-up | 1 ms | 1.181 µA | 0.530 ms | 1.575 V |
| With start-up | 100 ms | 1.181 µA | 47.75 ms | 1.418 V |
| Without the start-up capacitor | 10 µs | 1.181 µA | 3.384 ms | 2.97 V |

Both slow ramps start the core before the supply reaches 1.6 V. Without the capacitor the core starts from the models' leakage about 3.4 ms after the ramp, so the `startup` row, read 20 µs after the ramp starts, fails on the planted fault `startup_removed` by its timing. The models showed no second stable state in these runs.
