# Draws huldo_core (error amplifier, trim DAC and both spike reducers) in Magic for the kit's sky130A
# technology, and writes build/layout/huldo_core.gds. Hand-written for this one cell.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/huldo_core.tcl
#
# Floor plan. Devices stand in rows. A row of one kind (n or p) sits in one guard ring (p tap for n rows, n tap
# in one n well for p rows) and above it runs its channel: one horizontal metal2 track for each net of the row.
# Each device has its sources and drains on vertical metal1 stripes, drains strapped by a metal2 bar above the
# ring and sources by a second bar above that; its gates are joined by a poly bar below it. Three metal3 risers
# take gate, drain bar and source bar up to their tracks. A net whose tracks lie in several channels gets a
# metal3 spine at the left edge. Each reducer's MIM capacitors and poly resistor stand in a row of their own
# above its devices, so that no metal3 route passes a capacitor plate. Every port is labelled on its metal in this, the top cell.
#
# Matching. The input pair is one row, ABBA ABBA ABBA ABBA with a dummy at each end; the mirror is the same
# pattern in the p row above it; the trim DAC's 32 units lie in a 4 x 8 array, each bit's units point-symmetric
# about the array's centre, with a dummy at each row end. Finger widths equal the schematic's fingers, so the
# extracted devices fall in the same model bins.

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

# LAYOUT_PARTS and LAYOUT_CELL draw some of the parts alone, under another name, while drawing
set parts [expr {[info exists env(LAYOUT_PARTS)] ? $env(LAYOUT_PARTS) : "ea trim_dac spike_under spike_over"}]
set top [expr {[info exists env(LAYOUT_CELL)] ? $env(LAYOUT_CELL) : "huldo_core"}]
begin_cell $top

# ---------------------------------------------------------------- rules used by the floor plan

set C 0.17        ;# contact (licon, mcon)
set GC 0.06       ;# contact to gate
set DE 0.06       ;# diffusion past the end contacts
set TAPW 0.41     ;# tap strip: contact plus 0.12 each side
set RISER 0.7     ;# pitch of metal3 risers (0.34 wide, 0.36 apart)
set TRACK 0.6     ;# pitch of metal2 tracks (0.32 wide)
set SLOTGAP 0.8   ;# between the drawings of two devices in a row

# ---------------------------------------------------------------- netlist bookkeeping

# channel(ROW) = ordered nets of that row; uses(NET) = rows whose channel holds NET;
# risers(ROW) = {net x ybottom layer}
array set channel {}
array set uses {}
array set risers {}
set rows {}

proc use_net {row net} {
    global channel uses
    if {[lsearch -exact $channel($row) $net] < 0} { lappend channel($row) $net }
    if {![info exists uses($net)] || [lsearch -exact $uses($net) $row] < 0} { lappend uses($net) $row }
}
# starts a row's bookkeeping
proc new_row {name} {
    global channel risers rows
    set channel($name) {}
    set risers($name) {}
    lappend rows $name
}
proc riser {row net x y {layer m3}} {
    global risers
    use_net $row $net
    lappend risers($row) [list $net $x $y $layer]
}

