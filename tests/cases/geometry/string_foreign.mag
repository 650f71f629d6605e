magic
tech sky130A
magscale 1 2
timestamp 0
<< nsubdiff >>
rect -60 -60 240 -40
rect -60 240 240 260
rect -60 -40 -40 240
rect 220 -40 240 240
<< metal1 >>
rect -60 -60 240 -40
rect -60 240 240 260
rect -60 -40 -40 240
rect 220 -40 240 240
<< psubdiff >>
rect -120 -120 300 -100
rect -120 300 300 320
rect -120 -100 -100 300
rect 280 -100 300 300
<< metal1 >>
rect -120 -120 300 -100
rect -120 300 300 320
rect -120 -100 -100 300
rect 280 -100 300 300
<< end >>
