# ICMFB OTA of the receive front end

prefix rx
block rx_icmfb
kit sky130A
ports {vdd vss ibias inp inn out}

# Conditions of every corner
condition vcm 1.65
condition cload 1e-12
condition ccm 1e-12
condition cnode 1e-12
condition csns 0.5e-12
condition vstep 0.15
condition iref 10e-6

# Sign-off corners
corner tt -process tt -vdd 3.3 -temp 27
corner ss_hot -process ss -vdd 2.97 -temp 85
corner ss_cold -process ss -vdd 2.97 -temp 0
corner ff_hot -process ff -vdd 3.63 -temp 85
corner ff_cold -process ff -vdd 3.63 -temp 0
corner sf_cold -process sf -vdd 2.97 -temp 0
corner fs_hot -process fs -vdd 2.97 -temp 85

# Binding rows and stretch rows
limit dc_gain -min 50 -unit dB
limit ugb -min 80 -unit MHz
limit phase_margin -min 60 -unit deg
limit cm_settle -max 20 -unit ns
limit supply_current -max 250 -unit uA
limit offset -min -10 -max 10 -unit mV
limit input_noise -max 10 -unit nV/rtHz -stretch
limit area -max 2000 -unit um2 -stretch

# Read phase of the boxcar clock
timing -clock 80e6 -clocks_per_conversion 2 -settle 20e-9 -accuracy 0.005

# Sizing targets, with no wiring: the sizer estimates it from its floorplan and make feeds back the extracted wiring
# The design margin is the floor that every binding row must keep over its own guard
target design -corner ss_hot -margin 0.02 -finger_width 4
target pair -l 0.5 -gm_id 14 -min_area 50
target tail -l 1.2
target fold -l 2.0 -gm_id_min 3.5 -gm_id_max 7 -over_tail 1.05
target pcasc -l 0.8 -gm_id 10
target ncasc -l 0.5 -gm_id 10
target mirror -l 1.2 -gm_id 5 -gm_id_min 3.5 -gm_id_max 7
target bias -l 1.2 -unit_current 5e-6 -max_stack 8
target offset -corner tt -systematic_mv 1 -mismatch_mv 2.2
target headroom -min 0.1

# Free axes of the sizer's search, whose candidates override the pair, folding-source and bias targets.
# The bias unit stays at 5 uA: the design that a 2.5 uA unit gives (a 39-finger tail, 42-finger folding sources)
# met every row after extraction, but its behavioural model settled 11 % fast and slewed 11 % slow on the
# falling edge, outside the model check's 10 %.
search -pair_l {0.5 0.8} -pair_gm_id {12 15} -fold_l {1.2 2.0} -unit_current {5e-6}