# ---------------------------------------------------------------- one MOSFET
# Draws a MOSFET of nf fingers (each W/nf wide) with its diffusion's lower left at (x, y0). Stripe 0 is a
# source, sources and drains alternate. Returns the x where its drawing ends.
proc mos {row model w l nf d gt s x y0 ybar_d ybar_s} {
    global C GC DE RISER
    switch $model {
        nfet_01v8     { set diff ndiff; set dc ndiffc; set gate nmos }
        nfet_01v8_lvt { set diff ndiff; set dc ndiffc; set gate nmoslvt }
        pfet_01v8     { set diff pdiff; set dc pdiffc; set gate pmos }
        pfet_01v8_lvt { set diff pdiff; set dc pdiffc; set gate pmoslvt }
        pfet_01v8_hvt { set diff pdiff; set dc pdiffc; set gate pmoshvt }
        default { error "no device drawing for $model" }
    }
    set wf [expr {double($w) / $nf}]
    set pitch [expr {$C + 2 * $GC + $l}]
    # gate riser on the left, device after it
    set xg [+ $x 0.17]
    set xd0 [+ $x 0.75]
    set xd1 [expr {$xd0 + 2 * $DE + ($nf + 1) * $C + $nf * (2 * $GC + $l)}]
    R $diff $xd0 $y0 $xd1 [+ $y0 $wf]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$xd0 + $DE + $i * $pitch}]
        lappend stripes [+ $sx [/ $C 2]]
        R $dc $sx [+ $y0 0.06] [+ $sx $C] [- [+ $y0 $wf] 0.06]
        R li $sx [- $y0 0.02] [+ $sx $C] [+ [+ $y0 $wf] 0.02]
        R mcon $sx [+ $y0 0.06] [+ $sx $C] [- [+ $y0 $wf] 0.06]
    }
    # gates and the poly bar that joins them below the diffusion
    set gx0 [expr {$xd0 + $DE + $C + $GC}]
    set gx1 [expr {$gx0 + ($nf - 1) * $pitch + $l}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$gx0 + $i * $pitch}]
        R $gate $gx $y0 [+ $gx $l] [+ $y0 $wf]
        R poly $gx [+ $y0 $wf] [+ $gx $l] [expr {$y0 + $wf + 0.13}]
        R poly $gx [- $y0 0.5] [+ $gx $l] $y0
    }
    set bx0 $gx0; set bx1 $gx1
    if {$bx1 - $bx0 < 0.33} { set mid [expr {($bx0 + $bx1) / 2}]; set bx0 [- $mid 0.165]; set bx1 [+ $mid 0.165] }
    # poly contact 0.25 from the diffusion (p devices: licon.9 with the implant's margin)
    R poly $bx0 [- $y0 0.5] $bx1 [- $y0 0.11]
    R pc [+ $bx0 0.08] [- $y0 0.42] [- $bx1 0.08] [- $y0 0.25]
    R li $bx0 [- $y0 0.42] $bx1 [- $y0 0.25]
    R mcon [+ $bx0 0.08] [- $y0 0.42] [- $bx1 0.08] [- $y0 0.25]
    # gate strip in metal1 reaching left to the gate riser
    R m1 [- $xg 0.16] [- $y0 0.61] [- $bx1 0.02] [- $y0 0.16]
    via1 $xg [- $y0 0.45]
    via2 $xg [- $y0 0.45]
    riser $row $gt $xg [- $y0 0.45]
    # source and drain stripes up to their bars
    set i 0
    foreach sx $stripes {
        set top [expr {$i % 2 ? $ybar_d : $ybar_s}]
        R m1 [- $sx 0.13] $y0 [+ $sx 0.13] [+ $top 0.32]
        via1 $sx [+ $top 0.16]
        incr i
    }
    # drain and source risers: inside the device where it is wide, else to its right
    set span [expr {$xd1 - $xd0}]
    set xdr [expr {$span >= 2 * $RISER + 0.4 ? $xd0 + 0.3 : $xd1 + 0.4}]
    set xsr [+ $xdr $RISER]
    set xend [expr {max($xd1, $xsr + 0.17)}]
    set dstr {}; set sstr {}
    foreach {a b} $stripes { lappend sstr $a; if {$b ne ""} { lappend dstr $b } }
    R m2 [expr {min([lindex $dstr 0], $xdr) - 0.185}] $ybar_d [expr {max([lindex $dstr end], $xdr) + 0.185}] [+ $ybar_d 0.32]
    R m2 [expr {min([lindex $sstr 0], $xsr) - 0.185}] $ybar_s [expr {max([lindex $sstr end], $xsr) + 0.185}] [+ $ybar_s 0.32]
    via2 $xdr [+ $ybar_d 0.16]
    via2 $xsr [+ $ybar_s 0.16]
    riser $row $d $xdr [+ $ybar_d 0.16]
    riser $row $s $xsr [+ $ybar_s 0.16]
    return $xend
}

