magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 2046 2200
<< metal1 >>
rect 0 0 1000 1200
rect 1030 0 1046 1200
<< end >>
