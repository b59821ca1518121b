magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 1100 1050 1300
rect -1000 -1000 1084 1100
<< metal1 >>
rect 0 0 50 300
rect 68 0 84 100
<< end >>