# ---------------------------------------------------------------- a row of devices
# devices: list of {name model w l nf d g s}. Draws the row with its ring base at y and returns the y where
# the row's channel begins.
proc row {name kind devices y} {
    global TAPW SLOTGAP x_left
    new_row $name
    set wmax 0
    foreach dev $devices {
        lassign $dev n model w l nf
        set wmax [expr {max($wmax, double($w) / $nf)}]
    }
    set y0 [expr {$y + $TAPW + 0.85}]
    set yt [expr {$y0 + $wmax + 0.13 + 0.3}]
    set ybar_d [expr {$yt + $TAPW + 0.3}]
    set ybar_s [expr {$ybar_d + 0.32 + 0.3}]
    set x [+ $x_left 0.9]
    foreach dev $devices {
        lassign $dev n model w l nf d gt s
        set xend [mos $name $model $w $l $nf $d $gt $s $x $y0 $ybar_d $ybar_s]
        set x [+ $xend $SLOTGAP]
    }
    # the ring: taps on four sides; metal1 and a riser on its left side carry its supply
    set x1 $x_left
    set x2 [expr {$xend + 0.5 + $TAPW}]
    set body [expr {$kind eq "n" ? "VSS" : "VIN"}]
    tap $kind $x1 $y $x2 [+ $y $TAPW]
    tap $kind $x1 $yt $x2 [+ $yt $TAPW]
    tap $kind $x1 $y [+ $x1 $TAPW] [+ $yt $TAPW]
    tap $kind [- $x2 $TAPW] $y $x2 [+ $yt $TAPW]
    R mcon [+ $x1 0.12] [+ $y 0.12] [- [+ $x1 $TAPW] 0.12] [- [+ $yt $TAPW] 0.12]
    R m1 [+ $x1 0.06] [+ $y 0.06] [- [+ $x1 $TAPW] 0.06] [expr {$ybar_d + 0.32}]
    via1 [+ $x1 0.205] [+ $ybar_d 0.16]
    via2 [+ $x1 0.205] [+ $ybar_d 0.16]
    riser $name $body [+ $x1 0.205] [+ $ybar_d 0.16]
    if {$kind eq "p"} {
        R nwell [- $x1 0.18] [- $y 0.18] [+ $x2 0.18] [expr {$yt + $TAPW + 0.18}]
    }
    return [expr {$ybar_s + 0.32 + 0.5}]
}

