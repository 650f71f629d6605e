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
rect 200 0 220 40
<< psubdiff >>
rect -60 -60 280 -40
rect -60 80 280 100
rect -60 -40 -40 80
rect 260 -40 280 80
rect -40 55 260 65
<< metal1 >>
rect -60 -60 280 -40
rect -60 80 280 100
rect -60 -40 -40 80
rect 260 -40 280 80
<< end >>
