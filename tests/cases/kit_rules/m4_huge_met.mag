magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 2130 2200
<< metal4 >>
rect 0 0 1050 1200
rect 1110 0 1130 1200
<< end >>
