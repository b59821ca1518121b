magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 2000 2050 2200
rect -1000 -1000 2096 2000
<< metal1 >>
rect 0 0 1050 1200
rect 1080 0 1096 1000
<< end >>
