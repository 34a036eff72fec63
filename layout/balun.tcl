# elm_balun layout
# The common-gate side lies left of x = 0 and the common-source side right of it, each part at
# the mirror place of its counterpart. `in` stays on metal5 over its own couplers' top plates.

# ---------------------------------------------------------------------------
# Sizes and counts that a resize moves (design/balun.spice states the reasons).
# ---------------------------------------------------------------------------
set RU_L 8.5   ;# resistor unit RU: res_high_po_2p85, l 8.5 um
# Resistor array, left to right: D dummy (both ends on vss, dropped by LVS), P RLp, N RLn,
# E Reg, S Res, G0-G7 Rrg0-7, C0-C4 Rrc0, Rrch, Rrr1-3. Every group centres on the middle
# slot (RLn and the CS string within a fifth of a slot). The strings sit in blocks joined by
# metal1 at their heads; their inner nets have no riser.
set RU_ORDER {D C0 C1 S E N S P S E C2 S N E P G0 G1 G2 G3 S G4 G5 G6 G7 P E N S N E S P S N E S C3 C4 D}
set RU_NETS {
    D {vss vss} P {vdd outp} N {vdd outn} E {cga scg} S {scs ret}
    G0 {rg0 srg} G1 {rg0 rg1} G2 {rg2 rg1} G3 {rg2 rg3}
    G4 {rg4 rg3} G5 {rg4 rg5} G6 {rg6 rg5} G7 {rg6 vss}
    C0 {rch src} C1 {rch rr1} C2 {rr1 rr2} C3 {rr3 rr2} C4 {rr3 vss}
}
set RU_INNER {rg0 rg1 rg2 rg4 rg5 rg6 rch rr3}
set PIN_SLOT 2         ;# outp and outn leave over the units this many slots left and right of the middle
# MOS: w, l, fingers (a row), rows
set MCG {7 0.35 20}    ;# CG (20 NU)
set MCS {7 0.35 18}    ;# CS (18 NU)
set MSK {7 0.35 20}    ;# CG's sink (20 NU)
set MRT {7 0.35 24}    ;# CS's return (24 NU)
set MPH {20 0.35 4}    ;# replica heads Mpg, Mpc (PH)
set MRD {7 0.35 1}     ;# replica diodes Mrg, Mrc (NU)
set XCG {5 1 40 6}     ;# XCg, 240 fingers
set XCGR {5 1 30 2}    ;# XCgr, 60 fingers
set XCF {5 3 10 1}     ;# each half of XCf (20 fingers in all)
set RX {0.69 17}       ;# XRf, XRcs: res_xhigh_po w, l
# MIM: units of cap_mim_m3_1, unit side (um), units a column
set CCG_M 22 ; set CRET_M 22 ; set CCS_M 3 ; set MIM_W 30 ; set MIM_NY 5
set CE_W 22            ;# Ceg, Ces: one unit each
# Channel tracks (metal2), bottom to top, with widths (um). outp and outn each run between
# two vss tracks, over the same length.
set TRACKS {
    vss 1.0  outp 1.0  vss 1.0  outn 1.0  vss 1.0  vdd 2.0  scg 1.0  cga 1.0  scs 1.0  ret 1.0
    srg 0.6  rg3 0.6  src 0.6  rr1 0.6  rr2 0.6  ncg 0.6  gcr 0.6  vbnf 0.6  vbn 0.6  vbp 0.6
    vss 0.6  gcs 0.6  vss 1.0
}
set TRACK_GAP 0.6
set WR 0.4              ;# riser width (metal3/metal4)
set GAP 1.5             ;# between device cells in row A

# ---------------------------------------------------------------------------
# Drawing helpers: painting only, no routing.
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# a via stack from metal lo up to metal hi over a rectangle
proc vstack {x1 y1 x2 y2 lo hi} {
    set ms {m1 m2 m3 m4}
    for {set i [lsearch $ms $lo]} {$i < [lsearch $ms $hi]} {incr i} { via [lindex $ms $i] $x1 $y1 $x2 $y2 }
}
# metal4 to metal5 over a rectangle (the via4 area inset as metal5 asks)
proc via4 {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
}
# place a generator cell centred on x with its top at y
proc putc {inst gen x y args} {
    set pl [place $inst $gen 0 $y top {*}$args]
    lassign $pl ox oy bx1 by1 bx2 by2
    set dx [ongrid [expr {$x - ($bx1 + $bx2)/2.0}]]
    shift $inst $dx 0
    return [list [expr {$ox+$dx}] $oy [expr {$bx1+$dx}] $by1 [expr {$bx2+$dx}] $by2]
}
proc pitch {l} { return [expr {max($l + 0.29, 0.48)}] }
proc mosw {size} { lassign $size w l nf ; return [expr {$nf*[pitch $l] + 1.14}] }

