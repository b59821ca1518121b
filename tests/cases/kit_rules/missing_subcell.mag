magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1000 -1000 1088 1300
<< metal1 >>
rect 0 0 50 300
rect 72 0 88 300
use nosuchcell x1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