# ---------------------------------------------------------------- the row of capacitors and resistors
# devices: {cap NAME W L TOP BOTTOM} or {res NAME L A B} (A the upper end). A capacitor (drawn here) has its top
# plate rise in metal4 and its bottom plate in metal3; a resistor's ends leave on metal1 stubs to either side of its own
# guard ring (the substrate) and rise in metal3. Returns the y where the row's channel begins.
proc passives {name devices y} {
    global x_left
    new_row $name
    set x [+ $x_left 1.0]
    set ytop $y
    foreach dev $devices {
        set kind [lindex $dev 0]
        if {$kind eq "cap"} {
            lassign $dev kind n w l top bot
            set cx [expr {$x + $w / 2.0 + 0.3}]
            set cy [expr {$y + 0.5 + $l / 2.0 + 0.3}]
            mim $cx $cy $w $l
            riser $name $top $cx [expr {$cy + $l / 2.0 - 1.0}] m4
            riser $name $bot [expr {$cx + $w / 2.0 + 0.1}] [expr {$cy + $l / 2.0 + 0.1}]
            set x [expr {$cx + $w / 2.0 + 0.3 + 3.0}]
            set ytop [expr {max($ytop, $cy + $l / 2.0 + 0.3)}]
        } else {
            # the kit's res_high_po_0p35 cell: ends on metal1 L/2 + 1.0 um above and below its centre,
            # its guard ring 1.0 um either side and L/2 + 2.91 um above and below
            lassign $dev kind n l a b
            set end [expr {$l / 2.0 + 1.0}]
            box values [g [+ $x 1.2]]um [g [+ $y 0.5]]um [g [+ $x 1.2]]um [g [+ $y 0.5]]um
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${name}_$n l $l
            # the cell lands near the box; take its centre from where it landed
            select cell ${name}_$n
            lassign [box values] bx1 by1 bx2 by2
            select clear
            set rx [expr {($bx1 + $bx2) * 0.0025}]
            set ry [expr {($by1 + $by2) * 0.0025}]
            R m1 [+ $rx 0.125] [expr {$ry + $end - 0.16}] [+ $rx 1.56] [expr {$ry + $end + 0.16}]
            R m1 [- $rx 1.56] [expr {$ry - $end - 0.16}] [- $rx 0.125] [expr {$ry - $end + 0.16}]
            via1 [+ $rx 1.4] [+ $ry $end]; via2 [+ $rx 1.4] [+ $ry $end]
            via1 [- $rx 1.4] [- $ry $end]; via2 [- $rx 1.4] [- $ry $end]
            riser $name $a [+ $rx 1.4] [+ $ry $end]
            riser $name $b [- $rx 1.4] [- $ry $end]
            set x [expr {$rx + 2.2 + 2.0}]
            set ytop [expr {max($ytop, $ry + $end + 1.91)}]
        }
    }
    # the channel's metal3 keeps 1.34 um from the capacitors (capm.11)
    return [expr {$ytop + 2.0}]
}

# ---------------------------------------------------------------- channels
# Lays the tracks of a row's channel from y, brings each riser up to its track, and returns the next row's y.
proc channel {name y} {
    global channel risers TRACK track_y track_x1 track_x2
    set k 0
    foreach net $channel($name) {
        set yc [expr {$y + $k * $TRACK + 0.16}]
        set track_y($name,$net) $yc
        set track_x1($name,$net) 1e9
        set track_x2($name,$net) -1e9
        incr k
    }
    foreach r $risers($name) {
        lassign $r net x yb layer
        set yc $track_y($name,$net)
        if {$layer eq "m4"} {
            R m4 [- $x 0.3] $yb [+ $x 0.3] [+ $yc 0.2]
            via3 $x $yc
        } else {
            R m3 [- $x 0.17] [- $yb 0.17] [+ $x 0.17] [+ $yc 0.17]
        }
        via2 $x $yc
        set track_x1($name,$net) [expr {min($track_x1($name,$net), $x)}]
        set track_x2($name,$net) [expr {max($track_x2($name,$net), $x)}]
    }
    return [expr {$y + $k * $TRACK + 1.2}]
}

# ---------------------------------------------------------------- spines
# A net whose tracks lie in two or more channels gets a metal3 spine left of the rows; every track of a net
# runs as metal2 from its leftmost riser (or the spine) to its rightmost riser.
proc spines {} {
    global rows channel uses track_y track_x1 track_x2 x_left RISER spine_x
    set col 0
    foreach net [lsort [array names uses]] {
        if {[llength $uses($net)] < 2} continue
        set x [expr {$x_left - 1.2 - $col * $RISER}]
        set spine_x($net) $x
        incr col
        set ys {}
        foreach row $uses($net) {
            set yc $track_y($row,$net)
            lappend ys $yc
            set track_x1($row,$net) $x
            via2 $x $yc
        }
        R m3 [- $x 0.17] [- [tcl::mathfunc::min {*}$ys] 0.17] [+ $x 0.17] [+ [tcl::mathfunc::max {*}$ys] 0.17]
    }
    foreach row $rows {
        foreach net $channel($row) {
            set yc $track_y($row,$net)
            R m2 [- $track_x1($row,$net) 0.185] [- $yc 0.16] [+ $track_x2($row,$net) 0.185] [+ $yc 0.16]
        }
    }
}

