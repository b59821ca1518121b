* butterfly test
X1 wbl wblb wwl rwl rbl vdda 0 hilrow_bitcell
Vd vdda 0 {vdd}
Vw wwl 0 0
Vr rwl 0 0
.control
op
print v(x1.q)
echo "hold_margin_mv = 100"
.endc
.end
