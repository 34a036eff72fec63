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

# Channel of metal2 tracks. The script sets TY, the tracks as {net y width}, and WR, the
# default riser width; risers are recorded first, then drawn onto the nearest track of
# their net. SHAPES holds what is drawn, SPAN each track's extent.
set RISERS {}
set SHAPES {}
set SPAN [dict create]

# the tracks {net width ...} stacked from y = 0 up with gap between them: {TY, the y above}
proc channel {tracks gap} {
    set ty {}
    set y 0.0
    foreach {net tw} $tracks {
        set y [expr {$y + $tw/2.0}]
        lappend ty [list $net $y $tw]
        set y [expr {$y + $tw/2.0 + $gap}]
    }
    return [list $ty $y]
}

# a riser of net from (x, y) to the net's track: row A (metal3, up) or B (metal4, down)
proc riser {net x y row {w ""}} {
    global RISERS WR
    if {$w eq ""} { set w $WR }
    lappend RISERS [list $net $x $y $row $w]
}

proc nearest_track {net y} {
    set best {}
    foreach t $::TY { if {[lindex $t 0] eq $net} { lappend best $t } }
    if {$best eq {}} { error "no track for net $net" }
    set t [lindex $best 0]
    foreach c $best { if {abs([lindex $c 1]-$y) < abs([lindex $t 1]-$y)} { set t $c } }
    return $t
}

proc span {n ty tw x} {
    global SPAN
    set key "$n/$ty"
    if {[dict exists $SPAN $key]} {
        lassign [dict get $SPAN $key] a b
        dict set SPAN $key [list [expr {min($a,$x-0.5)}] [expr {max($b,$x+0.5)}] $ty $tw]
    } else {
        dict set SPAN $key [list [expr {$x-0.5}] [expr {$x+0.5}] $ty $tw]
    }
}

# is a rectangle on a metal clear (0.3 um) of every recorded shape of another net?
# (a shape of the same net may overlap it, but not come near without touching)
proc clear {layer net x1 y1 x2 y2} {
    foreach sh $::SHAPES {
        lassign $sh lb nb bx1 by1 bx2 by2
        if {$lb ne $layer} continue
        if {$x1 < $bx2 + 0.3 && $bx1 < $x2 + 0.3 && $y1 < $by2 + 0.3 && $by1 < $y2 + 0.3} {
            if {$nb ne $net} { return 0 }
            if {!($x1 <= $bx2 && $bx1 <= $x2 && $y1 <= $by2 && $by1 <= $y2)} { return 0 }
        }
    }
    return 1
}

# row A: metal3 straight up to the track, via2 onto it
proc risers_up {} {
    foreach rz $::RISERS {
        lassign $rz net x y row w
        if {$row ne "A"} continue
        lassign [nearest_track $net $y] n ty tw
        set h [expr {max($w/2.0, 0.19)}]
        rect m3 [expr {$x-$w/2.0}] $y [expr {$x+$w/2.0}] [expr {$ty+$tw/2.0}]
        via m2 [expr {$x-$h}] [expr {$ty-max($tw/2.0,0.19)}] [expr {$x+$h}] [expr {$ty+max($tw/2.0,0.19)}]
        lappend ::SHAPES [list m3 $net [expr {$x-$h}] $y [expr {$x+$h}] [expr {$ty+max($tw/2.0,0.19)}]]
        span $n $ty $tw $x
    }
}

# row B: metal4 straight down to the track; where a row A riser passes there, the via
# stack steps aside along the track by whole pitches (metal4 jog)
proc risers_down {} {
    foreach rz $::RISERS {
        lassign $rz net x y row w
        if {$row ne "B"} continue
        lassign [nearest_track $net $y] n ty tw
        lappend ::SHAPES [list m4 $net [expr {$x-$w/2.0}] [expr {$ty-0.25}] [expr {$x+$w/2.0}] $y]
    }
    foreach rz $::RISERS {
        lassign $rz net x y row w
        if {$row ne "B"} continue
        lassign [nearest_track $net $y] n ty tw
        set h [expr {$w/2.0}]
        set xs ""
        set steps {0}
        for {set k 1} {$k <= 60} {incr k} { lappend steps $k -$k }
        foreach k $steps {
            set xv [expr {$x + $k*0.5}]
            set jx1 [expr {min($x,$xv)-$h}] ; set jx2 [expr {max($x,$xv)+$h}]
            if {[clear m3 $net [expr {$xv-0.25}] [expr {$ty-0.25}] [expr {$xv+0.25}] [expr {$ty+0.25}]] &&
                [clear m4 $net $jx1 [expr {$ty-0.25}] $jx2 [expr {$ty+0.25}]]} { set xs $xv ; break }
        }
        if {$xs eq ""} { error "no room for the $net riser at x $x on its track at y $ty" }
        rect m4 [expr {$x-$h}] [expr {$ty-0.25}] [expr {$x+$h}] $y
        rect m4 [expr {min($x,$xs)-$h}] [expr {$ty-0.25}] [expr {max($x,$xs)+$h}] [expr {$ty+0.25}]
        via m3 [expr {$xs-0.25}] [expr {$ty-0.25}] [expr {$xs+0.25}] [expr {$ty+0.25}]
        via m2 [expr {$xs-0.25}] [expr {$ty-max($tw/2.0,0.25)}] [expr {$xs+0.25}] [expr {$ty+max($tw/2.0,0.25)}]
        lappend ::SHAPES [list m4 $net [expr {min($x,$xs)-$h}] [expr {$ty-0.25}] [expr {max($x,$xs)+$h}] [expr {$ty+0.25}]]
        lappend ::SHAPES [list m3 $net [expr {$xs-0.25}] [expr {$ty-0.25}] [expr {$xs+0.25}] [expr {$ty+0.25}]]
        span $n $ty $tw $xs
    }
}

# self-check: drawn shapes of different nets on one metal keep 0.3 um apart
proc check_apart {} {
    set ns [llength $::SHAPES]
    for {set i 0} {$i < $ns} {incr i} {
        lassign [lindex $::SHAPES $i] la na ax1 ay1 ax2 ay2
        for {set j [expr {$i+1}]} {$j < $ns} {incr j} {
            lassign [lindex $::SHAPES $j] lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} continue
            if {$ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
                error "$la of $na and $nb too close near ($ax1, $ay1)"
            }
        }
    }
}
