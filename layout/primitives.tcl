# Drawing primitives shared by the hand-written layout scripts of HULDO (huldo_core, pass, divider,
# comparator): rectangles on the 5 nm grid, stacked vias, a tap strip and a MIM capacitor. Each script
# sources this file and draws only its own cell. All sizes in um.

# ---------------------------------------------------------------- the cell

# start drawing cell name in the output folder (LAYOUT_OUT, else build/layout), with DRC off while drawing
proc begin_cell {name} {
    global env
    set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $out
    cd $out
    drc off
    cellname rename (UNNAMED) $name
}
# write cell name as name.mag and name.gds in the output folder, and leave Magic
proc end_cell {name} {
    save $name
    gds write $name.gds
    quit -noprompt
}

# ---------------------------------------------------------------- rectangles and vias

# snap to the 5 nm grid
proc g {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }
proc R {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# via1 (Magic draws a via as its cut and least enclosure: 0.15 cut, 0.26 drawn) with metal1 and metal2 around it;
# paint names the rectangle procedure (a script may pass one of its own, such as a mirroring one)
proc via1 {x y {paint R}} {
    $paint m1 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    $paint m2 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    $paint via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}
# via2 (0.2 cut, 0.28 drawn) with metal2 and metal3 around it
proc via2 {x y {paint R}} {
    $paint m2 [- $x 0.185] [- $y 0.185] [+ $x 0.185] [+ $y 0.185]
    $paint m3 [- $x 0.17] [- $y 0.17] [+ $x 0.17] [+ $y 0.17]
    $paint via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}
# via3 (0.2 cut, 0.32 drawn) with metal3 and metal4 around it, 0.5 square for metal3's least area
proc via3 {x y} {
    R m3 [- $x 0.25] [- $y 0.25] [+ $x 0.25] [+ $y 0.25]
    R m4 [- $x 0.25] [- $y 0.25] [+ $x 0.25] [+ $y 0.25]
    R via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}
proc + {a b} { expr {$a + $b} }
proc - {a b} { expr {$a - $b} }
proc / {a b} { expr {double($a) / $b} }

# ---------------------------------------------------------------- taps and rings

# a tap strip with its contacts under local interconnect
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { set t psubdiff; set tc psubdiffcont } else { set t nsubdiff; set tc nsubdiffcont }
    R $t $x1 $y1 $x2 $y2
    R $tc [+ $x1 0.12] [+ $y1 0.12] [- $x2 0.12] [- $y2 0.12]
    # local interconnect 0.08 past the contacts along the strip
    if {$x2 - $x1 > $y2 - $y1} {
        R li [+ $x1 0.04] [+ $y1 0.12] [- $x2 0.04] [- $y2 0.12]
    } else {
        R li [+ $x1 0.12] [+ $y1 0.04] [- $x2 0.12] [- $y2 0.04]
    }
}

# ---------------------------------------------------------------- a MIM capacitor
# W x L of capm on its metal3 bottom plate (0.3 around it), the top plate's contact 0.2 inside, metal4 on it
proc mim {cx cy w l} {
    set hw [/ $w 2]; set hl [/ $l 2]
    R m3 [- $cx [+ $hw 0.3]] [- $cy [+ $hl 0.3]] [+ $cx [+ $hw 0.3]] [+ $cy [+ $hl 0.3]]
    R mimcap [- $cx $hw] [- $cy $hl] [+ $cx $hw] [+ $cy $hl]
    R mimcapcontact [- $cx [- $hw 0.2]] [- $cy [- $hl 0.2]] [+ $cx [- $hw 0.2]] [+ $cy [- $hl 0.2]]
    R m4 [- $cx [- $hw 0.195]] [- $cy [- $hl 0.195]] [+ $cx [- $hw 0.195]] [+ $cy [- $hl 0.195]]
}