# ---------------------------------------------------------------- the blocks

# draws a row (n, p, or c for capacitors and resistors) at y with its channel above, and moves y past both
proc place {name kind devices} {
    global y
    if {$kind eq "c"} { set top [passives $name $devices $y] } else { set top [row $name $kind $devices $y] }
    set y [channel $name $top]
}

set x_left 0.0
set y 0.0
# Error amplifier. Pair units: 8 fingers of 10/4 a side (schematic 80/4, nf 8), ABBA four times, dummies at
# the ends tied to VSS. Their self-cascode tops: 8 units of 4 fingers of 10/0.5 a side (schematic 320/0.5,
# nf 32), same pattern in the row above. Mirror units: 8 fingers of 20/2 a side (schematic 160/2, nf 8).
proc ea_rows {} {
    set pair {}
    lappend pair {DUM1 nfet_01v8_lvt 10 4 1 VSS VSS VSS}
    foreach u {A B B A A B B A A B B A A B B A} {
        if {$u eq "A"} { lappend pair {M1B nfet_01v8_lvt 10 4 1 SPLIT_D FB TAIL} } else { lappend pair {M2B nfet_01v8_lvt 10 4 1 SPLIT_O REF TAIL} }
    }
    lappend pair {DUM2 nfet_01v8_lvt 10 4 1 VSS VSS VSS}
    place ea_pair n $pair
    set tops {}
    lappend tops {DUM5 nfet_01v8_lvt 10 0.5 1 VSS VSS VSS}
    foreach u {A B B A A B B A A B B A A B B A} {
        if {$u eq "A"} { lappend tops {M1 nfet_01v8_lvt 40 0.5 4 DIODE FB SPLIT_D} } else { lappend tops {M2 nfet_01v8_lvt 40 0.5 4 OUT REF SPLIT_O} }
    }
    lappend tops {DUM6 nfet_01v8_lvt 10 0.5 1 VSS VSS VSS}
    place ea_tops n $tops
    set tail {
        {M5 nfet_01v8_lvt 8 2 1 TAIL NB VSS}
        {M6 nfet_01v8_lvt 8 2 1 TAIL NB VSS}
        {M7 nfet_01v8_lvt 8 2 1 TAIL NB VSS}
    }
    place ea_tail n $tail
    set mirror {}
    lappend mirror {DUM3 pfet_01v8 20 2 1 VIN VIN VIN}
    foreach u {A B B A A B B A A B B A A B B A} {
        if {$u eq "A"} { lappend mirror {M3 pfet_01v8 20 2 1 DIODE DIODE VIN} } else { lappend mirror {M4 pfet_01v8 20 2 1 OUT DIODE VIN} }
    }
    lappend mirror {DUM4 pfet_01v8 20 2 1 VIN VIN VIN}
    place ea_mirror p $mirror
}

