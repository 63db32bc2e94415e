# Delta-VBE temperature sensor of the probe chip

prefix probe
block probe_tsense
kit sky130A
topology delta_vbe
ports {vdd vss ve1 ve8 vbe}

# Sign-off corners, each swept over temperature by the benches
corner tt -process tt -vdd 3.3 -temp 27
corner ss -process ss -vdd 2.97 -temp 27
corner ff -process ff -vdd 3.63 -temp 27

# Binding rows and stretch rows
limit startup -min 1 -unit uA
limit trim_error -max 0.5 -unit C -stretch
limit trim_error_mismatch -max 0.5 -unit C -stretch
limit supply_current -max 10 -unit uA -stretch

# Temperatures of the sweep, and the one-point trim
sweep -from 0 -to 70 -step 5 -trim 35

# Sizing targets
target design -corner tt -finger_width 4
target core -current 1.5e-6 -temp 27 -ratio 8 -vbe_share 0.5
target resistor -width 0.35
target mirror -l 2.0
target ota -l 2.0 -gm_id 12 -tail_share 0.5 -load_l 1.2 -mismatch_mv 3
target driver -l 1.2
target startup -l 2.0 -kick_share 0.4
target loop -ugb_over_pole 0.33 -headroom 0.1
