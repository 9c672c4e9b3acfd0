# Draws the calibration comparator in Magic for the kit's sky130A technology, and writes
# build/layout/comparator.gds. Hand-written for this one cell.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
#
# Floor plan, bottom to top, about the pair's axis at x = 0: the clocked tail, the input pair as a cross-quad
# of two rows, the latch NMOS, and the n-well with the latch and reset PMOS, the equaliser and the VIN tap.
# The right half carries DP and XP, the left half DN and XN; every shape of the latch is drawn with its mirror
# image, so the sides differ only where their nets cross. The inverters and the two NORs stand beside the
# latch, one of each on either side. At tt and ff the decision falls within the CLK edge, where 0.02 fF more
# on one side already reads as a few tenths of a millivolt of offset.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

begin_cell comparator

# ---------------------------------------------------------------- mirrored drawing

# P paints a rectangle; inside a mirrored block it paints its image about x = 0 as well
set mirror 0
proc P {layer x1 y1 x2 y2} {
    global mirror
    R $layer $x1 $y1 $x2 $y2
    if {$mirror} { R $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2 }
}
proc mirrored {body} {
    global mirror
    set mirror 1
    uplevel 1 $body
    set mirror 0
}
# wires of half width h from (x1, y1) to (x2, y2), horizontal or vertical
proc W {layer h x1 y1 x2 y2} {
    P $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}
# the shared vias, painted by P so that they mirror too
proc v1 {x y} { via1 $x $y P }
proc v2 {x y} { via2 $x $y P }

# ---------------------------------------------------------------- devices

set C 0.17     ;# contact (licon, mcon)
set GC 0.06    ;# contact to gate
set DE 0.06    ;# diffusion past the end contacts