# A MOS in its guard ring, centred on x, top at y. The gates are strapped top and bottom in
# metal1 and joined at both ends by columns with vias up to metal3 (between the bands); the
# source stripes (even) join a metal2 band low and the drains (odd) one high, and both bands
# run out beyond the ring on side dir (+1 right, -1 left) to xd and xs. Returns a dict.
proc mos {inst gen size x y dir {wsd 0.4} {sdgap 1.0}} {
    lassign $size w l nf
    set pmos [string match *pfet* $gen]
    lassign [putc $inst $gen $x $y w $w l $l nf $nf viagt 100] ox oy bx1 by1 bx2 by2
    set p [pitch $l]
    set x0 [expr {$ox - $nf*$p/2.0}] ; set xn [expr {$ox + $nf*$p/2.0}]
    set hw [expr {$w/2.0}]
    # a band's edge beside a strap couples it to the gate: bands stand off the straps
    set bw [expr {min(1.5, ($w - 0.3)/2.0)}]
    set boff [expr {$w >= 5.0 ? 1.0 : 0.0}]
    set soff [expr {$w - 2*$bw - 2*$boff >= 0.7 ? $boff : 0.0}]
    set ya1 [expr {$oy - $hw + $soff}] ; set ya2 [expr {$ya1 + $bw}]
    set yb2 [expr {$oy + $hw - $boff}] ; set yb1 [expr {$yb2 - $bw}]
    set gy1 [expr {$hw + 0.21}] ; set gy2 [expr {$hw + 0.385}]
    rect m1 [expr {$x0-0.655}] [expr {$oy+$gy1}] [expr {$xn+0.655}] [expr {$oy+$gy2}]
    rect m1 [expr {$x0-0.655}] [expr {$oy-$gy1}] [expr {$xn+0.655}] [expr {$oy-$gy2}]
    set gl [expr {$x0-0.465}] ; set gr [expr {$xn+0.465}]
    set gm1 [expr {$ya2+0.15}] ; set gm2 [expr {$yb1-0.15}]
    foreach gx [list $gl $gr] {
        rect m1 [expr {$gx-0.19}] [expr {$oy-$gy2}] [expr {$gx+0.19}] [expr {$oy+$gy2}]
        vstack [expr {$gx-0.19}] $gm1 [expr {$gx+0.19}] $gm2 m1 m3
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k*$p}]
        if {$k % 2 == 0} { set y1 $ya1 ; set y2 $ya2 } else { set y1 $yb1 ; set y2 $yb2 }
        via m1 [expr {$xk-0.13}] $y1 [expr {$xk+0.13}] $y2
    }
    if {$dir > 0} {
        set xd [expr {$bx2 + 0.5 + $wsd/2.0}] ; set xs [expr {$xd + $wsd + $sdgap}]
    } else {
        set xd [expr {$bx1 - 0.5 - $wsd/2.0}] ; set xs [expr {$xd - $wsd - $sdgap}]
    }
    set far [expr {$dir > 0 ? $x0 - 0.13 : $xn + 0.13}]
    rect m2 $far $ya1 [expr {$xs + $dir*$wsd/2.0}] $ya2
    rect m2 $far $yb1 [expr {$xd + $dir*$wsd/2.0}] $yb2
    # body: via up to metal2 on the ring's top side, at the middle
    set yr [expr {$oy + $hw + ($pmos ? 0.83 : 0.785)}]
    via m1 [expr {$ox-0.19}] [expr {$yr-0.19}] [expr {$ox+0.19}] [expr {$yr+0.19}]
    return [dict create ox $ox oy $oy x0 $x0 xn $xn gl $gl gr $gr gm [expr {($gm1+$gm2)/2.0}] \
        ya [expr {($ya1+$ya2)/2.0}] yb [expr {($yb1+$yb2)/2.0}] ya1 $ya1 ya2 $ya2 yb1 $yb1 yb2 $yb2 \
        gh [expr {($gm2-$gm1)/2.0}] xd $xd xs $xs yr $yr bx1 $bx1 by1 $by1 bx2 $bx2 by2 $by2 wsd $wsd dir $dir gy2 $gy2]
}
# the usual risers of a MOS: drain and source from their band ends, gate from the column
# away from dir, body from the ring's top; a net of "-" has none
proc mosup {m d g s b} {
    set dir [dict get $m dir] ; set wsd [dict get $m wsd]
    foreach {net x y} [list $d [dict get $m xd] [dict get $m yb] $s [dict get $m xs] [dict get $m ya]] {
        if {$net eq "-"} continue
        via m2 [expr {$x-$wsd/2.0}] [expr {$y-0.25}] [expr {$x+$wsd/2.0}] [expr {$y+0.25}]
        riser $net $x $y A $wsd
    }
    if {$g ne "-"} { riser $g [dict get $m [expr {$dir > 0 ? "gl" : "gr"}]] [dict get $m gm] A 0.38 }
    if {$b ne "-"} {
        set x [dict get $m ox] ; set y [dict get $m yr]
        via m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
        riser $b $x $y A 0.38
    }
}

