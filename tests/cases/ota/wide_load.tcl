# ICMFB OTA of a made-up chip with a heavy load and a UGB row that binds, and no search line

prefix wl
block wl_icmfb
kit sky130A
ports {vdd vss ibias inp inn out}

# Conditions of every corner
condition vcm 1.5
condition cload 2.5e-12
condition ccm 2e-12
condition cnode 2e-12
condition csns 1e-12
condition vstep 0.12
condition iref 10e-6

# Sign-off corners
corner tt -process tt -vdd 3.3 -temp 27
corner ss_hot -process ss -vdd 2.97 -temp 70
corner ss_cold -process ss -vdd 2.97 -temp 0
corner ff_hot -process ff -vdd 3.63 -temp 70
corner ff_cold -process ff -vdd 3.63 -temp 0
corner sf_cold -process sf -vdd 2.97 -temp 0
corner fs_hot -process fs -vdd 2.97 -temp 70

# Binding rows and stretch rows
limit dc_gain -min 55 -unit dB
limit ugb -min 45 -unit MHz
limit phase_margin -min 60 -unit deg
limit cm_settle -max 32 -unit ns
limit supply_current -max 300 -unit uA
limit offset -min -9 -max 9 -unit mV
limit input_noise -max 12 -unit nV/rtHz -stretch
limit area -max 3000 -unit um2 -stretch

# Read phase of a 50 MHz clock
timing -clock 50e6 -clocks_per_conversion 2 -settle 32e-9 -accuracy 0.005

# Sizing targets, with first estimates of the wiring
target design -corner ss_hot -margin 0.02 -finger_width 4
target pair -l 0.5 -gm_id 14 -min_area 80 -gate_wiring 60e-15 -drain_wiring 100e-15
target tail -l 1.2
target fold -l 2.0 -gm_id_min 3.5 -gm_id_max 7 -over_tail 1.05
target pcasc -l 0.8 -gm_id 10
target ncasc -l 0.8 -gm_id 10
target mirror -l 1.2 -gm_id 5 -gm_id_min 3.5 -gm_id_max 7 -wiring 45e-15
target output -wiring 40e-15
target bias -l 1.2 -unit_current 5e-6 -max_stack 8
target offset -corner tt -systematic_mv 1 -mismatch_mv 2.0
target headroom -min 0.1
