# Drawing primitives for the layout scripts

proc ongrid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}
# a via between two metals over a rectangle; the cut area is inset as the rules ask
proc via {lo x1 y1 x2 y2} {
    set up [dict get {m1 m2 m2 m3 m3 m4 m4 m5} $lo]
    set cut [dict get {m1 via1 m2 via2 m3 via3 m4 via4} $lo]
    set in [dict get {m1 0.03 m2 0.05 m3 0.04 m4 0.12} $lo]
    set vmin [dict get {m1 0.26 m2 0.28 m3 0.32 m4 1.18} $lo]
    set ix [expr {max(0.0, min($in, (abs($x2-$x1) - $vmin)/2.0))}]
    set iy [expr {max(0.0, min($in, (abs($y2-$y1) - $vmin)/2.0))}]
    rect $lo $x1 $y1 $x2 $y2
    rect $up $x1 $y1 $x2 $y2
    rect $cut [expr {min($x1,$x2) + $ix}] [expr {min($y1,$y2) + $iy}] [expr {max($x1,$x2) - $ix}] [expr {max($y1,$y2) - $iy}]
}
# a 0.5 um via stack from metal1 up to metal `top` centred at (x, y)
proc stack {x y top} {
    set h 0.25
    foreach lo {m1 m2 m3} {
        if {$lo eq $top} break
        via $lo [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}
# place a generator cell so that its fixed box has its left edge at x and its top
# (edge top) or bottom (edge bot) at y; returns {origin_x origin_y bbox_llx bbox_lly bbox_urx bbox_ury}
proc place {inst gen x y edge args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    set ab [instance list abutment $inst]
    set fx [cellname property [instance list celldef $inst] FIXED_BBOX]
    select cell $inst
    set bb [box values]
    set dx [expr {$x*200 - [lindex $ab 0]}]
    if {$edge eq "top"} { set dy [expr {$y*200 - [lindex $ab 3]}] } else { set dy [expr {$y*200 - [lindex $ab 1]}] }
    move to [ongrid [expr {([lindex $bb 0]+$dx)/200.0}]]um [ongrid [expr {([lindex $bb 1]+$dy)/200.0}]]um
    select clear
    set ab [instance list abutment $inst]
    set ox [expr {([lindex $ab 0] - [lindex $fx 0]) / 200.0}]
    set oy [expr {([lindex $ab 1] - [lindex $fx 1]) / 200.0}]
    set res [list $ox $oy]
    foreach v [list [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] [lindex $bb 3]] k {0 1 0 1} {
        lappend res [expr {($v + ($k ? $dy : $dx)) / 200.0}]
    }
    return $res
}

# move a placed cell by (dx, dy) um
proc shift {inst dx dy} {
    select cell $inst
    set bb [box values]
    move to [ongrid [expr {[lindex $bb 0]/200.0 + $dx}]]um [ongrid [expr {[lindex $bb 1]/200.0 + $dy}]]um
    select clear
}
