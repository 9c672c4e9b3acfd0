# Draws divider (the feedback divider) in Magic for the kit's sky130A technology, and writes
# build/layout/divider.gds. Hand-written for this one cell.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl
#
# Floor plan. The kit's PCell draws ten res_high_po_5p73 halves side by side in one p-tap guard ring
# on the substrate, in the order D B B T B B T B B D: the top unit's two halves (T) at places 3 and 6 have
# their centroid at 4.5, as have the six halves of the three lower units (B), and a dummy (D) at each end.
# Every head gets the same stub: a via1 array on its metal1, a metal2 strap out past the ring and a via2
# array onto a metal3 pad, the same length at all twenty heads. The series links run on metal3 between the
# pads, in a channel above the row for the upper heads and one below it for the lower heads. A link that
# spans another net's pads rises on legs to a bar further out. VOUT and FB_TAP leave on metal4 to the
# channel's outer edge; VSS is a metal3 spine at each side, on the ring, which also takes the dummies.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

begin_cell divider

# ---------------------------------------------------------------- the row of halves

# The series chain from VOUT to VSS through the halves by place; the first half is entered at its upper
# head. The top unit is places 3 and 6, joined below the row; the tap sits between it and place 7.
set chain {VOUT 3 6 FB_TAP 7 8 5 4 2 1 VSS}
set dummies {0 9}
set halves 10

set L 33.36           ;# each half's length, as in the schematic
set PITCH 6.21        ;# 5.73 poly and 0.48 apart, as the PCell spaces them
set HEAD [expr {$L / 2 + 1.0}]   ;# centre of each head's metal1 from the row's centre

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 halves l $L nx $halves
select cell halves
lassign [box values] bx1 by1 bx2 by2
select clear
# the PCell lands near the box; the row's centre is where it landed
set cx [g [expr {($bx1 + $bx2) * 0.0025}]]
set cy [g [expr {($by1 + $by2) * 0.0025}]]
set ring_left [expr {$bx1 * 0.005 + 0.265}]
set ring_right [expr {$bx2 * 0.005 - 0.265}]

