magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 2201 2100 2600
rect -2000 -2000 2168 2201
<< metal1 >>
rect 0 0 100 600
rect 136 0 168 201
<< end >>
