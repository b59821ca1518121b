# ============================================================================
# hilrow_column.tcl    Column layout: 16 bitcells and periphery
# ============================================================================
# Run by make layout from the project's root. Writes build/layout.
#
# Devices come from the kit's generator, one instance a schematic device, and
# are wired by hand. Gates run along the bitline (poly vertical) throughout.
# The read stack lies at the cell's left end: XRA's outer diffusion is RBL,
# XRA and XRD share RS through a Metal1 strip, and XRD's far side goes down
# to the VSS rail. The replica's stacks must be drawn in this orientation.

file mkdir build/layout
cd build/layout

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
# Coordinates are in um from the point held in origin, so that a row can be
# drawn in its own frame.

set origin {0 0}

proc rect {layer x1 y1 x2 y2} {
    lassign $::origin x0 y0
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" \
        [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
    paint $layer
}

# square cut centred on x y, 0.20 for vias and 0.16 for contacts
proc cut {layer x y} {
    set half [expr {[string match via* $layer] ? 0.10 : 0.08}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via from metal n up, with a 0.30 by 0.21 pad on each metal, long along h or v
proc via {n x y {lower h} {upper ""}} {
    if {$upper eq ""} {set upper $lower}
    foreach layer [list metal$n metal[expr {$n + 1}]] direction [list $lower $upper] {
        set half [expr {$direction eq "h" ? {0.15 0.105} : {0.105 0.15}}]
        lassign $half half_x half_y
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    cut via$n $x $y
}

# gate contact: 0.30 poly, 0.26 by 0.16 Metal1 and the cut, centred on x y
proc gate_contact {x y} {
    rect poly   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    cut polycont $x $y
}

# kit device with its gate centred on x y
# The generator's gate contacts and terminal labels are left out unless args
# asks for them (topc 1, botc 1, doports 1). A contact makes the cell
# asymmetric, so the gate is found inside the cell before the instance moves.
proc fet {name type w l x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0 {*}$args

    pushstack [instance list celldef $name]
    select top cell
    lassign [box values] cell_x cell_y
    select area $type
    lassign [select bbox] gate_x1 gate_y1 gate_x2 gate_y2
    select clear
    popstack

    lassign $::origin x0 y0
    select cell $name
    move to {*}[format "%.3fum %.3fum" \
        [expr {$x + $x0 + $cell_x - ($gate_x1 + $gate_x2) / 2.0}] \
        [expr {$y + $y0 + $cell_y - ($gate_y1 + $gate_y2) / 2.0}]]
    select clear
}

# label on a point {x y} or an area {x1 y1 x2 y2}, painted
# The box of a port's label is kept for port numbering.
proc label_at {name layer area {port 1}} {
    if {[llength $area] == 2} {lappend area {*}$area}
    rect $layer {*}$area
    label $name c $layer
    if {$port} {set ::port_box($name) [box values]}
}

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------
# One row of devices, contacts on the line yc. Wordlines run in Metal3,
# bitlines in Metal4, and Q and QB cross in Metal2. VSS is the bottom edge
# and VDDA the top; the array mirrors every other cell to share them.

set yc 0.86
set hc 2.17
set wc 10.12
set t2 [expr {$yc + 0.45}]
set t1 [expr {$t2 + 0.42}]
set wwl [expr {$yc - 0.42}]

load hilrow_bitcell

# devices, left to right, with the generator's terminal labels
fet XRA   nmos 0.40 0.13 0.765 $yc topc 1 doports 1
fet XRD   nmos 0.40 0.13 1.785 $yc topc 1 doports 1
fet XPGQ  nmos 0.40 0.13 2.805 $yc botc 1 doports 1
fet XPDQ  nmos 0.20 0.13 3.855 $yc topc 1 doports 1
fet XPUQ  pmos 0.15 0.30 5.430 $yc topc 1 doports 1
fet XPUQB pmos 0.15 0.30 6.720 $yc topc 1 doports 1
fet XPDQB nmos 0.20 0.13 8.295 $yc topc 1 doports 1
fet XPGQB nmos 0.40 0.13 9.345 $yc botc 1 doports 1

# diffusion strips: RS, Q, VDDA, QB
set lo [expr {$yc-0.08}]
set hi [expr {$yc+0.08}]
rect metal1 1.02 $lo 1.53 $hi
rect metal1 3.06 $lo 3.57 $hi
rect metal1 5.80 $lo 6.35 $hi
rect metal1 8.58 $lo 9.09 $hi

# VSS straps down, VDDA strap up
foreach x {2.04 4.14 8.01} {
    rect metal1 [expr {$x-0.08}] 0 [expr {$x+0.08}] $yc
}
rect metal1 5.995 $yc 6.155 $hc

# gate risers
rect metal1 0.685 [expr {$yc+0.42}]  0.845 $t1
rect metal1 1.705 [expr {$yc+0.42}]  1.865 $t1
rect metal1 6.64  [expr {$yc+0.305}] 6.80  $t1
rect metal1 5.35  [expr {$yc+0.305}] 5.51  $t2

# PDQ and PDQB gate pads
# Their gates join the pull-ups in poly, so the generator's contact is only
# grown to the least Metal1 area.
rect metal1 3.725 [expr {$yc+0.29}] 3.985 [expr {$yc+0.64}]
rect metal1 8.165 [expr {$yc+0.29}] 8.425 [expr {$yc+0.64}]

# gate bridges, QB (PDQ to PUQ) and Q (PUQB to PDQB)
rect poly 3.855 [expr {$yc+0.30}] 5.43  [expr {$yc+0.45}]
rect poly 6.72  [expr {$yc+0.30}] 8.295 [expr {$yc+0.45}]

# Q
# It reaches PUQ under PDQ on a low Metal2 hop, because PDQ's VSS contact
# lies between.
via 1 3.30 $yc h v
via 1 5.06 [expr {$yc-0.40}] h v
rect metal1 4.955 [expr {$yc-0.40}] 5.165 $yc
rect metal2 3.195 [expr {$yc-0.50}] 3.405 $t1
rect metal2 3.195 [expr {$yc-0.50}] 5.165 [expr {$yc-0.30}]
via 1 1.785 $t1 h
via 1 6.72  $t1 h
rect metal2 1.785 [expr {$t1-0.1}] 6.72 [expr {$t1+0.1}]

# QB
via 1 7.09 [expr {$yc-0.40}] h v
rect metal1 6.985 [expr {$yc-0.40}] 7.195 $yc
via 1 8.58 $yc h v
rect metal2 6.985 [expr {$yc-0.50}] 8.685 [expr {$yc-0.30}]
rect metal2 8.475 [expr {$yc-0.50}] 8.685 $yc
rect metal2 6.985 [expr {$yc-0.50}] 7.195 $t2
via 1 5.43 $t2 h
rect metal2 5.43 [expr {$t2-0.1}] 7.195 [expr {$t2+0.1}]

# RWL and WWL
via 1 0.765 $t1 h
via 2 0.765 $t1 h
rect metal2 0.615 [expr {$t1-0.105}] 1.305 [expr {$t1+0.105}]
rect metal3 0 [expr {$t1-0.1}] $wc [expr {$t1+0.1}]
foreach x {2.805 9.345} {
    via 1 $x $wwl h
    via 2 $x $wwl h
    rect metal1 [expr {$x-0.215}] [expr {$wwl-0.105}] [expr {$x+0.215}] [expr {$wwl+0.105}]
}
rect metal2 2.29 [expr {$wwl-0.105}] 2.98 [expr {$wwl+0.105}]
rect metal2 8.90 [expr {$wwl-0.105}] 9.59 [expr {$wwl+0.105}]
rect metal3 0 [expr {$wwl-0.1}] $wc [expr {$wwl+0.1}]

# bitline stacks to Metal4; RBL and WBLB step sideways in Metal3
set lo [expr {$yc-0.105}]
set hi [expr {$yc+0.105}]
via 1 0.51 $yc h v
via 2 0.51 $yc v h
via 3 0.85 $yc h
via 1 2.55 $yc h
via 2 2.55 $yc h
via 3 2.55 $yc h
via 1 9.60 $yc h
via 2 9.60 $yc h
via 3 9.10 $yc h
rect metal1 0.36 [expr {$yc-0.2}] 0.66 $yc
rect metal1 2.40 $yc 2.70 [expr {$yc+0.195}]
rect metal1 9.45 $yc 9.75 [expr {$yc+0.195}]
rect metal2 0.405 [expr {$yc-0.15}] 0.615 [expr {$yc+0.54}]
rect metal2 1.96 $lo 2.70 $hi
rect metal2 8.94 $lo 9.705 $hi
foreach {x1 x2} {0.30 0.99 2.20 2.90 8.95 9.70} {
    rect metal3 $x1 $lo $x2 $hi
}

save hilrow_bitcell

# ----------------------------------------------------------------------------
# Periphery
# ----------------------------------------------------------------------------
# Each row origin is the lower edge of the row's upper strip. Gate nets run
# on Metal1 lanes 0.22, 0.63, 1.04 and 1.45 below it, one Metal3 pitch
# apart, so that a control line can lie over the lane it feeds. Drains
# cross the channels on Metal2.

set x_wbl   1.365
set x_wblb  3.405
set x_rbl   3.915

set row_a  -2.21
set row_b  -5.79
set row_c  -8.46

load hilrow_column

# ----------------------------------------------------------------------------
# Row A: write driver, precharge and read sense
# ----------------------------------------------------------------------------

set origin [list 0 $row_a]

# devices
fet  pe_XWD_XNI    nmos  0.15  0.13  0.570   0.15
fet  pe_XWD_XNW1   nmos  1.00  0.13  1.620   0.50
fet  pe_XWD_XNW2   nmos  1.00  0.13  2.130   0.50
fet  pe_XWD_XNWB2  nmos  1.00  0.13  2.640   0.50
fet  pe_XWD_XNWB1  nmos  1.00  0.13  3.150   0.50
fet  pe_XPC_XPRK   nmos  0.15  0.13  4.200   0.15
fet  pe_XRS_XN     nmos  0.15  0.40  4.905   0.15
fet  pe_XWD_XPI    pmos  0.30  0.13  0.740  -1.82
fet  pe_XWD_XPW    pmos  0.50  0.13  1.760  -1.92
fet  pe_XWD_XPWB   pmos  0.50  0.13  3.150  -1.92
fet  pe_XPC_XPCH   pmos  0.60  0.13  4.170  -1.97
fet  pe_XRS_XP     pmos  1.00  0.13  5.190  -2.17

# sources to the rails
rect  metal1  0.725   0.07  0.985   1.11
rect  metal1  2.255   0.07  2.515   1.11
rect  metal1  4.355   0.07  4.615   1.11
rect  metal1  0.865  -2.78  1.125  -1.74
rect  metal1  1.885  -2.78  2.145  -1.74
rect  metal1  2.765  -2.78  3.025  -1.74
rect  metal1  4.295  -2.78  4.555  -1.74
rect  metal1  4.805  -2.78  5.065  -1.74

# drain landings
rect  metal1  0.120   0.07  0.450   0.35
rect  metal1  3.750   0.07  4.080   0.35
rect  metal1  5.160   0.07  5.490   0.35
rect  metal1  0.320  -2.02  0.650  -1.74
cut  via1  0.285   0.21
cut  via1  1.365   0.73
cut  via1  3.405   0.73
cut  via1  3.915   0.21
cut  via1  5.325   0.21
cut  via1  0.485  -1.88
cut  via1  1.505  -1.92
cut  via1  3.405  -1.92
cut  via1  3.915  -1.97
cut  via1  5.445  -2.00

# drains across the channel
rect  metal2  0.185   -1.40  0.385  0.355
rect  metal2  0.185   -1.40  0.585  -1.20
rect  metal2  0.385  -2.025  0.585  -1.20
rect  metal2  1.265  -2.065  1.605  0.355
rect  metal2  3.305  -2.065  3.505  0.355
rect  metal2  3.815  -2.115  4.015  0.355
rect  metal2  5.225  -2.525  5.545  0.355

# DIN_B and PARK on lane 1
# The pad's poly covers the whole end of XPRK's gate, because Magic
# reports a width error where a pad overlaps part of a generated gate.
rect  metal1  0.140   -0.30  2.260   -0.14
rect  metal1  0.140  -0.325  0.430  -0.115
rect  metal1  4.220  -0.455  4.520  -0.115
rect  poly    4.135   -0.37  4.520   -0.07
rect  metal2  4.270  -0.365  4.470    0.50
gate_contact  2.130  -0.22
gate_contact  4.370  -0.22
cut  via1  0.285  -0.22
cut  via1  4.370  -0.22
cut  via2  4.370  -0.22

# WDE on lane 2
rect  metal1  1.490   -0.71  3.280   -0.55
rect  metal1  2.215  -0.735  2.505  -0.525
rect  metal2  2.260  -0.775  2.460    0.09
rect  poly    1.555   -0.48  1.685   -0.18
rect  poly    3.085   -0.48  3.215   -0.18
gate_contact  1.620  -0.63
gate_contact  3.150  -0.63
cut  via1  2.360  -0.63
cut  via2  2.360  -0.63

# DIN and PCH_B on lane 3
rect  metal1  0.510   -1.12  2.770   -0.96
rect  metal1  1.775  -1.145  2.065  -0.935
rect  poly    0.505   -1.49  0.805  -0.105
rect  poly    2.575   -0.89  2.705   -0.18
rect  metal1  4.040   -1.12  4.595   -0.96
rect  metal1  4.305  -1.145  4.595  -0.935
rect  metal2  4.330  -1.515  4.570  -0.895
rect  poly    4.105   -1.49  4.235   -1.19
gate_contact  0.655  -1.04
gate_contact  2.640  -1.04
gate_contact  4.170  -1.04
cut  via1  1.920  -1.04
cut  via1  4.450  -1.04
cut  via2  4.450  -1.04

# WPCH_B and RBL on lane 4
rect  metal1  1.630   -1.53  3.280   -1.37
rect  metal1  2.215  -1.555  2.505  -1.345
rect  metal2  2.260   -2.27  2.460  -1.305
rect  metal1  3.770   -1.53  5.200   -1.37
rect  metal1  3.770  -1.555  4.060  -1.345
rect  poly    4.705   -1.45  5.105  -0.105
rect  poly    4.900   -1.60  5.255   -1.30
gate_contact  1.760  -1.45
gate_contact  3.150  -1.45
gate_contact  5.050  -1.45
cut  via1  2.360  -1.45
cut  via2  2.360  -1.45
cut  via1  3.915  -1.45

# ----------------------------------------------------------------------------
# Row B: sense latch master
# ----------------------------------------------------------------------------
# The strips stand 0.20 from their rails, where the other rows have
# 0.11, to fit the drain landings of 0.30 devices between lane and rail.

set origin [list 0 $row_b]

# devices
# XPMB is centred 0.15 below the row to keep its 0.60 diffusion clear of
# the VDD rail. Its drain reaches down onto MB's end of lane 1.
fet  pe_XSL_XPI   pmos  0.30  0.13  1.175   0.15
fet  pe_XSL_XPM   pmos  0.30  0.13  1.685   0.15
fet  pe_XSL_XPKG  pmos  0.15  0.13  3.275   0.15
fet  pe_XSL_XPKI  pmos  0.15  0.30  3.930   0.15
fet  pe_XSL_XPMB  pmos  0.60  0.13  5.065   0.00
fet  pe_XSL_XNI   nmos  0.15  0.13  1.175  -1.41
fet  pe_XSL_XNM   nmos  0.30  0.13  2.225  -1.41
fet  pe_XSL_XNKG  nmos  0.15  0.13  3.275  -1.41
fet  pe_XSL_XNKI  nmos  0.15  0.30  3.930  -1.41
fet  pe_XSL_XNMB  nmos  0.15  0.13  4.585  -1.41

# sources to the rails
rect  metal1  0.790   0.07  1.050   0.50
rect  metal1  4.170   0.07  4.430   0.50
rect  metal1  5.190   0.07  5.450   0.50
rect  metal1  0.760  -1.76  1.020  -1.33
rect  metal1  4.170  -1.76  4.430  -1.33

# drains joined along a strip
rect  metal1  1.810   0.07  3.120   0.23
rect  metal1  1.330  -1.49  2.100  -1.33
rect  metal1  2.350  -1.49  3.120  -1.33

# drain landings and drains across the channel
rect  metal1  1.265    0.04  1.595   0.32
rect  metal1  2.825    0.04  3.155   0.32
rect  metal1  3.395    0.04  3.725   0.32
rect  metal1  4.645    0.04  4.975   0.32
rect  metal1  1.295   -1.58  1.625  -1.30
rect  metal1  2.825   -1.58  3.155  -1.30
rect  metal1  3.395   -1.58  3.725  -1.30
rect  metal1  4.705   -1.58  5.035  -1.30
rect  metal2  1.330  -1.585  1.560  0.325
rect  metal2  2.890  -1.585  3.090  0.325
rect  metal2  3.460  -1.585  3.660  0.325
rect  metal2  4.710  -2.055  4.970  0.325
cut  via1  1.430   0.18
cut  via1  2.990   0.18
cut  via1  3.560   0.18
cut  via1  4.810   0.18
cut  via1  1.460  -1.44
cut  via1  2.990  -1.44
cut  via1  3.560  -1.44
cut  via1  4.870  -1.44

# SAE_B and MB on lane 1
# The keeper's lane joins MB's drain landing on Metal1, since a via on
# the lane would sit 0.20 from the landing's own.
rect  metal1  0.340   -0.30  3.405   -0.14
rect  metal1  0.340  -0.325  0.630  -0.115
rect  poly    2.160   -1.08  2.290   -0.37
rect  metal1  3.800   -0.30  4.975   -0.14
rect  metal1  4.645   -0.30  4.975    0.04
rect  poly    3.780  -1.155  4.080   -0.37
gate_contact  2.225  -0.22
gate_contact  3.275  -0.22
gate_contact  3.930  -0.22
cut  via1  0.485  -0.22

# M on lane 2
rect  metal1  2.845   -0.71  5.195   -0.55
rect  metal1  2.845  -0.735  3.135  -0.525
rect  poly    4.520  -1.155  4.650   -0.78
gate_contact  5.065  -0.63
gate_contact  4.585  -0.63
cut  via1  2.990  -0.63

# SENSE and SAE on lane 3
rect  metal1  0.775   -1.12  1.305   -0.96
rect  metal1  0.775  -1.145  1.065  -0.935
rect  poly    1.110  -1.155  1.240   -0.18
rect  metal1  1.555   -1.12  3.405   -0.96
rect  metal1  2.120  -1.145  2.410  -0.935
rect  poly    1.620   -0.89  1.750   -0.18
gate_contact  1.175  -1.04
gate_contact  1.685  -1.04
gate_contact  3.275  -1.04
cut  via1  0.920  -1.04
cut  via1  2.265  -1.04

# well and substrate ties
# Ties sit in gaps beside the strips, not under the rails, so that the
# rails can close up on the strips.
rect  nsubdiff  0.240  -0.02  0.540   0.40
rect  metal1    0.260   0.07  0.520   0.50
rect  psubdiff  5.250  -1.59  5.800  -1.23
rect  metal1    5.280  -1.76  5.770  -1.33
cut  nsubdiffcont  0.390   0.15
cut  psubdiffcont  5.525  -1.41

# ----------------------------------------------------------------------------
# Row C: sense latch slave
# ----------------------------------------------------------------------------

set origin [list 0 $row_c]

# devices
fet  pe_XSL_XNE   nmos  0.30  0.13  0.740   0.15
fet  pe_XSL_XNMD  nmos  0.30  0.13  1.250   0.15
fet  pe_XSL_XNS   nmos  0.30  0.13  1.760   0.15
fet  pe_XSL_XNFG  nmos  0.15  0.13  3.320   0.15
fet  pe_XSL_XNFI  nmos  0.15  0.30  3.975   0.15
fet  pe_XSL_XNO   nmos  0.50  0.13  5.110   0.25
fet  pe_XSL_XPE   pmos  0.60  0.13  0.740  -1.56
fet  pe_XSL_XPMD  pmos  0.60  0.13  1.250  -1.56
fet  pe_XSL_XPS   pmos  0.30  0.13  2.270  -1.41
fet  pe_XSL_XPFG  pmos  0.15  0.13  3.320  -1.41
fet  pe_XSL_XPFI  pmos  0.15  0.30  3.975  -1.41
fet  pe_XSL_XPO   pmos  1.00  0.13  5.110  -1.76

# sources to the rails
rect  metal1  0.865   0.07  1.125   0.61
rect  metal1  4.215   0.07  4.475   0.61
rect  metal1  4.725   0.07  4.985   0.61
rect  metal1  0.865  -2.37  1.125  -1.33
rect  metal1  4.215  -2.37  4.475  -1.33
rect  metal1  4.725  -2.37  4.985  -1.33

# drains joined along a strip
rect  metal1  1.885   0.07  3.165   0.23
rect  metal1  1.375  -1.49  2.145  -1.33
rect  metal1  2.395  -1.49  3.165  -1.33

# drain landings and drains across the channel
rect  metal1  0.320    0.07  0.650   0.35
rect  metal1  1.340    0.07  1.670   0.35
rect  metal1  2.870    0.07  3.200   0.35
rect  metal1  3.440    0.07  3.770   0.35
rect  metal1  2.870   -1.61  3.200  -1.33
rect  metal1  3.440   -1.61  3.770  -1.33
rect  metal2  1.405  -1.705  1.605  0.355
rect  metal2  2.935  -1.615  3.135  0.355
rect  metal2  3.505  -1.615  3.705  0.355
cut  via1  0.485   0.21
cut  via1  1.505   0.21
cut  via1  3.035   0.21
cut  via1  3.605   0.21
cut  via1  5.365   0.25
cut  via1  0.485  -1.56
cut  via1  1.505  -1.56
cut  via1  3.035  -1.47
cut  via1  3.605  -1.47
cut  via1  5.365  -1.76

# SAE_B and DOUT on lane 1
rect  metal1  0.340   -0.30  3.450   -0.14
rect  metal1  0.340  -0.325  0.630  -0.115
rect  poly    2.205   -1.08  2.335   -0.37
rect  metal1  3.825   -0.30  5.510   -0.14
rect  metal1  5.220  -0.325  5.510  -0.115
rect  poly    3.825  -1.155  4.125   -0.37
gate_contact  2.270  -0.22
gate_contact  3.320  -0.22
gate_contact  3.975  -0.22
cut  via1  0.485  -0.22
cut  via1  5.365  -0.22

# MB and S on lane 2
rect  metal1  0.850   -0.71  1.400   -0.55
rect  metal1  0.850  -0.735  1.140  -0.525
rect  poly    1.185   -1.08  1.315   -0.18
rect  metal1  2.890   -0.71  5.240   -0.55
rect  metal1  2.890  -0.735  3.180  -0.525
rect  poly    5.045   -1.08  5.175   -0.18
gate_contact  1.250  -0.63
gate_contact  5.110  -0.63
cut  via1  0.995  -0.63
cut  via1  3.035  -0.63

# SAE on lane 3
rect  metal1  0.610   -1.12  3.450   -0.96
rect  metal1  2.120  -1.145  2.410  -0.935
rect  poly    0.675   -1.08  0.805   -0.18
rect  poly    1.695   -0.89  1.825   -0.18
gate_contact  0.740  -1.04
gate_contact  1.760  -1.04
gate_contact  3.320  -1.04
cut  via1  2.265  -1.04
cut  via2  2.265  -1.04

# well tie
rect  nsubdiff  1.935  -2.19  2.635  -1.89
rect  metal1    1.965  -2.37  2.605  -1.94
cut  nsubdiffcont  2.095  -2.04
cut  nsubdiffcont  2.475  -2.04

# ----------------------------------------------------------------------------
# Rails, wells and the routes between rows
# ----------------------------------------------------------------------------

set origin {0 0}

# rails and wells
rect  metal1  0.00   -1.10  6.00   -0.80
rect  metal1  0.00   -5.29  6.00   -4.99
rect  metal1  0.00   -7.85  6.00   -7.55
rect  metal1  0.00  -11.13  6.00  -10.83
rect  nwell   0.00   -6.10  6.00   -3.57
rect  nwell   0.00  -11.13  6.00   -9.41

# bitlines from row A up to the array
foreach x [list $x_wbl $x_wblb $x_rbl] {
    rect metal2 [expr {$x - 0.10}] -1.855 [expr {$x + 0.10}] 0
}

# control lines
rect  metal3  0.00  -2.53  6.00  -2.33
rect  metal3  0.00  -2.94  6.00  -2.74
rect  metal3  0.00  -3.35  6.00  -3.15
rect  metal3  0.00  -3.76  6.00  -3.56
rect  metal3  0.00  -9.60  6.00  -9.40

# DIN from the lower edge to row A
rect  metal2  4.300  -11.13  4.500  -4.035
rect  metal3  1.775   -4.28  4.545   -4.08
rect  metal2  1.820  -4.325  2.020  -3.105
cut  via2  4.400  -4.18
cut  via2  1.920  -4.18

# SENSE from row A to row B
rect  metal3  0.775   -4.69  5.590   -4.49
rect  metal2  0.820  -6.975  1.020  -4.445
cut  via2  5.445  -4.59
cut  via2  0.920  -4.59

# SAE_B and SAE from row C to row B
rect  metal2  0.385  -10.165  0.585  -5.865
rect  metal2  2.165   -9.645  2.365  -6.685

# MB from row B to row C
rect  metal3  0.850   -7.80  4.985   -7.60
rect  metal2  0.895  -9.235  1.095  -7.555
cut  via2  4.840  -7.70
cut  via2  0.995  -7.70

# DOUT to the lower edge
rect  metal2  5.265  -11.13  5.465  -8.065

# VSS rails joined, VDD rails joined
rect  metal2  2.780   -5.245  2.980  -0.805
rect  metal3  2.735    -5.20  5.425   -5.00
rect  metal2  5.180   -7.845  5.380  -4.955
rect  metal2  5.675  -11.125  5.875  -4.995
cut  via1  2.880   -0.95
cut  via2  2.880   -5.10
cut  via2  5.280   -5.10
cut  via1  5.280   -7.70
cut  via1  5.775   -5.14
cut  via1  5.775  -10.98

# rails and controls carried across the column's width
foreach {layer y} {metal1 -0.95 metal1 -5.14 metal1 -7.70 metal1 -10.98
                   metal3 -2.43 metal3 -2.84 metal3 -3.25 metal3 -3.66 metal3 -9.50} {
    set half [expr {$layer eq "metal1" ? 0.15 : 0.10}]
    rect $layer 5.9 [expr {$y-$half}] $wc [expr {$y+$half}]
}

# ----------------------------------------------------------------------------
# Periphery labels
# ----------------------------------------------------------------------------

foreach {name x} [list WBL $x_wbl WBLB $x_wblb RBL $x_rbl] {
    label_at $name metal2 [list $x -0.10]
}
label_at  DIN     metal2  {4.400  -11.03}
label_at  DOUT    metal2  {5.365  -11.03}
label_at  PARK    metal3  {0.200   -2.43}
label_at  WDE     metal3  {0.200   -2.84}
label_at  PCH_B   metal3  {0.200   -3.25}
label_at  WPCH_B  metal3  {0.200   -3.66}
label_at  SAE     metal3  {0.200   -9.50}
label_at  VSS     metal1  {0.200   -0.95}  0
label_at  VDD     metal1  {0.200   -5.14}
label_at  VSS     metal1  {0.200   -7.70}  0
label_at  VDD     metal1  {0.200  -10.98}  0
label_at  SENSE   metal2  {0.920   -5.60}  0
label_at  SAE_B   metal2  {0.485   -7.70}  0
label_at  MB      metal3  {2.000   -7.70}  0

# ----------------------------------------------------------------------------
# Bitline junction
# ----------------------------------------------------------------------------
# Each bitline leaves the periphery in Metal2, crosses in Metal3 at its own
# level, and rises to the array's Metal4 line.

set array_base 1.6
foreach {name x_stub x_line level} {RBL 3.915 0.85 0.30  WBL 1.365 2.55 0.72  WBLB 3.405 9.10 1.14} {
    rect metal2 [expr {$x_stub-0.1}] 0 [expr {$x_stub+0.1}] $level
    via 2 $x_stub $level h
    rect metal3 [expr {min($x_stub,$x_line)}] [expr {$level-0.105}] [expr {max($x_stub,$x_line)}] [expr {$level+0.105}]
    via 3 $x_line $level h
    rect metal4 [expr {$x_line-0.1}] $level [expr {$x_line+0.1}] $array_base
}

# VSS strap down to the periphery's upper rail
rect metal4 0 -0.95 0.2 $array_base
via 1 0.15 -0.95 h
via 2 0.15 -0.95 h
via 3 0.15 -0.95 h
rect metal2 0 -1.055 0.69 -0.845
rect metal3 0 -1.055 0.69 -0.845

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

# The array starts above the periphery's top edge by the height of the
# bitline junction.
set y0 $array_base

for {set k 0} {$k < 16} {incr k} {
    set y [expr {$y0 + $k * $hc}]
    box 0um ${y}um 0um ${y}um
    getcell hilrow_bitcell
    identify XC$k
    if {$k % 2} {
        upsidedown
        set wy [expr {$y + $hc - $wwl}]
        set ry [expr {$y + $hc - $t1}]
    } else {
        set wy [expr {$y + $wwl}]
        set ry [expr {$y + $t1}]
    }
    label_at WWL$k metal3 [list 0 [expr {$wy-0.1}] 0.3 [expr {$wy+0.1}]]
    label_at RWL$k metal3 [list 0 [expr {$ry-0.1}] 0.3 [expr {$ry+0.1}]]
}
set ytop [expr {$y0 + 16 * $hc}]

# rails, substrate ties under VSS and well ties under VDDA
# Each rail is tied to its Metal4 strap at the column's edge, VSS on the
# left and VDDA on the right.
for {set j 0} {$j <= 16} {incr j} {
    set y [expr {$y0 + $j * $hc}]
    rect metal1 0 [expr {$y-0.15}] $wc [expr {$y+0.15}]
    if {$j % 2 == 0} {
        foreach {x1 x2} {0.25 4.25 7.90 9.87} {
            rect psubdiff $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
            rect psubdiffcont [expr {$x1+0.07}] [expr {$y-0.08}] [expr {$x2-0.07}] [expr {$y+0.08}]
        }
        set x1 0
        set x2 0.3
        set x3 0.69
    } else {
        rect nsubdiff 4.95 [expr {$y-0.15}] 7.20 [expr {$y+0.15}]
        rect nsubdiffcont 5.02 [expr {$y-0.08}] 7.13 [expr {$y+0.08}]
        set x1 [expr {$wc-0.3}]
        set x2 $wc
        set x3 [expr {$wc-0.69}]
    }
    set x [expr {($x1+$x2)/2}]
    rect metal2 $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect metal3 [expr {min($x1,$x3)}] [expr {$y-0.105}] [expr {max($x2,$x3)}] [expr {$y+0.105}]
    rect metal4 $x1 [expr {$y-0.105}] $x2 [expr {$y+0.105}]
    foreach n {1 2 3} {
        cut via$n $x $y
    }
}
rect nwell 4.60 [expr {$y0-0.4}] 7.55 [expr {$ytop+0.4}]

# bitlines and supply straps
rect metal4 0.75 $y0 0.95 $ytop
rect metal4 2.45 $y0 2.65 $ytop
rect metal4 9.00 $y0 9.20 $ytop
label_at VDDA metal4 [list [expr {$wc-0.2}] $y0 $wc $ytop]
label_at VSS metal4 [list 0 $y0 0.2 $ytop]

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

set ports {DIN DOUT}
foreach prefix {WWL RWL} {
    for {set k 0} {$k < 16} {incr k} { lappend ports $prefix$k }
}
lappend ports PCH_B PARK WPCH_B WDE SAE VDD VDDA VSS

set index 1
foreach name $ports {
    box values {*}$port_box($name)
    port make $index
    incr index
}

save hilrow_column
writeall force
gds write hilrow_column.gds
quit -noprompt
