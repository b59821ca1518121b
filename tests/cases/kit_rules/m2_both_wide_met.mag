magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 1124 1300
<< metal2 >>
rect 0 0 50 300
rect 74 0 124 300
<< end >>
