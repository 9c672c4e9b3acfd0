# Draws the pass stage (pass device, Miller capacitor, its direct share and the nulling resistor) in Magic
# for the kit's sky130A technology, and writes build/layout/pass.gds. Hand-written for this one cell.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pass.tcl
#
# Floor plan. The 60 fingers of 20/0.15 stand in one row on one diffusion, sources and drains alternating
# on vertical metal1 stripes. Each stripe has a metal2 stripe over it, strapped along its whole length:
# source stripes run down to the VIN bus below the row and drain stripes up to the VOUT bus above it, so
# every finger's current leaves straight across the row. The gates are joined by a poly bar above and one
# below the diffusion, each contacted along its whole length to a metal1 bar; the two bars meet in metal1
# at both ends of the row, and GATE leaves on metal2 from the left end. An n-tap ring tied to VIN sits in
# the n-well around the row, and a p-tap ring (VSS) around the n-well. The Miller capacitor stands above
# the VOUT bus, its metal3 bottom plate (VOUT) continuing the bus's metal3. Its direct share (XCF) fills
# the corner left of the row, its bottom plate reaching up into the Miller capacitor's. The nulling
# resistor stands on the substrate left of the Miller capacitor, its lower end (ZN) rising to that
# capacitor's metal4 top plate near the plate's lower left corner and its upper end (GATE) reaching the
# row by a metal2 riser at the left edge; the riser rises to metal4 beside the direct share and crosses to
# its top plate. No GATE metal lies under VOUT metal but where the drain stripes cross the upper gate bar,
# where the metal4 crosses the share's bottom plate edge and where GATE's metal2 runs under that plate.
#
# Bus widths. The kit's technology LEF allows 2.8 mA per um of metal1 or metal2 and 6.8 of metal3 (average,
# 90 C), and 0.29 mA per via1 cut. At 10 mA a finger carries 167 uA and a stripe at most two fingers, 0.33 mA
# against 0.73 mA for its 0.26 um of metal1 and as much again in metal2, and about 60 via1 cuts join the two.
# Each bus is 10 um of metal2 with metal3 stacked on it, good for about 95 mA, nine times the full load even
# where the whole current leaves from one end.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

begin_cell pass

# ---------------------------------------------------------------- sizes

set FINGERS 60
set FW 20.0         ;# finger width, as the schematic's W/nf
set FL 0.15
set C 0.17          ;# contact (licon, mcon)
set GC 0.06         ;# contact to gate
set DE 0.06         ;# diffusion past the end contacts
set TAPW 0.41       ;# tap strip: contact plus 0.12 each side
set BUS 10.0        ;# VIN and VOUT bus width in metal2
# Miller capacitor, 60 x 53.33 um of capm (cap_mim_m3_1, about 6.4 pF), and its direct share, 20 x 20 um
set CAP_W 60.0
set CAP_L 53.33
set SHARE_W 20.0
set SHARE_L 20.0

set PITCH [expr {$C + 2 * $GC + $FL}]
set xd0 0.0
set y0 0.0
set xd1 [expr {$xd0 + 2 * $DE + ($FINGERS + 1) * $C + $FINGERS * (2 * $GC + $FL)}]
set yd1 [+ $y0 $FW]

# ---------------------------------------------------------------- fingers

R pdiff $xd0 $y0 $xd1 $yd1
set gx0 [expr {$xd0 + $DE + $C + $GC}]
set gx1 [expr {$gx0 + ($FINGERS - 1) * $PITCH + $FL}]
for {set i 0} {$i < $FINGERS} {incr i} {
    set gx [expr {$gx0 + $i * $PITCH}]
    R pmos $gx $y0 [+ $gx $FL] $yd1
    R poly $gx [- $y0 0.5] [+ $gx $FL] $y0
    R poly $gx $yd1 [+ $gx $FL] [+ $yd1 0.5]
}

# source (even) and drain (odd) stripes: contacts, local interconnect, metal1, and metal2 strapped along them
set ybus_vin [- $y0 1.0]
set ybus_vout [+ $yd1 1.3]
for {set i 0} {$i <= $FINGERS} {incr i} {
    set sx [expr {$xd0 + $DE + $i * $PITCH + $C / 2.0}]
    R pdiffc [- $sx 0.085] [+ $y0 0.06] [+ $sx 0.085] [- $yd1 0.06]
    R li [- $sx 0.085] [- $y0 0.02] [+ $sx 0.085] [+ $yd1 0.02]
    R mcon [- $sx 0.085] [+ $y0 0.06] [+ $sx 0.085] [- $yd1 0.06]
    R m1 [- $sx 0.13] $y0 [+ $sx 0.13] $yd1
    R via1 [- $sx 0.13] [+ $y0 0.1] [+ $sx 0.13] [- $yd1 0.1]
    if {$i % 2 == 0} {
        R m2 [- $sx 0.13] $ybus_vin [+ $sx 0.13] $yd1
    } else {
        R m2 [- $sx 0.13] $y0 [+ $sx 0.13] $ybus_vout
    }
}

