magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 2126 2200
<< metal1 >>
rect 0 0 1050 1200
rect 1110 0 1126 1200
<< end >>
