magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 0 0 20 40
rect 40 0 60 40
rect 80 0 100 40
rect 120 0 140 40
rect 0 100 20 140
rect 40 100 60 140
rect 80 100 100 140
rect 120 100 140 140
<< psubdiff >>
rect -60 -60 200 -40
rect -60 180 200 200
rect -60 -40 -40 180
rect 180 -40 200 180
<< metal1 >>
rect -60 -60 200 -40
rect -60 180 200 200
rect -60 -40 -40 180
rect 180 -40 200 180
<< end >>