# A MOS capacitor in rows, centred on x, top at y: gate on the strapped columns (joined from
# row to row in metal3 at both ends and covered by a metal4 plate), channel and ring on vss
# through a metal3 bar beyond the rings on side dir. Returns a dict.
proc mcap {inst gen size x y dir} {
    lassign $size w l nf rows
    set ms {}
    for {set i 0} {$i < $rows} {incr i} {
        set m [mos $inst$i $gen [list $w $l $nf] $x $y $dir 0.6 0.6]
        lappend ms $m
        set y [expr {[dict get $m by1] - 0.5}]
    }
    set m0 [lindex $ms 0] ; set mn [lindex $ms end]
    set xv [dict get $m0 xs]
    set ytop [dict get $m0 yr] ; set ybot [dict get $mn ya1]
    rect m3 [expr {$xv-0.3}] $ybot [expr {$xv+0.3}] [expr {$ytop+0.3}]
    foreach m $ms {
        # both bands and the ring's top side to the bar
        foreach yc [list [dict get $m ya] [dict get $m yb]] {
            via m2 [expr {$xv-0.3}] [expr {$yc-0.25}] [expr {$xv+0.3}] [expr {$yc+0.25}]
        }
        set xd [dict get $m xd]
        rect m2 [expr {min($xd,$xv)-0.3}] [dict get $m yb1] [expr {max($xd,$xv)+0.3}] [dict get $m yb2]
        set yr [dict get $m yr] ; set xe [expr {$dir > 0 ? [dict get $m bx2] - 0.45 : [dict get $m bx1] + 0.45}]
        via m1 [expr {$xe-0.19}] [expr {$yr-0.19}] [expr {$xe+0.19}] [expr {$yr+0.19}]
        rect m2 [expr {min($xe,$xv)-0.19}] [expr {$yr-0.19}] [expr {max($xe,$xv)+0.3}] [expr {$yr+0.19}]
        via m2 [expr {$xv-0.3}] [expr {$yr-0.19}] [expr {$xv+0.3}] [expr {$yr+0.19}]
    }
    # gate columns joined, then the plate
    set y1 [dict get $mn gm] ; set y2 [dict get $m0 gm]
    foreach k {gl gr} {
        set gx [dict get $m0 $k]
        rect m3 [expr {$gx-0.19}] [expr {$y1-0.2}] [expr {$gx+0.19}] [expr {$y2+0.2}]
        foreach m $ms { via m3 [expr {$gx-0.19}] [expr {[dict get $m gm]-0.2}] [expr {$gx+0.19}] [expr {[dict get $m gm]+0.2}] }
    }
    set px1 [expr {[dict get $m0 gl]-0.19}] ; set px2 [expr {[dict get $m0 gr]+0.19}]
    rect m4 $px1 [expr {$y1-0.2}] $px2 [expr {$y2+0.2}]
    return [dict create rows $ms xv $xv ytop $ytop ybot $ybot px1 $px1 px2 $px2 py1 [expr {$y1-0.2}] py2 [expr {$y2+0.2}] \
        gl [dict get $m0 gl] gr [dict get $m0 gr] gm [dict get $m0 gm] bx1 [dict get $m0 bx1] bx2 [dict get $m0 bx2] by1 [dict get $mn by1]]
}

# A res_xhigh_po of one segment centred on x, top at y: the foot's riser climbs over the body,
# the head's starts beyond the ring on side dir
proc xres {inst size x y dir nfoot nhead} {
    lassign $size w l
    set gen sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
    lassign [putc $inst $gen $x $y w $w l $l nx 1] ox oy bx1 by1 bx2 by2
    set hl [expr {$l/2.0}]
    set yt [expr {$oy + $hl + 1.0}] ; set yb [expr {$oy - $hl - 1.0}]
    vstack [expr {$ox-0.25}] [expr {$yb-0.25}] [expr {$ox+0.25}] [expr {$yb+0.25}] m1 m3
    riser $nfoot $ox $yb A 0.5
    set xt [expr {$dir > 0 ? $bx2 + 0.6 : $bx1 - 0.6}]
    rect m1 [expr {min($ox,$xt)-0.25}] [expr {$yt-0.25}] [expr {max($ox,$xt)+0.25}] [expr {$yt+0.25}]
    vstack [expr {$xt-0.25}] [expr {$yt-0.25}] [expr {$xt+0.25}] [expr {$yt+0.25}] m1 m3
    riser $nhead $xt $yt A 0.5
    return [list $bx1 $by1 $bx2 $by2]
}

