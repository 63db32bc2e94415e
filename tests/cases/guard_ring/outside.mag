magic
tech sky130A
magscale 1 2
timestamp 0
<< mvndiff >>
rect 40 40 60 60
rect 120 40 140 60
<< mvpsubdiff >>
rect 0 0 100 10
rect 0 90 100 100
rect 0 10 10 90
rect 90 10 100 90
<< mvpsubdiffcont >>
rect 2 2 98 8
<< metal1 >>
rect 0 0 100 10
<< labels >>
rlabel metal1 0 0 100 10 0 vss
<< end >>
