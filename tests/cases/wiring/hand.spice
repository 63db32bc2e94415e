* Hand-written extracted block for the wiring sum: fold_n carries 12 + 3 + 0.5 fF, inn 3 + 2 fF
.subckt hand_block vdd vss ibias inp inn out
X0 fold_n inn tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
C0 fold_n vss 12e-15
C1 fold_n inn 3e-15
C2 inn inp 2e-15
C3 vdd fold_n 0.5e-15
C4 out mirror 7e-15
C5 tail vss 100e-15
.ends
