magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect -1041 -1000 1039 1300
<< metal5 >>
rect -41 0 -21 300
rect 0 0 39 300
<< end >>
