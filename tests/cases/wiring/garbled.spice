* Hand-written extracted block with a capacitor line that has no value
.subckt hand_block vdd vss ibias inp inn out
C0 fold_n vss 12e-15
C1 fold_n inn
.ends