# A MIM array of m units in columns of up to MIM_NY from x rightwards, bottoms at y (the
# short column last, or first with rev 1). Each column's bottom plates are filled to one
# sheet and the bottom units joined across the columns in metal3; the top plates are left to
# the caller. Returns the columns as {origin_x bottom top units} (the metal4 extremes).
proc mimcols {inst m side x y {rev 0}} {
    global MIM_NY
    set colw [expr {$side + 1.86}]
    set hpitch [expr {$side + 1.6}]
    set counts {}
    for {set left $m} {$left > 0} {set left [expr {$left - $MIM_NY}]} { lappend counts [expr {min($left, $MIM_NY)}] }
    if {$rev} { set counts [lreverse $counts] }
    set cols {}
    set cx [expr {$x + $colw/2.0}]
    foreach ny $counts c [lsearch -all $counts *] {
        set pl [place ${inst}_$c sky130_fd_pr__cap_mim_m3_1 [expr {$cx - $colw/2.0}] $y bot w $side l $side nx 1 ny $ny]
        lassign $pl ox oy
        set hh [expr {$ny*$hpitch/2.0}]
        set dy [expr {$y + $hh - $oy}]
        shift ${inst}_$c 0 $dy
        set oy [expr {$oy + $dy}]
        lappend cols [list $ox [expr {$oy - $hh}] [expr {$oy + $hh}] $ny]
        # the metal3 gaps between the units of the column
        rect m3 [expr {$ox - $colw/2.0}] [expr {$oy - $hh + 0.6}] [expr {$ox + $colw/2.0}] [expr {$oy + $hh - 0.6}]
        set cx [expr {$cx + $colw + 2.0}]
    }
    lassign [lindex $cols 0] ox0 yb0
    lassign [lindex $cols end] oxn
    if {[llength $cols] > 1} {
        rect m3 [expr {$ox0}] [expr {$yb0+0.6}] [expr {$oxn}] [expr {$yb0+0.6+$side}]
    }
    return $cols
}
# the top plates of MIM columns (unit side s) joined by metal5, a via4 field on each unit;
# the sheet covers each column and bridges to the next over their common height. Returns
# the sheet's box.
proc mimtop {cols side} {
    set hpitch [expr {$side + 1.6}]
    set x1 1e9 ; set x2 -1e9 ; set y1 1e9 ; set y2 -1e9
    set prev {}
    foreach col $cols {
        lassign $col ox yb yt ny
        set xc [expr {$ox - 0.73}]
        set h [expr {$side/2.0 - 2.0}]
        for {set k 0} {$k < $ny} {incr k} {
            set yc [expr {$yb + ($k + 0.5)*$hpitch}]
            via4 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
        }
        set c [list [expr {$xc - $side/2.0 + 0.2}] [expr {$yb + 1.0}] [expr {$xc + $side/2.0 - 0.2}] [expr {$yt - 1.0}]]
        rect m5 {*}$c
        if {$prev ne {}} { rect m5 [lindex $prev 2] [lindex $c 1] [lindex $c 0] [expr {min([lindex $prev 3], [lindex $c 3])}] }
        set prev $c
        set x1 [expr {min($x1, [lindex $c 0])}] ; set x2 [expr {max($x2, [lindex $c 2])}]
        set y1 [expr {min($y1, [lindex $c 1])}] ; set y2 [expr {max($y2, [lindex $c 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------------------
# The drawing
# ---------------------------------------------------------------------------
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir build/layout
load elm_balun -silent
select top cell

# channel: track centres from y = 0 up
lassign [channel $TRACKS $TRACK_GAP] TY y
set YA -2.5
set YB [expr {$y + 2.0}]

# resistor array, centred, top at row A's top
set RU_N [llength $RU_ORDER]
lassign [putc xru sky130_fd_pr__res_high_po_2p85 0 $YA w 2.85 l $RU_L nx $RU_N viagt 100] rox roy rbx1 rby1 rbx2 rby2
set RP [expr {2.85 + 0.48}]
set RYT [expr {$roy + $RU_L/2.0 + 1.0}] ; set RYB [expr {$roy - $RU_L/2.0 - 1.0}]
set UX {}
for {set i 0} {$i < $RU_N} {incr i} { lappend UX [expr {$rox + ($i - ($RU_N-1)/2.0)*$RP}] }
for {set i 0} {$i < $RU_N} {incr i} {
    lassign [dict get $RU_NETS [lindex $RU_ORDER $i]] nt nb
    set xi [lindex $UX $i]
    foreach net [list $nt $nb] yh [list $RYT $RYB] side {0 1} {
        # heads of one inner net side by side: a metal1 jumper
        if {$i + 1 < $RU_N && $net in $RU_INNER} {
            set nn [lindex [dict get $RU_NETS [lindex $RU_ORDER [expr {$i+1}]]] $side]
            if {$nn eq $net} {
                rect m1 [expr {$xi-1.35}] [expr {$yh-0.7}] [expr {[lindex $UX [expr {$i+1}]]+1.35}] [expr {$yh+0.7}]
            }
        }
        if {$net in $RU_INNER} continue
        set xr [expr {$xi + ($side ? -0.6 : 0.6)}]
        vstack [expr {$xr-0.25}] [expr {$yh-0.25}] [expr {$xr+0.25}] [expr {$yh+0.25}] m1 m3
        riser $net $xr $yh A 0.5
    }
}
# the array's ring to vss, between the end units
set RR [expr {$roy + $RU_L/2.0 + 2.645}]
foreach i [list 0 [expr {$RU_N - 2}]] {
    set xr [expr {([lindex $UX $i] + [lindex $UX [expr {$i+1}]])/2.0}]
    vstack [expr {$xr-0.25}] [expr {$RR-0.25}] [expr {$xr+0.25}] [expr {$RR+0.25}] m1 m3
    riser vss $xr $RR A 0.5
}

# row A outward from the array: the replica diode and head, then the CG (CS) with its
# bypass and sink, the sinks' gate filter and the vbn filter (the gcs resistor). Each pair
# sits at mirror places; s = -1 draws the CG side, +1 the CS side.
set ARR_HALF [expr {($rbx2 - $rbx1)/2.0}]
set WSD 0.6
set A_MOS [expr {0.5 + 2*$WSD + 1.0 + 0.3}]   ;# room the bands' risers take beyond a ring
set u [expr {$ARR_HALF + $GAP}]
proc slot {wid} {
    global u GAP
    set c [expr {$u + $wid/2.0}]
    set u [expr {$u + $wid + $GAP}]
    return $c
}
set c_rd [slot [expr {[mosw $MRD] + $A_MOS}]]
set c_ph [slot [expr {[mosw $MPH] + $A_MOS}]]
set c_m  [slot [expr {max([mosw $MCG], [mosw $MCS]) + $A_MOS}]]
slot 2.0              ;# room for the band's join to the bypass
set c_ce [slot [expr {$CE_W + 1.86}]]
set LAND 5.0          ;# landing of the bypass's bottom plate beside it
slot $LAND
set c_sk [slot [expr {max([mosw $MSK], [mosw $MRT]) + $A_MOS + 1.5}]]
set c_cf [slot [expr {[mosw [lrange $XCF 0 2]] + 3.0}]]
set c_x  [slot 3.0]

# replica diodes and heads (bands outward)
foreach s {-1 1} n [list ncg gcr] sr [list srg src] tag {g c} {
    set d [mos xmr$tag sky130_fd_pr__nfet_01v8_lvt $MRD [expr {$s*($c_rd - $A_MOS/2.0)}] $YA $s $WSD]
    mosup $d $n $n $sr vss
    set MRDI($s) $d
    set d [mos xmp$tag sky130_fd_pr__pfet_01v8_lvt $MPH [expr {$s*($c_ph - $A_MOS/2.0)}] $YA $s $WSD]
    mosup $d $n vbp vdd vdd
}

# CG and CS (bands outward, towards their bypass); the CG's gate goes to XCg below
set MC(-1) [mos xmcg sky130_fd_pr__nfet_01v8_lvt $MCG [expr {-($c_m - $A_MOS/2.0)}] $YA -1 $WSD]
set MC(1)  [mos xmcs sky130_fd_pr__nfet_01v8_lvt $MCS [expr {$c_m - $A_MOS/2.0}] $YA 1 $WSD]
mosup $MC(-1) outp - - vss
mosup $MC(1) outn gcs - vss
# sinks (bands inward, towards the bypass); their sources leave on the other side
set MK(-1) [mos xmsk sky130_fd_pr__nfet_01v8_lvt $MSK [expr {-($c_sk + $A_MOS/2.0 - 0.75)}] $YA 1 $WSD]
set MK(1)  [mos xmrt sky130_fd_pr__nfet_01v8_lvt $MRT [expr {$c_sk + $A_MOS/2.0 - 0.75}] $YA -1 $WSD]
foreach s {-1 1} {
    set m $MK($s)
    mosup $m - vbnf - vss
    set xo [expr {$s < 0 ? [dict get $m bx1] - 0.8 : [dict get $m bx2] + 0.8}]
    set ya [dict get $m ya]
    rect m2 $xo [dict get $m ya1] [dict get $m ox] [dict get $m ya2]
    via m2 [expr {$xo-0.3}] [expr {$ya-0.25}] [expr {$xo+0.3}] [expr {$ya+0.25}]
    riser vss $xo $ya A 0.6
}

# bypasses: one unit each, top at row A's top (metal3 from -11.93 to 11.93 about the
# origin, top plate's metal4 from -11.535 to 10.075, capm centred 0.73 left of it)
foreach s {-1 1} inst {xceg xces} {
    set pl [place $inst sky130_fd_pr__cap_mim_m3_1 0 $YA top w $CE_W l $CE_W]
    lassign $pl ox oy
    set hh [expr {($CE_W + 1.6)/2.0}]
    set dx [ongrid [expr {$s*$c_ce - $ox}]] ; set dy [ongrid [expr {$YA - $hh - $oy}]]
    shift $inst $dx $dy
    set CE($s) [list [expr {$ox+$dx}] [expr {$oy+$dy}]]
}
set CEM [expr {$CE_W/2.0 + 0.93}]         ;# the bypass's metal3 half width
set CET1 [expr {-$CE_W/2.0 - 0.535}]      ;# its top plate's metal4, left and right of the origin
set CET2 [expr {$CE_W/2.0 - 0.925}]

# the bypass's bottom plate (metal3) spread over a band of the device beside it, which it
# meets through a via2 row; the band of the other device meets its top plate in metal4
proc bandm3 {m band x1 x2 {top ""} {bot ""}} {
    set y1 [dict get $m ${band}1] ; set y2 [dict get $m ${band}2]
    if {$top eq ""} { set top $y2 }
    if {$bot eq ""} { set bot $y1 }
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $bot $x2 $top
    for {set x [expr {min($x1,$x2)+0.1}]} {$x + 0.5 <= max($x1,$x2) - 0.1} {set x [expr {$x + 0.8}]} {
        via m2 $x $y1 [expr {$x+0.5}] $y2
    }
}
foreach s {-1 1} {
    lassign $CE($s) cox coy
    set mc $MC($s) ; set mk $MK($s)
    # CG: its source band into Ceg's bottom plate (scg); CS: Mrt's drain band into Ces's (ret)
    set m [expr {$s < 0 ? $mc : $mk}]
    set band [expr {$s < 0 ? "ya" : "yb"}]
    set xg [expr {[dict get $m gl] - 0.6}]
    set xe [expr {$cox + $CEM}]
    set low [expr {[dict get $m by1] + 0.3}]
    if {$s < 0} {
        bandm3 $m $band $xe $xg "" $low
        riser scg [expr {$xe + 0.3}] [dict get $m ya] A 0.6
    } else {
        bandm3 $m $band $xe $xg [expr {$YA - 0.3}]
        set RET_LAND [list $xe $xg [dict get $m yb1] [expr {$YA - 0.3}]]
        riser ret [expr {$xg - 0.6}] [dict get $m yb] A 0.6
    }
    # CG: Msk's drain band (cga) and CS: Mcs's source band (scs) to the top plate
    set m [expr {$s < 0 ? $mk : $mc}]
    set band [expr {$s < 0 ? "yb" : "ya"}]
    set xg [expr {[dict get $m gr] + 0.6}]
    set xe [expr {$cox - $CEM - 1.4}]
    set y1 [dict get $m ${band}1] ; set y2 [dict get $m ${band}2]
    set low [expr {[dict get $m by1] + 0.3}]
    if {$s < 0} { bandm3 $m $band $xg $xe } else { bandm3 $m $band $xg $xe "" $low ; set y1 $low }
    via m3 [expr {$xe - 2.0}] $y1 $xe $y2
    rect m4 [expr {$xe - 2.0}] [expr {$y1 - 0.5}] [expr {$cox + $CET1 + 3.0}] [expr {$y2 + 0.5}]
    set net [expr {$s < 0 ? "cga" : "scs"}]
    riser $net [expr {$xe - 2.6}] [expr {($y1+$y2)/2.0}] A 0.6
    if {$s < 0} { set CGA_LAND [list [expr {$xe - 2.0}] [expr {$cox + $CET1 + 3.0}] [expr {$y2 + 0.5}]] }
}

# MOS capacitors under the array, their vss bars rising between array units and their gates
# joined to the gate they hold by metal4
set RYBOT [expr {$rby1 - 1.0}]
set xbar [expr {($PIN_SLOT + 0.5)*$RP}]
set w [mosw [lrange $XCG 0 2]]
set XC(-1) [mcap xcg sky130_fd_pr__nfet_01v8 $XCG [expr {-$xbar - 2.0 - $w/2.0}] $RYBOT 1]
set w [mosw [lrange $XCGR 0 2]]
set XC(1) [mcap xcgr sky130_fd_pr__nfet_01v8 $XCGR [expr {$xbar + 2.0 + $w/2.0}] $RYBOT -1]
foreach s {-1 1} {
    set c $XC($s)
    riser vss [dict get $c xv] [dict get $c ytop] A 0.6
}
# a gate column of a MOS up to metal4
proc gate4 {m k} {
    set gx [dict get $m $k] ; set gy [dict get $m gm] ; set h [dict get $m gh]
    via m3 [expr {$gx-0.19}] [expr {$gy-$h}] [expr {$gx+0.19}] [expr {$gy+$h}]
}
# CG gate: both of Mcg's columns and Mrg's inner one joined over the devices down to XCg's plate
set mc $MC(-1) ; set gy [dict get $mc gm]
gate4 $mc gl ; gate4 $mc gr ; gate4 $MRDI(-1) gr
set c $XC(-1)
rect m4 [expr {[dict get $mc gl]-0.19}] [expr {$gy-2.0}] [expr {[dict get $c px1]+4.0}] [expr {$gy+2.0}]
rect m4 [dict get $c px1] [dict get $c py2] [expr {[dict get $c px1]+4.0}] [expr {$gy+2.0}]
# CS gate: both columns joined over the device
set mc $MC(1)
gate4 $mc gl ; gate4 $mc gr
rect m4 [expr {[dict get $mc gl]-0.19}] [expr {$gy-1.5}] [expr {[dict get $mc gr]+0.19}] [expr {$gy+1.5}]
# replica gate of the CS: Mrc's inner column to XCgr's plate
set d $MRDI(1) ; set gx [dict get $d gl]
gate4 $d gl
set c $XC(1)
rect m4 [expr {[dict get $c px2]-4.0}] [expr {$gy-2.0}] [expr {$gx+0.19}] [expr {$gy+2.0}]
rect m4 [expr {[dict get $c px2]-4.0}] [dict get $c py2] [dict get $c px2] [expr {$gy+2.0}]

# sinks' gate filter, in two halves beside the sinks (vss bars outward)
foreach s {-1 1} tag {a b} {
    set w [mosw [lrange $XCF 0 2]]
    set c [mcap xcf$tag sky130_fd_pr__nfet_01v8 $XCF [expr {$s*($c_cf - 1.5)}] $YA $s]
    riser vss [dict get $c xv] [dict get $c ytop] A 0.6
    riser vbnf [dict get $c [expr {$s < 0 ? "gr" : "gl"}]] [dict get $c gm] A 0.38
}
# vbn filter resistor (CG side) and the CS gate's resistor
xres xrf $RX [expr {-$c_x}] $YA -1 vbnf vbn
xres xrcs $RX $c_x $YA 1 gcr gcs

# row B: Ccg left of Ccs, which sits on the axis, and Cret right of it
set COLW [expr {$MIM_W + 1.86}]
set SEP 6.0
set ncg [expr {int(ceil($CCG_M / double($MIM_NY)))}]
set CCS [mimcols xccs $CCS_M $MIM_W [expr {-$COLW/2.0}] $YB]
set CCG [mimcols xccg $CCG_M $MIM_W [expr {-$COLW/2.0 - $SEP - $ncg*$COLW - ($ncg-1)*2.0}] $YB 1]
set CRET [mimcols xcret $CRET_M $MIM_W [expr {$COLW/2.0 + $SEP}] $YB]
# top plates: `in` over Ccg and Ccs, ret over Cret
set INS [mimtop $CCG $MIM_W]
set INC [mimtop $CCS $MIM_W]
rect m5 [lindex $INS 2] [lindex $INC 1] [lindex $INC 0] [expr {[lindex $INC 1] + 8.0}]
set RETS [mimtop $CRET $MIM_W]
# bottom plates: gcs and vdd down from a column's metal4 stripe (the column's right side)
foreach {cols net k w} [list $CCS gcs 0 0.52 $CRET vdd 0 2.0] {
    lassign [lindex $cols $k] ox yb
    set xb [expr {$ox + $MIM_W/2.0 + 0.67}]
    rect m4 [expr {$xb-0.26}] [expr {$yb-0.8}] [expr {$xb-0.26+$w}] [expr {$yb+0.5}]
    riser $net [expr {$xb-0.26+$w/2.0}] [expr {$yb-0.5}] B $w
}
# cga: Ccg's bottom plate down to the landing over Msk's drain band and Ceg's top plate
lassign $CGA_LAND lx1 lx2 ly2
set sx1 [expr {$lx1}] ; set sx2 [expr {min($lx2, $lx1 + 12.0)}]
rect m3 $sx1 [expr {$YB - 1.6}] $sx2 [expr {$YB + 2.0}]
via m3 $sx1 [expr {$YB - 1.5}] $sx2 [expr {$YB - 0.65}]
rect m4 $sx1 [expr {$ly2 - 1.0}] $sx2 [expr {$YB - 0.65}]
# ret: Cret's top plates (metal5) down to the landing over Mrt's drain band and Ces's bottom plate
lassign $RET_LAND rx1 rx2 ry1 ry2
via m3 [expr {$rx1 + 0.3}] [expr {$ry2 - 2.0}] $rx2 $ry2
rect m4 [expr {$rx1 - 0.5}] [expr {$ry2 - 2.0}] [expr {$rx1 + 0.5}] $ry2
via4 [expr {$rx1 + 0.3}] [expr {$ry2 - 2.0}] $rx2 $ry2
rect m5 $rx1 [expr {$ry2 - 2.0}] $rx2 [expr {[lindex $RETS 1] + 1.0}]

# ---------------------------------------------------------------------------
# Risers and tracks
# ---------------------------------------------------------------------------
risers_up
# outp and outn: down from their tracks over the array to the cell's bottom, where the pins are
foreach net {outp outn} s {-1 1} {
    set x [expr {$s*$PIN_SLOT*$RP}]
    lassign [nearest_track $net 0] n ty tw
    via m2 [expr {$x-0.5}] [expr {$ty-$tw/2.0}] [expr {$x+0.5}] [expr {$ty+$tw/2.0}]
    via m3 [expr {$x-0.5}] [expr {$ty-$tw/2.0}] [expr {$x+0.5}] [expr {$ty+$tw/2.0}]
    lappend SHAPES [list m3 $net [expr {$x-0.5}] [expr {$ty-$tw/2.0}] [expr {$x+0.5}] [expr {$ty+$tw/2.0}]]
    span $n $ty $tw $x
    set PINX($net) $x
}
check_apart
risers_down
check_apart

# outp and outn run over the same length
lassign [dict get $SPAN outp/[lindex [nearest_track outp 0] 1]] pa pb
lassign [dict get $SPAN outn/[lindex [nearest_track outn 0] 1]] qa qb
set oe [expr {max(-$pa, $pb, -$qa, $qb)}]
foreach net {outp outn} {
    lassign [nearest_track $net 0] n ty tw
    dict set SPAN $net/$ty [list [expr {-$oe}] $oe $ty $tw]
}
set XL 1e9 ; set XR -1e9
dict for {key sp} $SPAN {
    lassign $sp a b ty tw
    set XL [expr {min($XL,$a)}] ; set XR [expr {max($XR,$b)}]
}
dict for {key sp} $SPAN {
    lassign $sp a b ty tw
    if {[lindex [split $key /] 0] eq "vss"} continue
    rect m2 $a [expr {$ty-$tw/2.0}] $b [expr {$ty+$tw/2.0}]
}
# the vss tracks, shields included, run the whole channel and are joined at both ends
set vssy {}
foreach t $TY {
    lassign $t net ty tw
    if {$net ne "vss"} continue
    lappend vssy [list $ty $tw]
    rect m2 [expr {$XL-2.0}] [expr {$ty-$tw/2.0}] [expr {$XR+2.0}] [expr {$ty+$tw/2.0}]
}
set ylo [lindex $vssy 0 0] ; set yhi [lindex $vssy end 0]
rect m3 [expr {$XL-2.0}] $ylo [expr {$XL-1.2}] $yhi
rect m3 [expr {$XR+1.2}] $ylo [expr {$XR+2.0}] $yhi
foreach v $vssy {
    lassign $v yv tw
    via m2 [expr {$XL-2.0}] [expr {$yv-$tw/2.0}] [expr {$XL-1.2}] [expr {$yv+$tw/2.0}]
    via m2 [expr {$XR+1.2}] [expr {$yv-$tw/2.0}] [expr {$XR+2.0}] [expr {$yv+$tw/2.0}]
}

# ---------------------------------------------------------------------------
# Ports, on the cell's edges
# ---------------------------------------------------------------------------
select top cell
lassign [box values] cx1 cy1 cx2 cy2
set cx1 [expr {$cx1/200.0}] ; set cy1 [expr {$cy1/200.0}] ; set cx2 [expr {$cx2/200.0}] ; set cy2 [expr {$cy2/200.0}]
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    label $net c [dict get {m2 metal2 m4 metal4 m5 metal5} $layer]
}
# in: up from the couplers' sheet to the top edge, on the axis
rect m5 -2.0 [lindex $INC 3] 2.0 $cy2
pin in m5 -2.0 [expr {$cy2-1.0}] 2.0 $cy2
# outp, outn: the bottom edge
foreach net {outp outn} {
    lassign [nearest_track $net 0] n ty tw
    set x $PINX($net)
    rect m4 [expr {$x-0.5}] $cy1 [expr {$x+0.5}] [expr {$ty+$tw/2.0}]
    pin $net m4 [expr {$x-0.5}] $cy1 [expr {$x+0.5}] [expr {$cy1+1.0}]
}
# vbp, vbn: the left edge; vdd, vss: the right edge
foreach {net edge} {vbp left vbn left vdd right vss right} {
    lassign [nearest_track $net 100] n ty tw
    if {$net eq "vss"} { set a [expr {$XL-2.0}] ; set b [expr {$XR+2.0}] } else { lassign [dict get $SPAN $net/$ty] a b }
    if {$edge eq "left"} {
        rect m2 $cx1 [expr {$ty-$tw/2.0}] $a [expr {$ty+$tw/2.0}]
        pin $net m2 $cx1 [expr {$ty-$tw/2.0}] [expr {$cx1+1.0}] [expr {$ty+$tw/2.0}]
    } else {
        rect m2 $b [expr {$ty-$tw/2.0}] $cx2 [expr {$ty+$tw/2.0}]
        pin $net m2 [expr {$cx2-1.0}] [expr {$ty-$tw/2.0}] $cx2 [expr {$ty+$tw/2.0}]
    }
}

select top cell
set bb [box values]
cd build/layout
save elm_balun
gds write elm_balun.gds
# the last line, which `make layout` looks for: the drawing was written
puts [format "elm_balun: %.1f x %.1f um" [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}]]
quit -noprompt
