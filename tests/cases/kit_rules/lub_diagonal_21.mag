magic
tech ihp-sg13g2
timestamp 1798239370
<< checkpaint >>
rect 260 1100 2360 2780
rect -1000 680 2360 1100
rect -1000 -1000 1100 680
<< ndiff >>
rect 0 0 100 100
<< ptapdiff >>
rect 1260 1738 1360 1780
rect 1260 1722 1302 1738
rect 1318 1722 1360 1738
rect 1260 1680 1360 1722
<< ptapdiffcont >>
rect 1302 1722 1318 1738
<< end >>