# ---------------------------------------------------------------- gate bars

# poly bars 0.11 from the diffusion, contacted over their whole length, 0.25 from the diffusion
R poly $gx0 [- $y0 0.5] $gx1 [- $y0 0.11]
R poly $gx0 [+ $yd1 0.11] $gx1 [+ $yd1 0.5]
foreach {pc0 pc1} [list [- $y0 0.42] [- $y0 0.25] [+ $yd1 0.25] [+ $yd1 0.42]] {
    R pc [+ $gx0 0.08] $pc0 [- $gx1 0.08] $pc1
    R li $gx0 $pc0 $gx1 $pc1
    R mcon [+ $gx0 0.08] $pc0 [- $gx1 0.08] $pc1
}
# metal1 bars, joined by a link at each end of the row
set xl0 [- $xd0 1.1]; set xl1 [- $xd0 0.3]
set xr0 [+ $xd1 0.3]; set xr1 [+ $xd1 1.1]
R m1 $xl0 [- $y0 0.76] $xr1 [- $y0 0.16]
R m1 $xl0 [+ $yd1 0.16] $xr1 [+ $yd1 0.76]
R m1 $xl0 [- $y0 0.76] $xl1 [+ $yd1 0.76]
R m1 $xr0 [- $y0 0.76] $xr1 [+ $yd1 0.76]

# ---------------------------------------------------------------- rings

# a closed tap ring of inner corners (x1, y1) and (x2, y2), with metal1 over its contacts
proc ring {kind x1 y1 x2 y2} {
    global TAPW
    set a0 [- $x1 $TAPW]; set b0 [- $y1 $TAPW]
    set a1 [+ $x2 $TAPW]; set b1 [+ $y2 $TAPW]
    tap $kind $a0 $b0 $a1 $y1
    tap $kind $a0 $y2 $a1 $b1
    tap $kind $a0 $b0 $x1 $b1
    tap $kind $x2 $b0 $a1 $b1
    foreach {p0 q0 p1 q1} [list $a0 $b0 $a1 $y1 $a0 $y2 $a1 $b1 $a0 $b0 $x1 $b1 $x2 $b0 $a1 $b1] {
        R mcon [+ $p0 0.12] [+ $q0 0.12] [- $p1 0.12] [- $q1 0.12]
        R m1 [+ $p0 0.06] [+ $q0 0.06] [- $p1 0.06] [- $q1 0.06]
    }
}

# n-tap ring 0.3 outside the gate metal, in an n-well 0.18 past it
set nx0 [- $xl0 0.3]; set ny0 [- $y0 1.06]
set nx1 [+ $xr1 0.3]; set ny1 [+ $yd1 1.06]
ring p $nx0 $ny0 $nx1 $ny1
set wx0 [- $nx0 [+ $TAPW 0.18]]; set wy0 [- $ny0 [+ $TAPW 0.18]]
set wx1 [+ $nx1 [+ $TAPW 0.18]]; set wy1 [+ $ny1 [+ $TAPW 0.18]]
R nwell $wx0 $wy0 $wx1 $wy1
# the ring's lower side ties to the VIN bus above it
R m1 [- $nx0 0.35] [- $ny0 0.44] [+ $nx1 0.35] $ny0
R via1 [- $nx0 0.3] [- $ny0 0.36] [+ $nx1 0.3] [- $ny0 0.08]

# p-tap ring 0.34 outside the n-well
set px0 [- $wx0 0.34]; set py0 [- $wy0 0.34]
set px1 [+ $wx1 0.34]; set py1 [+ $wy1 0.34]
ring n $px0 $py0 $px1 $py1

# ---------------------------------------------------------------- VIN and VOUT buses

set bx0 [- $nx0 $TAPW]; set bx1 [+ $nx1 $TAPW]
set vin_bottom [- $ybus_vin $BUS]
set vout_top [+ $ybus_vout $BUS]
foreach {b0 b1} [list $vin_bottom $ybus_vin $ybus_vout $vout_top] {
    R m2 $bx0 $b0 $bx1 $b1
    R m3 $bx0 $b0 $bx1 $b1
    R via2 [+ $bx0 0.2] [+ $b0 0.2] [- $bx1 0.2] [- $b1 0.2]
}