# A MOSFET of nf fingers of w/l, diffusion from (x0, y0). Stripe 0 is at the left; stripes named in bare
# get contacts and local interconnect but no metal1. Gates end 0.13 past the diffusion; their contacts are
# drawn apart. Stripe i is centred at x0 + 0.145 + i (0.29 + l).
proc fet {model x0 y0 w l nf {bare {}}} {
    global C GC DE
    switch $model {
        nfet_01v8     { set diff ndiff; set dc ndiffc; set gate nmos }
        nfet_01v8_lvt { set diff ndiff; set dc ndiffc; set gate nmoslvt }
        pfet_01v8     { set diff pdiff; set dc pdiffc; set gate pmos }
    }
    set pitch [expr {$C + 2 * $GC + $l}]
    set x1 [expr {$x0 + 2 * $DE + ($nf + 1) * $C + $nf * (2 * $GC + $l)}]
    P $diff $x0 $y0 $x1 [+ $y0 $w]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + $DE + $i * $pitch}]
        P $dc $sx [+ $y0 0.06] [+ $sx $C] [- [+ $y0 $w] 0.06]
        P li $sx [- $y0 0.02] [+ $sx $C] [+ [+ $y0 $w] 0.02]
        if {[lsearch $bare $i] < 0} {
            P mcon $sx [+ $y0 0.06] [+ $sx $C] [- [+ $y0 $w] 0.06]
            P m1 [- $sx 0.045] $y0 [+ $sx 0.215] [+ $y0 $w]
        }
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $DE + $C + $GC + $i * $pitch}]
        P $gate $gx $y0 [+ $gx $l] [+ $y0 $w]
        P poly $gx [- $y0 0.13] [+ $gx $l] $y0
        P poly $gx [+ $y0 $w] [+ $gx $l] [+ [+ $y0 $w] 0.13]
    }
}
# poly contact at (x, y): a 0.33 poly pad, local interconnect 0.08 past the contact up and down, a metal1 pad
proc gate_contact {x y} {
    P poly [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    P pc [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    P li [- $x 0.085] [- $y 0.165] [+ $x 0.085] [+ $y 0.165]
    P mcon [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    P m1 [- $x 0.145] [- $y 0.145] [+ $x 0.145] [+ $y 0.145]
}
# tap strip with metal1 over its contacts
proc tap_m1 {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y2
    P mcon [+ $x1 0.12] [+ $y1 0.12] [- $x2 0.12] [- $y2 0.12]
    P m1 [+ $x1 0.06] [+ $y1 0.06] [- $x2 0.06] [- $y2 0.06]
}

# ---------------------------------------------------------------- rows

set yA 1.1               ;# tail
set yB 3.5               ;# lower row of the pair
set yC [+ $yB 3.2]       ;# upper row of the pair
set yD [+ $yC 2.9]       ;# latch NMOS
set yE [+ $yD 1.75]      ;# latch PMOS, in the n-well
set ytap [+ $yE 1.9]     ;# VIN tap
set EDGE 5.11            ;# outer edge of the side taps
set XCLK 4.9             ;# CLK down both sides

# ---------------------------------------------------------------- VSS taps

tap_m1 n [expr {-$EDGE}] 0 $EDGE 0.41
foreach side {1 -1} {
    tap n [expr {min($side * 4.7, $side * $EDGE)}] 0 [expr {max($side * 4.7, $side * $EDGE)}] [+ $yD 1.0]
    tap n [expr {min($side * 1.75, $side * $EDGE)}] [- $yD 0.8] [expr {max($side * 1.75, $side * $EDGE)}] [- $yD 0.39]
}

# ---------------------------------------------------------------- tail
# two fingers of 1/0.15, TAIL in the middle; CLK leaves the joined gates below on metal2

fet nfet_01v8 -0.585 $yA 1.0 0.15 2
R poly -0.295 [- $yA 0.5] 0.295 [- $yA 0.11]
R pc -0.085 [- $yA 0.42] 0.085 [- $yA 0.25]
R li -0.165 [- $yA 0.42] 0.165 [- $yA 0.25]
R mcon -0.085 [- $yA 0.42] 0.085 [- $yA 0.25]
v1 0 [- $yA 0.335]
mirrored {
    # sources down to the tap in local interconnect
    P li 0.355 0.29 0.525 $yA
}
# TAIL rises on metal2 on the axis to the pair's lower row
v1 0 [+ $yA 0.5]
W m2 0.13 0 [+ $yA 0.5] 0 [+ $yB 1.0]

# ---------------------------------------------------------------- input pair
# lower row: DP | INP | TAIL | INN | DN; upper row: DN | INN | TAIL | INP | DP. A dummy poly stripe on each
# side, tied to VSS, gives the outer gate edges the neighbour that the inner ones have.

fet nfet_01v8_lvt -0.835 $yB 2.0 0.4 2
fet nfet_01v8_lvt -0.835 $yC 2.0 0.4 2 {1}
v1 0 [+ $yB 1.0]
# TAIL between the rows in local interconnect
R li -0.085 [+ $yB 2.0] 0.085 $yC
mirrored {
    P poly 0.91 [- $yB 0.5] 1.31 [+ $yC 2.13]
    P pc 1.025 [- $yB 0.42] 1.195 [- $yB 0.25]
    P li 1.025 0.29 1.195 [- $yB 0.17]
}

# INP and INN cross below the pair: the lower INP gate reaches 0.5 further down, under INN's metal1, so INP
# goes to the right side and INN to the left, each up its side on metal1 to its upper gate
set yl_inn [- $yB 0.335]
set yl_inp [- $yB 0.835]
R poly -0.545 $yl_inp -0.145 $yB
gate_contact -0.345 $yl_inp
R poly 0.145 $yl_inn 0.545 $yB
gate_contact 0.345 $yl_inn
set yu [+ $yC 2.335]
R poly 0.145 [+ $yC 2.0] 0.545 $yu
gate_contact 0.345 $yu
R poly -0.545 [+ $yC 2.0] -0.145 $yu
gate_contact -0.345 $yu
W m1 0.13 -0.345 $yl_inp 1.5 $yl_inp
W m1 0.13 1.5 $yl_inp 1.5 $yu
W m1 0.13 1.5 $yu 0.345 $yu
W m1 0.13 0.345 $yl_inn -1.5 $yl_inn
W m1 0.13 -1.5 $yl_inn -1.5 $yu
W m1 0.13 -1.5 $yu -0.345 $yu

# DP and DN cross between the rows. DP (lower left to upper right) is a metal1 Z; DN (lower right to upper
# left) leaves on metal1 and crosses on metal2. Each crosses TAIL (local interconnect on the axis) once on
# metal1, DP at the upper track and DN at the lower, where DN's metal1 runs on past its via for that.
set t1 [+ $yB 2.3]
set t2 [+ $yB 2.9]
W m1 0.13 -0.69 [+ $yB 1.0] -0.69 $t1
W m1 0.13 -0.69 $t1 -0.35 $t1
W m1 0.13 -0.35 $t1 -0.35 $t2
W m1 0.13 -0.35 $t2 0.69 $t2
W m1 0.13 0.69 $t2 0.69 [+ $yC 1.0]
W m1 0.13 0.69 [+ $yB 1.0] 0.69 $t1
W m1 0.13 0.69 $t1 0.06 $t1
v1 0.45 $t1
W m2 0.13 0.45 $t1 0.45 $t2
W m2 0.13 0.45 $t2 -0.69 $t2
W m2 0.13 -0.69 $t2 -0.69 [+ $yC 0.3]
v1 -0.69 [+ $yC 0.3]
# DN's longer bridge adds to its substrate capacitance, and a decision taken during the CLK edge (tt and ff)
# reads the difference as offset; a metal1 stub on DP outside the row restores the balance
W m1 0.13 -0.69 $t1 -0.95 $t1

# DP and DN rise from the upper row's drains on metal2, 0.9 out from the axis, past the latch NMOS to the
# equaliser's row, and turn in there, so that they run straight through the gap where XP and XN cross
mirrored {
    v1 0.69 [+ $yC 1.7]
    W m2 0.13 0.69 [+ $yC 1.7] 0.9 [+ $yC 1.7]
    W m2 0.13 0.9 [+ $yC 1.7] 0.9 [+ $yE 0.71]
    W m2 0.13 0.9 [+ $yE 0.71] 0.34 [+ $yE 0.71]
    v1 0.34 [+ $yE 0.71]
}

# ---------------------------------------------------------------- latch and output inverters
# right half, mirrored to the left with XP and XN, DP and DN, SET and RESET, QN and Q exchanged:
#   row D (n): XM4 DP | XN | XP;  XM12 VSS | XP | SET;  NOR for QN VSS | SET | QN | Q | VSS
#   row E (p): XM6 VIN | XN | XP, XM8 XP | CLK | VIN and XM11 VIN | XP | SET on one diffusion;
#              NOR for QN VIN | SET | QNP | Q | QN
#   XM10 on the axis above row E: DN | CLK | DP

set c3 2.835             ;# NOR
set yk1 [+ $yD 0.8]      ;# XN and Q cross the gap between the rows
set yk2 [+ $yD 1.24]     ;# XP and SET
set yclk [+ $yE 1.5]
set yF [+ $yE 0.5]       ;# XM10, above the latch PMOS

mirrored {
    fet nfet_01v8 0.755 $yD 0.5 0.15 1
    fet nfet_01v8 1.835 $yD 0.42 0.15 1
    fet nfet_01v8 $c3 $yD 0.42 0.15 2
    fet pfet_01v8 $c3 $yE 0.84 0.15 2 {1}

    # XM6, XM8 and XM11 on one diffusion; XM6 and XM8 share the XP drain, each keeping 0.25 of its own
    # width past its gate, and the diffusion steps from XM6's 0.5 to 0.42 between them
    P pdiff 0.755 $yE 1.445 [+ $yE 0.5]
    P pdiff 1.34 $yE 2.565 [+ $yE 0.42]
    foreach {x h} {0.9 0.5 1.34 0.42 1.98 0.42 2.42 0.42} {
        P pdiffc [- $x 0.085] [+ $yE 0.06] [+ $x 0.085] [+ $yE [- $h 0.06]]
        P li [- $x 0.085] [- $yE 0.02] [+ $x 0.085] [+ $yE [+ $h 0.02]]
        P mcon [- $x 0.085] [+ $yE 0.06] [+ $x 0.085] [+ $yE [- $h 0.06]]
        P m1 [- $x 0.13] $yE [+ $x 0.13] [+ $yE $h]
    }
    P pmos 1.045 $yE 1.195 [+ $yE 0.5]
    P poly 1.045 [+ $yE 0.5] 1.195 [+ $yE 0.63]
    P pmos 1.685 $yE 1.835 [+ $yE 0.42]
    P poly 1.685 [- $yE 0.13] 1.835 $yE
    P pmos 2.125 $yE 2.275 [+ $yE 0.42]
    P poly 2.125 [+ $yE 0.42] 2.275 [+ $yE 0.55]

    # DP into XM4's source
    v1 0.9 [+ $yD 0.25]
    # VSS sources down to the tap below the row, VIN sources up to the n tap
    foreach x [list 1.98 [+ $c3 0.145] [+ $c3 1.025]] { P li [- $x 0.085] [- $yD 0.51] [+ $x 0.085] $yD }
    foreach {x top} [list 0.9 0.5 1.98 0.42 [+ $c3 0.145] 0.84] {
        P li [- $x 0.085] [+ $yE $top] [+ $x 0.085] [+ $ytap 0.12]
    }

    # gates run through the gap between the rows
    foreach x [list 1.045 2.125 [+ $c3 0.29] [+ $c3 0.73]] { P poly $x [+ $yD 0.42] [+ $x 0.15] $yE }
    # XP drains joined across the gap, SET drains likewise
    W m1 0.13 1.34 [+ $yD 0.25] 1.34 [+ $yE 0.21]
    W m1 0.13 2.42 [+ $yD 0.21] 2.42 [+ $yE 0.21]

    # SET to its NOR
    gate_contact [+ $c3 0.35] $yk2
    W m1 0.13 2.42 $yk2 [+ $c3 0.35] $yk2
    # QN out of its NOR: n drain up, across over the Q gate, into the p drain
    set xn [+ $c3 0.585]
    set xq [+ $c3 1.025]
    W m1 0.13 $xn [+ $yD 0.21] $xn $yk1
    W m1 0.13 $xn $yk1 $xq $yk1
    W m1 0.13 $xq $yk1 $xq [+ $yE 0.42]
    # Q gate contact on a poly stub to the outside
    P poly [+ $c3 0.73] [- $yk1 0.165] 4.465 [+ $yk1 0.165]
    gate_contact 4.3 $yk1
    v1 4.3 $yk1
}

# XM10, the equaliser, on the axis, its contacts 0.19 off the gate so that both take a via1. It stands
# 0.5 above the latch PMOS: nearer, its gate coupled CLK into whichever of XP and XN crosses the gap higher.
R pdiff -0.485 $yF 0.485 [+ $yF 0.42]
mirrored {
    P pdiffc 0.255 [+ $yF 0.06] 0.425 [+ $yF 0.36]
    P li 0.255 [- $yF 0.02] 0.425 [+ $yF 0.44]
    P mcon 0.255 [+ $yF 0.06] 0.425 [+ $yF 0.36]
    P m1 0.21 $yF 0.47 [+ $yF 0.42]
}
R pmos -0.075 $yF 0.075 [+ $yF 0.42]
R poly -0.075 [- $yF 0.13] 0.075 $yF

# XP and XN cross in the gap: XN's latch gate (right) reaches XN's drains (left) on metal1 at yk1, XP's
# latch gate (left) reaches XP's drains (right) at yk2. Each inverter takes its input from its side's
# drains at yk1, so that beyond the drains both sides are alike.
R poly 0.435 [- $yk1 0.165] 1.195 [+ $yk1 0.165]
gate_contact 0.6 $yk1
W m1 0.13 0.6 $yk1 -1.34 $yk1
R poly -1.195 [- $yk2 0.165] -0.435 [+ $yk2 0.165]
gate_contact -0.6 $yk2
W m1 0.13 -0.6 $yk2 1.34 $yk2
mirrored {
    # a stub on each drain line at the other track's height, so that both lines turn alike there
    W m1 0.13 1.34 $yk1 1.98 $yk1
    W m1 0.13 -1.34 $yk2 -1.02 $yk2
    W m1 0.13 1.34 $yk1 1.02 $yk1
    P poly 1.815 [- $yk1 0.165] 2.275 [+ $yk1 0.165]
    gate_contact 1.98 $yk1
}

# CLK above row E: XM10 on the axis, the reset devices on stubs toward their XP and XN drains; CLK goes down
# both sides on metal3 to the tail
R poly -0.075 [+ $yF 0.42] 0.075 $yclk
gate_contact 0 $yclk
mirrored {
    P poly 1.685 [+ $yE 0.42] 1.835 $yclk
    P poly 1.355 [- $yclk 0.165] 1.835 [+ $yclk 0.165]
    gate_contact 1.52 $yclk
    v1 2.1 $yclk
    v2 2.1 $yclk
    W m3 0.17 2.1 $yclk $XCLK $yclk
    W m3 0.17 $XCLK $yclk $XCLK [- $yA 0.335]
    v2 $XCLK [- $yA 0.335]
}
W m1 0.13 -2.1 $yclk 2.1 $yclk
W m2 0.13 [expr {-$XCLK}] [- $yA 0.335] $XCLK [- $yA 0.335]

# ---------------------------------------------------------------- n-well and VIN tap

R nwell -4.4 [- $yE 0.18] 4.4 [+ $ytap 0.59]
tap_m1 p -4.2 $ytap 4.2 [+ $ytap 0.41]

# ---------------------------------------------------------------- Q and QN across the top
# Q from the left NOR's output to the right NOR's gate on metal2 above the VIN tap; QN from the right
# NOR's output to the left NOR's gate above that, over Q on a metal3 bridge

set yq1 [+ $ytap 1.1]
set yq2 [+ $ytap 1.7]
set xq [+ $c3 1.025]
v1 [- 0 $xq] [+ $yE 0.42]
W m2 0.13 [- 0 $xq] [+ $yE 0.42] [- 0 $xq] $yq1
W m2 0.13 [- 0 $xq] $yq1 4.3 $yq1
W m2 0.07 4.3 $yq1 4.3 $yk1
v1 $xq [+ $yE 0.42]
W m2 0.13 $xq [+ $yE 0.42] $xq [- $yq1 0.6]
v2 $xq [- $yq1 0.6]
W m3 0.17 $xq [- $yq1 0.6] $xq $yq2
v2 $xq $yq2
W m2 0.13 $xq $yq2 -4.3 $yq2
W m2 0.07 -4.3 $yq2 -4.3 $yk1

# ---------------------------------------------------------------- ports, labelled on metal in this cell

proc pin {net layer x y} {
    box values [g [- $x 0.1]]um [g [- $y 0.1]]um [g [+ $x 0.1]]um [g [+ $y 0.1]]um
    label $net c $layer
}
pin VIN m1 0 [+ $ytap 0.205]
pin VSS m1 0 0.205
pin INP m1 1.5 [+ $yB 1.0]
pin INN m1 -1.5 [+ $yB 1.0]
pin CLK m3 $XCLK [+ $yB 1.0]
pin Q m2 0 $yq1
select top cell
port makeall

end_cell comparator