# Trim DAC. 32 units of 1/4 in four rows of eight, each row with a dummy at both ends; the digit names the
# bit whose group a unit belongs to, F the fixed unit to OUT. Each bit's units lie point-symmetric about the
# array's centre (row r, column c against row 3-r, column 7-c); bit 0 and F share the central pair.
proc trim_dac_rows {} {
    set map {
        {4 3 4 2 2 4 3 4}
        {3 4 4 0 1 4 4 3}
        {3 4 4 1 F 4 4 3}
        {4 3 4 2 2 4 3 4}
    }
    set r 0
    foreach line $map {
        set units [list {DUM pfet_01v8 1 4 1 VIN VIN VIN}]
        foreach u $line {
            set drain [expr {$u eq "F" ? "OUT" : "d.N$u"}]
            lappend units [list MU$u pfet_01v8 1 4 1 $drain PB VIN]
        }
        lappend units {DUM pfet_01v8 1 4 1 VIN VIN VIN}
        place dac_units$r p $units
        incr r
    }
    # steering switches and the bits' inverters
    set sw {}
    foreach b {0 1 2 3 4} {
        lappend sw [list SD$b pfet_01v8 1 0.15 1 DIODE d.TN$b d.N$b]
        lappend sw [list SO$b pfet_01v8 1 0.15 1 OUT T$b d.N$b]
        lappend sw [list IP$b pfet_01v8 1 0.15 1 d.TN$b T$b VIN]
    }
    place dac_switches p $sw
    set inv {}
    foreach b {0 1 2 3 4} { lappend inv [list IN$b nfet_01v8 0.5 0.15 1 d.TN$b T$b VSS] }
    place dac_inverters n $inv
}

# Undershoot reducer (u.* are its inner nets)
proc spike_under_rows {} {
    set n {
        {M4 nfet_01v8_lvt 8 4 2 u.GATE NB VSS}
        {M6 nfet_01v8_lvt 4 4 1 u.BIAS NB VSS}
        {M7 nfet_01v8_lvt 9 4 2 u.LIMIT NB VSS}
        {M21 nfet_01v8_lvt 6 4 1 u.SHIFT NB VSS}
        {M18 nfet_01v8_lvt 0.42 0.5 1 u.KEEP u.KEEP u.REPLICA}
        {M20 nfet_01v8_lvt 0.42 2 1 u.REPLICA u.REPLICA VSS}
        {M19 nfet_01v8_lvt 1.26 0.5 1 VIN u.KEEP u.LIMIT}
        {M8 nfet_01v8_lvt 0.42 2 1 u.LIMIT u.LIMIT VSS}
        {M9 nfet_01v8 3 0.5 1 u.DRAIN u.LIMIT VSS}
        {M15 nfet_01v8_lvt 0.84 0.5 1 u.DUMP u.DUMP u.SHIFT}
        {M16 nfet_01v8_lvt 2.1 0.5 1 VIN REF u.SHIFT}
        {M10 nfet_01v8 4 0.15 1 u.DRAIN BOOST_EN u.SWITCHED}
        {M12 nfet_01v8_lvt 8 0.5 2 OUT REF u.SWITCHED}
        {M22 nfet_01v8_lvt 8 0.5 2 VIN u.DUMP u.SWITCHED}
    }
    place under_n n $n
    set p {
        {M1 pfet_01v8_lvt 8 0.5 2 u.GATE u.BIAS u.INPUT}
        {M2 pfet_01v8 2 1 1 u.INPUT u.GATE VIN}
        {M3 pfet_01v8 2 1 1 u.CASCODE u.GATE VIN}
        {M13 pfet_01v8_lvt 32 0.5 8 u.LIMIT u.BIAS u.CASCODE}
        {M5 pfet_01v8_lvt 1 2 1 u.BIAS u.BIAS VIN}
        {M17 pfet_01v8_lvt 0.42 20 1 u.KEEP u.BIAS VIN}
        {M14 pfet_01v8 1.2 0.15 1 u.DUMP OUT VIN}
    }
    place under_p p $p
    set c {
        {cap C1A 22 22 VOUT u.COUPLE}
        {cap C1B 22 22 VOUT u.COUPLE}
        {cap C2 10 10 u.BIAS VIN}
        {res R1 1.5 u.COUPLE u.INPUT}
    }
    place under_c c $c
}

