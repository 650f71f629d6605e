magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 0 0 20 40
rect 40 0 60 40
rect 80 0 100 40
rect 120 0 140 40
rect 160 0 180 40
<< psubdiff >>
rect -60 -60 240 -40
rect -60 80 240 100
rect -60 -40 -40 80
rect 220 -40 240 80
<< metal1 >>
rect -60 -60 240 -40
rect -60 80 240 100
rect -60 -40 -40 80
rect 220 -40 240 80
<< end >>