# ---------------------------------------------------------------- Miller capacitor

# capm 1.0 above the bus's last via2; its right edge over the p-tap ring's outer edge
set cap_x1 [- [+ $px1 $TAPW] 0.3]
set cap_x0 [- $cap_x1 $CAP_W]
set cap_y0 [+ $vout_top 1.0]
mim [expr {($cap_x0 + $cap_x1) / 2.0}] [+ $cap_y0 [/ $CAP_L 2]] $CAP_W $CAP_L
# bottom plate down onto the bus
R m3 [- $cap_x0 0.3] [- $vout_top 0.5] [+ $cap_x1 0.3] [+ $cap_y0 0.5]

# direct share in the corner left of the row and below the Miller capacitor, its bottom plate reaching up
# into that one's
set share_x0 $cap_x0
set share_y1 [- $vout_top 0.8]
set share_cy [- $share_y1 [/ $SHARE_L 2]]
mim [+ $share_x0 [/ $SHARE_W 2]] $share_cy $SHARE_W $SHARE_L

# ---------------------------------------------------------------- nulling resistor

# The kit's res_high_po_1p41 cell of L = 45: ends on metal1 pads 22.445 to 24.55 um from its centre, its
# guard ring (local interconnect on p tap) 1.355 um either side and 25.23 um above and below.
# The cell lands with its lower left corner at the box, 1.27 um left of and 25.145 um below its centre.
set res_x [- $cap_x0 4.5]
set res_y [+ $cap_y0 25.0]
set res_x0 [- $res_x 1.27]; set res_y0 [- $res_y 25.145]
box values [g $res_x0]um [g $res_y0]um [g $res_x0]um [g $res_y0]um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rz l 45
select cell rz
lassign [box values] rx1 ry1 rx2 ry2
select clear
set rx [expr {($rx1 + $rx2) * 0.0025}]
set ry [expr {($ry1 + $ry2) * 0.0025}]
set zn_y [- $ry 23.5]
set gate_y [+ $ry 23.5]

# ZN: lower end up to metal4 and across to the top plate
via1 $rx $zn_y
via2 $rx $zn_y
via3 $rx $zn_y
R m4 [- $rx 0.3] [- $zn_y 0.6] [+ $cap_x0 2.0] [+ $zn_y 0.6]

# GATE: upper end left to a metal2 riser, down to the row's left link
set riser_x [- $rx 3.0]
via1 $rx $gate_y
R m2 [- $riser_x 0.5] [- $gate_y 0.5] [+ $rx 0.16] [+ $gate_y 0.5]
set gate_exit [+ $y0 [/ $FW 2]]
R m2 [- $riser_x 0.5] [- $gate_exit 1.0] [+ $riser_x 0.5] [+ $gate_y 0.5]
R m2 [- $riser_x 0.5] [- $gate_exit 1.0] $xl1 [+ $gate_exit 1.0]
R via1 $xl0 [- $gate_exit 0.9] $xl1 [+ $gate_exit 0.9]

# GATE: the riser up to metal4 beside the direct share, then across to its top plate
via2 $riser_x $share_cy
via3 $riser_x $share_cy
R m4 [- $riser_x 0.3] [- $share_cy 0.6] [+ $share_x0 2.0] [+ $share_cy 0.6]

# the resistor's guard ring joins the p-tap ring in local interconnect
R li [- $rx 0.25] [+ $py1 0.05] [+ $rx 0.25] [- $ry 25.14]
R li [- $rx 0.25] [+ $py1 0.05] [- $px0 0.2] [+ $py1 0.36]

# ---------------------------------------------------------------- ports

proc pin {net layer x y} {
    box values [g [- $x 0.1]]um [g [- $y 0.1]]um [g [+ $x 0.1]]um [g [+ $y 0.1]]um
    label $net c $layer
}
set xmid [expr {($xd0 + $xd1) / 2.0}]
# the bus labels sit in the margin outside the via2 arrays, on metal2 alone
pin VIN m2 $xmid [+ $vin_bottom 0.1]
pin VOUT m2 $xmid [- $vout_top 0.1]
pin GATE m2 $riser_x $gate_exit
pin VSS m1 $xmid [- $py0 [/ $TAPW 2]]
select top cell
port makeall

# write the cell and its GDS; design rules and the match to the schematic are signoff's to judge
end_cell pass