# Overshoot reducer (o.* are its inner nets)
proc spike_over_rows {} {
    set n {
        {M1 nfet_01v8_lvt 16 0.5 4 o.GATE NB o.INPUT}
        {M2 nfet_01v8_lvt 8 1 2 o.INPUT o.GATE VSS}
        {M3 nfet_01v8_lvt 8 1 2 o.CASCODE o.GATE VSS}
        {M11 nfet_01v8_lvt 16 0.5 4 o.COPY NB o.CASCODE}
        {M6 nfet_01v8_lvt 4 4 1 o.SOURCE NB VSS}
        {M21 nfet_01v8_lvt 2 4 1 o.KNEE NB VSS}
        {M13 nfet_01v8_lvt 0.42 20 1 o.KEEP NB VSS}
        {M17 nfet_01v8 0.42 0.15 1 o.BOOST_N BOOST_EN VSS}
    }
    place over_n n $n
    set p {
        {M4 pfet_01v8 2 2 1 o.GATE o.SOURCE VIN}
        {M5 pfet_01v8 2 2 1 o.SOURCE o.SOURCE VIN}
        {M7 pfet_01v8 3 2 1 o.COPY o.SOURCE VIN}
        {M14 pfet_01v8 0.42 0.5 1 o.KEEP o.KEEP o.REPLICA}
        {M16 pfet_01v8_lvt 0.42 1 1 o.REPLICA o.REPLICA VIN}
        {M15 pfet_01v8 4.2 0.5 1 VSS o.KEEP o.COPY}
        {M9 pfet_01v8_lvt 0.42 1 1 o.COPY o.COPY VIN}
        {M10 pfet_01v8 18 0.15 3 o.STEER o.COPY o.ENABLED}
        {M18 pfet_01v8 0.84 0.15 1 o.BOOST_N BOOST_EN VIN}
        {M19 pfet_01v8 8 0.15 2 o.ENABLED o.BOOST_N VIN}
        {M20 pfet_01v8 18 0.15 3 o.KNEE o.KNEE VIN}
        {M22 pfet_01v8_lvt 40 0.35 8 OUT o.KNEE o.STEER}
        {M23 pfet_01v8_lvt 4.5 0.35 1 VSS OUT o.STEER}
        {M24 pfet_01v8_lvt 4.5 0.35 1 o.STEER VIN VIN}
    }
    place over_p p $p
    set c {
        {cap C1A 22 22 VOUT o.COUPLE}
        {cap C1B 22 22 VOUT o.COUPLE}
        {cap C1C 22 22 VOUT o.COUPLE}
        {cap C1D 22 22 VOUT o.COUPLE}
        {cap C2 10 10 o.SOURCE VIN}
        {res R1 1.5 o.COUPLE o.INPUT}
    }
    place over_c c $c
}

foreach part $parts { ${part}_rows }
spines

# ports, labelled on metal in this cell: on the spine where the net has one, else on its track
proc pin {net} {
    global spine_x track_y channel rows track_x1
    if {[info exists spine_x($net)]} {
        set x $spine_x($net)
        foreach row $rows { if {[info exists track_y($row,$net)]} { set yc $track_y($row,$net); break } }
        box values [g [- $x 0.17]]um [g [- $yc 0.17]]um [g [+ $x 0.17]]um [g [+ $yc 0.17]]um
        label $net c m3
    } else {
        foreach row $rows {
            if {[info exists track_y($row,$net)]} {
                set x $track_x1($row,$net); set yc $track_y($row,$net)
                box values [g [- $x 0.17]]um [g [- $yc 0.15]]um [g [+ $x 0.17]]um [g [+ $yc 0.15]]um
                label $net c m2
                return
            }
        }
        puts "port $net has no wire"
    }
}
set ports {VIN VSS REF FB OUT DIODE VOUT NB PB BOOST_EN T0 T1 T2 T3 T4}
if {[info exists env(LAYOUT_PORTS)]} { set ports $env(LAYOUT_PORTS) }
foreach p $ports { pin $p }
select top cell
port makeall

# write the cell and its GDS; design rules and the match to the schematic are signoff's to judge
end_cell $top
