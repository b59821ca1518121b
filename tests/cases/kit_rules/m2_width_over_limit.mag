magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798239370
<< checkpaint >>
rect -2000 -2000 2161 2600
<< metal2 >>
rect 0 0 79 600
rect 121 0 161 600
<< end >>