# a rectangle given by any two opposite corners
proc Rc {layer x1 y1 x2 y2} {
    R $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc place_x {k} {
    global cx PITCH halves
    return [expr {$cx + ($k - ($halves - 1) / 2.0) * $PITCH}]
}

# ---------------------------------------------------------------- head stubs

# s is +1 for the upper heads and -1 for the lower ones; the pad's centre is LAND from the row's centre,
# out past the guard ring
set LAND [expr {$L / 2 + 4.2}]
proc stub {k s} {
    global cy HEAD LAND
    set x [place_x $k]
    set yh [expr {$cy + $s * $HEAD}]
    set yl [expr {$cy + $s * $LAND}]
    R via1 [- $x 2.5] [- $yh 0.7] [+ $x 2.5] [+ $yh 0.7]
    Rc m2 [- $x 2.6] [expr {$yh - $s * 0.8}] [+ $x 2.6] [expr {$yl + $s * 0.5}]
    R via2 [- $x 2.45] [- $yl 0.35] [+ $x 2.45] [+ $yl 0.35]
    R m3 [- $x 2.6] [- $yl 0.5] [+ $x 2.6] [+ $yl 0.5]
}
for {set k 0} {$k < $halves} {incr k} {
    stub $k 1
    stub $k -1
}

# ---------------------------------------------------------------- nets of each channel

# heads(upper|lower,NET) = places whose head in that channel is on NET. A port joins the heads on either side
# of it; between two halves the link is a net of its own.
array set heads {}
set side upper
set net [lindex $chain 0]
set link 0
foreach item [lrange $chain 1 end] {
    if {![string is integer $item]} {
        set net $item
        continue
    }
    lappend heads($side,$net) $item
    set side [expr {$side eq "upper" ? "lower" : "upper"}]
    set net link$link
    incr link
    set next [lindex $chain [expr {[lsearch -exact $chain $item] + 1}]]
    if {![string is integer $next]} { set net $next }
    lappend heads($side,$net) $item
}
# the dummies go to the spine on their own side
foreach k $dummies {
    set spine [expr {$k < $halves / 2 ? "VSS_left" : "VSS_right"}]
    foreach side {upper lower} { lappend heads($side,$spine) $k }
}
foreach side {upper lower} {
    if {[info exists heads($side,VSS)]} {
        foreach k $heads($side,VSS) {
            lappend heads($side,[expr {$k < $halves / 2 ? "VSS_left" : "VSS_right"}]) $k
        }
        unset heads($side,VSS)
    }
}

# A link whose span holds another net's pad rises to a bar one level further out; two spans that cross
# cannot be drawn on one metal3 and stop the script.
proc level {side net} {
    global heads
    set places [lsort -integer $heads($side,$net)]
    set lo [lindex $places 0]; set hi [lindex $places end]
    set inner 0
    foreach key [array names heads $side,*] {
        set other [lsort -integer $heads($key)]
        if {$key eq "$side,$net"} continue
        set inside 0; set outside 0
        foreach k $other { if {$k > $lo && $k < $hi} { incr inside } else { incr outside } }
        if {$inside && $outside} { error "$net and [lindex [split $key ,] 1] cross in the $side channel" }
        if {$inside} { set inner [expr {max($inner, [level $side [lindex [split $key ,] 1]])}] }
    }
    return [expr {$inner + 1}]
}

# ---------------------------------------------------------------- links and ports

set BAR0 1.3          ;# from a pad's outer edge to the first bar
set BARW 2.0          ;# bar width
set BARGAP 0.8        ;# between bars
set levels 1
foreach key [array names heads] {
    lassign [split $key ,] side net
    set levels [expr {max($levels, [level $side $net])}]
}
set EDGE [expr {$LAND + 0.5 + $BAR0 + ($levels - 1) * ($BARW + $BARGAP) + 0.5}]

proc link {side net} {
    global heads cy LAND BAR0 BARW BARGAP
    set s [expr {$side eq "upper" ? 1 : -1}]
    set places [lsort -integer $heads($side,$net)]
    set x1 [- [place_x [lindex $places 0]] 2.6]
    set x2 [+ [place_x [lindex $places end]] 2.6]
    set yl [expr {$cy + $s * $LAND}]
    set depth [level $side $net]
    if {$depth == 1} {
        R m3 $x1 [- $yl 0.5] $x2 [+ $yl 0.5]
        return
    }
    set b1 [expr {$yl + $s * (0.5 + $BAR0 + ($depth - 2) * ($BARW + $BARGAP))}]
    set b2 [expr {$b1 + $s * $BARW}]
    foreach k $places {
        set x [place_x $k]
        Rc m3 [- $x 2.6] $yl [+ $x 2.6] $b2
    }
    Rc m3 $x1 $b1 $x2 $b2
}

# a port leaves on metal4 from the middle of its pads to the channel's edge, labelled there
proc port_out {side net} {
    global heads cy LAND EDGE
    set s [expr {$side eq "upper" ? 1 : -1}]
    set places [lsort -integer $heads($side,$net)]
    set x [expr {([place_x [lindex $places 0]] + [place_x [lindex $places end]]) / 2.0}]
    set yl [expr {$cy + $s * $LAND}]
    set ye [expr {$cy + $s * $EDGE}]
    R via3 [- $x 2.4] [- $yl 0.3] [+ $x 2.4] [+ $yl 0.3]
    R m4 [- $x 2.5] [- $yl 0.4] [+ $x 2.5] [+ $yl 0.4]
    Rc m4 [- $x 1.0] $yl [+ $x 1.0] $ye
    box values [g [- $x 1.0]]um [g [expr {min($ye, $ye - $s * 1.0)}]]um [g [+ $x 1.0]]um [g [expr {max($ye, $ye - $s * 1.0)}]]um
    label $net c m4
}

foreach key [lsort [array names heads]] {
    lassign [split $key ,] side net
    link $side $net
    if {$net eq "VOUT" || $net eq "FB_TAP"} { port_out $side $net }
}

# ---------------------------------------------------------------- VSS spines on the ring

# Each spine runs over the ring's side from the upper pads to the lower ones and meets the outer half's pads.
# A strip of mcon, via1 and via2 along the ring's side ties the ring to it.
proc spine {xr toward} {
    global cy LAND
    set inner [expr {[place_x $toward] - 2.6 * ($toward == 0 ? 1 : -1)}]
    set xa [expr {min($xr - 0.8, $inner)}]
    set xb [expr {max($xr + 0.8, $inner)}]
    R m3 $xa [expr {$cy - $LAND - 0.5}] $xb [expr {$cy + $LAND + 0.5}]
    R mcon [- $xr 0.085] [- $cy 8.0] [+ $xr 0.085] [+ $cy 8.0]
    R m1 [- $xr 0.16] [- $cy 8.1] [+ $xr 0.16] [+ $cy 8.1]
    R via1 [- $xr 0.13] [- $cy 7.9] [+ $xr 0.13] [+ $cy 7.9]
    R m2 [- $xr 0.185] [- $cy 8.0] [+ $xr 0.185] [+ $cy 8.0]
    R via2 [- $xr 0.14] [- $cy 7.8] [+ $xr 0.14] [+ $cy 7.8]
}
spine $ring_left 0
spine $ring_right [expr {$halves - 1}]
# labelled at the upper pads, where the lower units' current enters the spine
box values [g [- $ring_left 0.8]]um [g [+ $cy [- $LAND 0.5]]]um [g [+ $ring_left 0.8]]um [g [+ $cy [+ $LAND 0.5]]]um
label VSS c m3

select top cell
port makeall

# write the cell and its GDS; design rules and the match to the schematic are signoff's to judge
end_cell divider
