# elm_core layout
# fb runs at the bottom of the channel and nowhere over `in` or a coupler's top plate, because a
# capacitance from fb to `in` appears about (1 + A) times at rfin.

# ---------------------------------------------------------------------------
# Sizes and counts that a resize moves (design/*.spice states the reasons).
# ---------------------------------------------------------------------------
set RU_L    8.5     ;# resistor unit RU: res_high_po_2p85, l 8.5 um
# Resistor array, left to right. D = dummy (both ends on vss, dropped by LVS),
# B = R_B unit, L = R_L unit, F0 = R_F base, F1 = branch 0, F2 = branch 1 (two units).
# Common centroid: B, L and the F units all centre on the middle slot (the 8th of
# 15); R_L is one unit (design/transconductor.spice), on that slot; more R_L units go
# as L pairs around the middle.
set RU_ORDER {D B F0 B F2 B B L B B F2 B F1 B D}
set MH  {20 0.35 76 4} ;# head Mh: w, l, fingers a row, rows (76 x PH, four fingers each)
set MP  {20 0.35 16}   ;# Mp
set MN  {7 0.35 76}    ;# Mn (76 x NU)
set MCL {2 0.15 1}     ;# start-up clamp (nfet_01v8_lvt)
set MPR {4.21 0.35 1}  ;# Mp's gate tap: diode at Mp's density
set MPK {7 0.35 1}     ;#   its sink (NU on vbn)
set MSF {5 0.15 45}    ;# follower
set MSK {7 0.35 45}    ;# its sink (45 x NU)
set MCF {20 4 5 4}     ;#   its gate filter's cap: w, l, fingers a row, rows (20 fingers)
set MQ1 {7 0.35 1}     ;# replica tap: NU on vbn
set MQ2 {20 0.35 1}    ;#   PU diode
set MRP {20 0.35 1}    ;#   PU mirror
set MRS {5 0.15 1}     ;#   follower finger
set MRN {7 0.35 1}     ;#   diode NU
set S0  {10 0.15 2}    ;# switch of branch 0 (w 20 in all)
set S1  {10 0.15 4}    ;# switch of branch 1 (w 40 in all)
set CS  {20 4 50 4}    ;# C_S: w, l, fingers a row, rows (200 fingers)
# MIM couplers: units (cap_mim_m3_1), unit side (um); columns hold MIM_NY units.
set CCN_M 13 ; set CCP_M 6 ; set CL_M 6 ; set CF_M 9 ; set CSF_M 2
set MIM_W 30 ; set CSF_W 25 ; set MIM_NY 3
# res_xhigh_po lengths (um), drawn as equal straight segments in series (LVS merges them)
set SEG_L 50
set RGN_L 800 ; set RHOLD_L 400
set RGP_L 8 ; set RG0_L 20 ; set RG1_L 20
set RGS_L 2.1 ; set RGS_W 0.69   ;# follower's gate resistor (res_xhigh_po of that width)
set RFS_L 3.1 ; set RFS_W 0.69   ;# sink's gate filter resistor
set DNW_D 3.0   ;# deep n-well under the follower and its replica: its margin round the cell (um)
# Channel tracks (metal2), bottom to top, with widths (um).
set TRACKS {
  vss 2.0  fb 0.6  vss 0.6  fbk 0.6  n1 0.6  n2 0.6  g0 0.6  g1 0.6  rf0 0.6  rf1 0.6
  nf 0.6  vbn 0.6  vbs 0.6  sref 0.6  stap 0.6  pg 0.6  gsf 0.6  vdd 2.0  hs 2.0  x 1.0  vss 0.6
  ptap 0.6  pr 0.6  xl 0.6  vbp 0.6  in 0.6  gp 0.6  gn 0.6
}
set TRACK_GAP 0.6
# R_B's ends (rba over the top heads, rbb under the bottom heads): metal5 bars of this
# width out to their pins at the left edge, off the channel
set BARS {rba rbb}
set BAR_W 4.0
set WR 0.4             ;# riser width (metal3/metal4)

# ---------------------------------------------------------------------------
# Drawing helpers: painting only, no routing.
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]


# A MOS in its guard ring at the row A cursor: terminals D (odd stripes), G, S (even
# stripes), B (the ring). Stripes join metal2 bands (S low, D high) that run out to
# the right, where the D and S risers start (width wsd); the gates are strapped top and
# bottom in metal1 and the straps joined by a via column at the left end (and at the
# right end too where they are long), from which the gate risers start (width wg); the ring's top side carries the body riser. Returns
# the x where the next device may start and the device's lowest y.
proc mos {inst gen size x ytop d gn s b {wsd 0.4} {wg 0.38} {sdgap 1.0}} {
    lassign $size w l nf
    set pmos [string match *pfet* $gen]
    set pl [place $inst $gen $x $ytop top w $w l $l nf $nf viagt 100]
    lassign $pl ox oy bx1 by1 bx2 by2
    set p [expr {max($l + 0.29, 0.48)}]   ;# the generator's finger pitch
    set x0 [expr {$ox - $nf*$p/2.0}]
    set xn [expr {$ox + $nf*$p/2.0}]
    set hw [expr {$w/2.0}]
    # source / drain bands
    set bw [expr {min(1.5, ($w - 0.3)/2.0)}]
    # the drain band stands 1 um below the top gate strap where the stripe is long
    # enough, and the source band 1 um above the bottom one where there is room
    # between the bands: a band's edge beside a strap couples it to the gate
    set boff [expr {$w >= 5.0 ? 1.0 : 0.0}]
    set soff [expr {$w - 2*$bw - 2*$boff >= 0.7 ? $boff : 0.0}]
    set ya1 [expr {$oy - $hw + $soff}] ; set ya2 [expr {$ya1 + $bw}]
    set yb2 [expr {$oy + $hw - $boff}] ; set yb1 [expr {$yb2 - $bw}]
    # gate straps over the poly contacts, top and bottom, joined at both ends
    set gy1 [expr {$hw + 0.21}] ; set gy2 [expr {$hw + 0.385}]
    rect m1 [expr {$x0-0.655}] [expr {$oy+$gy1}] [expr {$xn+0.655}] [expr {$oy+$gy2}]
    rect m1 [expr {$x0-0.655}] [expr {$oy-$gy1}] [expr {$xn+0.655}] [expr {$oy-$gy2}]
    set gl [expr {$x0-0.465}] ; set gr [expr {$xn+0.465}]
    foreach gx [list $gl $gr] {
        rect m1 [expr {$gx-0.19}] [expr {$oy-$gy2}] [expr {$gx+0.19}] [expr {$oy+$gy2}]
    }
    via m1 [expr {$gl-0.19}] [expr {$oy-$gy2}] [expr {$gl+0.19}] [expr {$oy+$gy2}]
    via m2 [expr {$gl-0.19}] [expr {$oy-$gy2}] [expr {$gl+0.19}] [expr {$oy+$gy2}]
    riser $gn $gl $oy A $wg
    set rg 0
    if {$xn - $x0 > 40.0 && $yb1 - $ya2 >= 0.7} {
        # long straps are fed from both ends; the right column stays clear of the
        # bands, which pass it on metal2
        via m1 [expr {$gr-0.19}] [expr {$ya2+0.15}] [expr {$gr+0.19}] [expr {$yb1-0.15}]
        via m2 [expr {$gr-0.19}] [expr {$ya2+0.15}] [expr {$gr+0.19}] [expr {$yb1-0.15}]
        riser $gn $gr $oy A $wg
        set rg 1
    }
    set rd [expr {max($bx2 + 0.5, $rg ? $gr + $wg/2.0 + 0.5 : 0) + $wsd/2.0}]
    set rs [expr {$rd + $wsd + $sdgap}]
    if {$rg} {
        # fed from both ends: the source riser goes next to the right gate column and
        # the drain riser beyond it, so the gate and drain risers (gn and x on Mn) run
        # up with a source riser between them instead of side by side
        lassign [list $rs $rd] rd rs
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k*$p}]
        if {$k % 2 == 0} { set y1 $ya1 ; set y2 $ya2 } else { set y1 $yb1 ; set y2 $yb2 }
        via m1 [expr {$xk-0.13}] $y1 [expr {$xk+0.13}] $y2
    }
    rect m2 [expr {$x0-0.13}] $ya1 [expr {$rs+$wsd/2.0}] $ya2
    rect m2 [expr {$x0-0.13}] $yb1 [expr {$rd+$wsd/2.0}] $yb2
    set yac [expr {($ya1+$ya2)/2.0}] ; set ybc [expr {($yb1+$yb2)/2.0}]
    foreach {rx yc net term} [list $rs $yac $s S $rd $ybc $d D] {
        if {"$inst/$term" in $::JOINED} continue
        via m2 [expr {$rx-$wsd/2.0}] [expr {$yc-0.25}] [expr {$rx+$wsd/2.0}] [expr {$yc+0.25}]
        riser $net $rx $yc A $wsd
    }
    set ::MOSINFO($inst) [list $x0 $oy $gl $gy2 $rs $ya1 $ya2 $yac $wsd $bx1 $by1]
    # body: the ring's top side
    set yr [expr {$oy + $hw + ($pmos ? 0.83 : 0.785)}]
    set bxr $ox
    via m1 [expr {$bxr-0.19}] [expr {$yr-0.19}] [expr {$bxr+0.19}] [expr {$yr+0.19}]
    via m2 [expr {$bxr-0.19}] [expr {$yr-0.19}] [expr {$bxr+0.19}] [expr {$yr+0.19}]
    riser $b $bxr $yr A 0.38
    return [list [expr {max($rs, $rd) + $wsd/2.0 + 1.0}] $by1]
}

# Resistors in row B: n equal units side by side in one generator cell. chain: the
# units in series (m1 jumpers, alternately top and bottom), terminals a (first unit's
# foot) and b; units: the list of {top bottom} nets per unit (an array).
proc res {inst gen w l n x ybot mode nets} {
    set pl [place $inst $gen $x $ybot bot w $w l $l nx $n]
    lassign $pl ox oy bx1 by1 bx2 by2
    set p [expr {$w + 0.48}]
    set hl [expr {$l/2.0}]
    set yt [expr {$oy + $hl + 1.0}] ; set yb [expr {$oy - $hl - 1.0}]
    set ph [expr {min($w/2.0 - 0.05, 1.35)}]
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$ox + ($i - ($n-1)/2.0)*$p}] }
    if {$mode eq "chain"} {
        lassign $nets na nb
        for {set i 0} {$i < $n-1} {incr i} {
            set y [expr {$i % 2 == 0 ? $yt : $yb}]
            rect m1 [expr {[lindex $xs $i]-$ph}] [expr {$y-0.7}] [expr {[lindex $xs $i+1]+$ph}] [expr {$y+0.7}]
        }
        set x0 [lindex $xs 0]
        rect m1 [expr {$x0-0.25}] [expr {$yb-0.25}] [expr {$x0+0.25}] [expr {$yb+0.25}]
        stack $x0 $yb m4 ; riser $na $x0 $yb B 0.5
        set xl [lindex $xs end]
        if {$n % 2 == 0} {
            rect m1 [expr {$xl-0.25}] [expr {$yb-0.25}] [expr {$xl+0.25}] [expr {$yb+0.25}]
            stack $xl $yb m4 ; riser $nb $xl $yb B 0.5
        } else {
            set xt [expr {$bx2 + 0.6}]
            rect m1 [expr {$xl-$ph}] [expr {$yt-0.25}] [expr {$xt+0.25}] [expr {$yt+0.25}]
            stack $xt $yt m4 ; riser $nb $xt $yt B 0.5
        }
        return [expr {$bx2 + 1.8}]
    }
    foreach xi $xs pair $nets {
        lassign $pair nt nbt
        foreach net [list $nt $nbt] xh [list [expr {$xi+0.6}] [expr {$xi-0.6}]] yh [list $yt $yb] {
            if {$net in $::BARS} {
                head_tap $net $xi $yh
            } else {
                stack $xh $yh m4 ; riser $net $xh $yh B 0.5
            }
        }
    }
    return [expr {$bx2 + 1.5}]
}

# A resistor head taken straight up to its net's metal5 bar: via fields over the head's
# whole metal1 (2.6 x 1.8 um) up to metal4, one via4 onto the bar.
proc head_tap {net x y} {
    foreach lo {m1 m2 m3} {
        via $lo [expr {$x-1.3}] [expr {$y-0.9}] [expr {$x+1.3}] [expr {$y+0.9}]
    }
    via m4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    lappend ::BARTAPS($net) [list $x $y]
}

# A MIM coupler of m units in columns of up to MIM_NY: top plates joined in metal4
# and bottom plates in metal3 across the columns; one riser each: the bottom plate's
# from the first column's side (right, or left with flip 1, which mirrors the
# columns), the top plate's from the centre of the column topcol (0 .. end; with
# topcol - none: the top plates are joined to a neighbour's over the top).
proc mim {inst m side x ybot top bot {topcol 0} {flip 0}} {
    global MIM_NY
    set colw [expr {$side + 1.86}]
    set hpitch [expr {$side + 1.6}]
    set s [expr {$flip ? -1 : 1}]
    set cols {}
    set left $m ; set c 0 ; set cx [expr {$x + $colw/2.0}]
    while {$left > 0} {
        set ny [expr {min($left, $MIM_NY)}]
        set pl [place ${inst}_$c sky130_fd_pr__cap_mim_m3_1 [expr {$cx - $colw/2.0}] $ybot bot w $side l $side nx 1 ny $ny]
        lassign $pl ox oy bx1 by1 bx2
        set oxr $ox
        if {$flip} {
            select cell ${inst}_$c ; sideways ; select clear
            set ox [expr {$bx1 + $bx2 - $ox}]
        }
        set hh [expr {$ny*$hpitch/2.0}]
        set dy [expr {$ybot + 1.5 + $hh - $oy}]
        shift ${inst}_$c 0 $dy
        set oy [expr {$oy + $dy}]
        lappend cols [list $ox [expr {$oy - $hh}] [expr {$oy + $hh}]]
        set left [expr {$left - $ny}] ; incr c
        set cx [expr {$cx + $colw + 2.0}]
    }
    # joins: top plates over the top ends (metal4), bottom plates as one metal3 field
    lassign [lindex $cols 0] ox0 yb0 yt0
    lassign [lindex $cols end] oxn
    set ytop 0
    foreach col $cols { lassign $col ox yb yt ; set ytop [expr {max($ytop, $yt)}] }
    foreach col $cols {
        lassign $col ox yb yt
        rect m4 [expr {$ox-$s*0.99}] [expr {($yb+$yt)/2.0}] [expr {$ox-$s*0.47}] [expr {$ytop+1.5}]
    }
    set ex [list [expr {$ox0-$s*0.99}] [expr {$ox0-$s*0.47}] [expr {$oxn-$s*0.99}] [expr {$oxn-$s*0.47}]]
    set ::MIMTOP($inst) [list [tcl::mathfunc::min {*}$ex] [expr {$ytop+0.9}] [tcl::mathfunc::max {*}$ex] [expr {$ytop+1.5}]]
    rect m4 {*}$::MIMTOP($inst)
    if {[llength $cols] > 1} {
        rect m3 [expr {$ox0}] [expr {$yb0+0.6}] [expr {$oxn}] [expr {$yb0+1.6}]
    }
    # risers: the top plate's drawn down from its column's centre (a column of one
    # unit has no stub of its own), the bottom plate's from its column's stripe
    if {$topcol ne "-"} {
        lassign [lindex $cols $topcol] oxt ybt ytt
        set xt [expr {$oxt-$s*0.73}]
        rect m4 [expr {$xt-0.26}] [expr {$ybt-0.8}] [expr {$xt+0.26}] [expr {($ybt+$ytt)/2.0}]
        riser $top $xt [expr {$yb0-0.5}] B 0.52
    }
    set xb [expr {$ox0 + $s*($side/2.0 + 0.93 - 0.26)}]
    rect m4 [expr {$xb-0.26}] [expr {$yb0-0.8}] [expr {$xb+0.26}] $yb0
    riser $bot $xb [expr {$yb0-0.5}] B 0.52
    return [expr {$oxr + $colw/2.0 + 2.5}]
}

# A deep n-well under a device cell, so its p-well is its own: the kit's generator draws
# the well, its n-well ring and the ring's n-tap in local interconnect; the tap is tied
# to vdd by a riser from the middle of the ring's left side, under the channel.
proc dnw {inst} {
    global DNW_D
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set x1 [expr {$bx1/200.0 - $DNW_D}] ; set y1 [expr {$by1/200.0 - $DNW_D}]
    set x2 [expr {$bx2/200.0 + $DNW_D}] ; set y2 [expr {$by2/200.0 + $DNW_D}]
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    sky130::deep_nwell_draw
    set xv [expr {$x1 - 0.03}] ; set yv [expr {($y1 + $y2)/2.0}]
    rect locali [expr {$xv-0.25}] [expr {$yv-0.25}] [expr {$xv+0.25}] [expr {$yv+0.25}]
    rect viali [expr {$xv-0.13}] [expr {$yv-0.13}] [expr {$xv+0.13}] [expr {$yv+0.13}]
    via m1 [expr {$xv-0.25}] [expr {$yv-0.25}] [expr {$xv+0.25}] [expr {$yv+0.25}]
    via m2 [expr {$xv-0.25}] [expr {$yv-0.25}] [expr {$xv+0.25}] [expr {$yv+0.25}]
    riser vdd $xv $yv A 0.5
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------------------
# The drawing
# ---------------------------------------------------------------------------
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir build/layout
load elm_core -silent
select top cell

# channel: track centres from y = 0 up
lassign [channel $TRACKS $TRACK_GAP] TY y
set YA [expr {-2.5}]
set YB [expr {$y + 2.0}]

# row A, left to right: switches under the array, replica tap, sink and follower,
# clamp, pair, Mp's tap diode and its sink, head, C_S beside the stack. Columns: D G
# S B nets, then the widths of the drain/source risers and of the gate risers, the
# gap between the drain and source risers and the gap to the next device (the clamp's x and gn risers and
# Mn's x riser and Mp's gp riser kept 3 um apart: they run side by side up the
# channel and their coupling is Miller-multiplied at the input).
set JOINED {xmcl/S}   ;# terminals joined inside row A (below), with no riser
set cx 0.0
foreach {inst gen size d gg s b wsd wg sdgap after} [list \
    xs1  nfet_01v8     $S1  n2   g1   fbk  vss 0.4 0.38 1.0 1.5 \
    xs0  nfet_01v8     $S0  n1   g0   fbk  vss 0.4 0.38 1.0 1.5 \
    xmq1 nfet_01v8_lvt $MQ1 pg   vbn  vss  vss 0.4 0.38 1.0 1.5 \
    xmq2 pfet_01v8_lvt $MQ2 pg   pg   vdd  vdd 0.4 0.38 1.0 1.5 \
    xmrp pfet_01v8_lvt $MRP stap pg   vdd  vdd 0.4 0.38 1.0 9.0 \
    xmrs nfet_01v8_lvt $MRS stap stap sref sref 0.4 0.38 1.0 6.0 \
    xmrn nfet_01v8_lvt $MRN sref sref vss  vss 0.4 0.38 1.0 1.5 \
    xmsk nfet_01v8_lvt $MSK fb   vbs  vss  vss 1.0 0.38 1.0 6.0 \
    xmsf nfet_01v8_lvt $MSF vdd  gsf  fb   fb  1.0 0.38 1.0 6.0 \
    xmcl nfet_01v8_lvt $MCL x    x    gn   vss 0.4 0.38 3.0 1.5 \
    xmn  nfet_01v8_lvt $MN  x    gn   vss  vss 1.0 0.6 1.0 3.0 \
    xmp  pfet_01v8_lvt $MP  x    gp   hs   hs  1.0 0.6 1.0 1.5 \
    xmpr pfet_01v8_lvt $MPR ptap ptap pr   pr  0.4 0.38 1.0 1.5 \
    xmpk nfet_01v8_lvt $MPK ptap vbn  vss  vss 0.4 0.38 1.0 1.5 ] {
    lassign [mos $inst sky130_fd_pr__$gen $size [expr {$cx + 0.5}] $YA $d $gg $s $b $wsd $wg $sdgap] cx
    set cx [expr {$cx + $after}]
}
# the follower and its replica each over a deep n-well of its own (bodies on fb and sref)
foreach inst {xmrs xmsf} {
    lassign [dnw $inst] x1 y1 x2 y2
    puts [format "deep n-well %s: %.1f x %.1f um" $inst [expr {$x2-$x1}] [expr {$y2-$y1}]]
}
# The clamp's source (gn) joins Mn's left gate column in metal2 inside row A, under
# the clamp's drain riser, instead of by a riser of its own up the channel: one
# gn riser less beside the x risers.
lassign $MOSINFO(xmcl) -> -> -> -> crs cya1 cya2 cyac cw
lassign $MOSINFO(xmn) -> noy ngl ngy2 -> -> -> -> ->
if {$cya1 < $noy - $ngy2 || $cya2 > $noy + $ngy2} {
    error "the clamp's source band does not meet Mn's gate column: join it another way"
}
rect m2 [expr {$crs - $cw/2.0}] $cya1 [expr {$ngl + 0.19}] $cya2

# A device drawn as rows of fingers under one another, each row its own generator
# cell from x, the first row's top at y (row A's top unless given); size is {w l
# fingers-a-row rows}. Returns the x after the rows.
proc rows {inst gen size x d gn s b wsd wg gap {y ""}} {
    lassign $size w l nf nrows
    if {$y eq ""} { set y $::YA }
    for {set i 0} {$i < $nrows} {incr i} {
        lassign [mos $inst$i sky130_fd_pr__$gen [list $w $l $nf] [expr {$x + 0.5}] $y $d $gn $s $b $wsd $wg] cx ybot
        set y [expr {$ybot - $gap}]
    }
    return $cx
}

# Mh in rows, since a finger wider than 20 um would put its middle too far from the
# ring's n-tap (latch-up rule LU.3)
set cx [expr {[rows xmh pfet_01v8_lvt $MH $cx hs vbp vdd vdd 1.0 0.38 2.0] + 1.5}]

# C_S in rows (gate hs; drain, source and body vss)
set cx [rows xcs nfet_01v8 $CS $cx vss hs vss vss 1.0 2.0 1.0]

# Draw the sink's gate filter cap in rows under the sink (gate vbs; drain, source and
# body vss), its cell 2 um right of the sink's, so that its risers run up through the
# sink clear of the sink's own. A cell's box reaches 0.265 um left of the x it is
# placed at, and rows places at x + 0.5.
lassign $MOSINFO(xmsk) -> -> -> -> -> -> -> -> -> kx1 ky1
rows xcfs nfet_01v8 $MCF [expr {$kx1 + 2.0 + 0.265 - 0.5}] vss vbs vss vss 0.4 0.38 1.0 [expr {$ky1 - 1.5}]

# row B, left to right: resistor array over the switches, follower coupler and its
# gate resistor, Mp's tap drop, Mn's self-bias (x end first, gn end over Mn), then
# over the pair Ccp (gp riser from its first column's right side, by Mp's gate),
# Rgp and Ccn mirrored (gn riser from its first column's left side), then the hold
# resistor, C_F, switch-gate resistors, C_L
set bx 0.0
set units {}
foreach u $RU_ORDER {
    lappend units [dict get {D {vss vss} B {rba rbb} L {x xl} F0 {nf fbk} F1 {nf n1} F2 {nf n2}} $u]
}
set bx [res xru sky130_fd_pr__res_high_po_2p85 2.85 $RU_L [llength $RU_ORDER] $bx $YB units $units]
proc segs {len} { global SEG_L ; return [expr {max(1, int(ceil($len / double($SEG_L) - 1e-9)))}] }
set bx [mim xcsf $CSF_M $CSF_W [expr {$bx + 1.0}] $YB x gsf]
proc xhigh {w} { return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]] }
set bx [res xrgs [xhigh $RGS_W] $RGS_W [expr {$RGS_L/[segs $RGS_L]}] [segs $RGS_L] $bx $YB chain {stap gsf}]
set bx [res xrfs [xhigh $RFS_W] $RFS_W [expr {$RFS_L/[segs $RFS_L]}] [segs $RFS_L] $bx $YB chain {vbn vbs}]
set bx [res xrd sky130_fd_pr__res_high_po_2p85 2.85 $RU_L 2 $bx $YB chain {vdd pr}]
set bx [res xrgn sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {$RGN_L/[segs $RGN_L]}] [segs $RGN_L] $bx $YB chain {x gn}]
set bx [mim xccp $CCP_M $MIM_W [expr {$bx + 1.0}] $YB in gp -]
set bx [res xrgp sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {$RGP_L/[segs $RGP_L]}] [segs $RGP_L] $bx $YB chain {gp ptap}]
set bx [mim xccn $CCN_M $MIM_W [expr {$bx + 1.0}] $YB in gn 0 1]
# the input couplers' top plates (`in`) joined over Rgp
rect m4 [lindex $MIMTOP(xccp) 2] [lindex $MIMTOP(xccp) 1] [lindex $MIMTOP(xccn) 0] [lindex $MIMTOP(xccn) 3]
set bx [res xrhold sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {$RHOLD_L/[segs $RHOLD_L]}] [segs $RHOLD_L] $bx $YB chain {nf vss}]
set bx [mim xcf $CF_M $MIM_W [expr {$bx + 1.0}] $YB fb nf]
set bx [res xrg0 sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {$RG0_L/[segs $RG0_L]}] [segs $RG0_L] $bx $YB chain {rf0 g0}]
set bx [res xrg1 sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {$RG1_L/[segs $RG1_L]}] [segs $RG1_L] $bx $YB chain {rf1 g1}]
set bx [mim xcl $CL_M $MIM_W [expr {$bx + 1.0}] $YB xl vss]

# risers and tracks
risers_up
check_apart
risers_down
check_apart
dict for {key sp} $SPAN { puts [format "track %-8s %7.1f .. %7.1f" $key [lindex $sp 0] [lindex $sp 1]] }
set XL 1e9 ; set XR -1e9
dict for {key sp} $SPAN {
    lassign $sp a b ty tw
    set XL [expr {min($XL,$a)}] ; set XR [expr {max($XR,$b)}]
}
# vss tracks are joined at both ends of the channel; every port is labelled on its track
set vssy {}
dict for {key sp} $SPAN {
    lassign $sp a b ty tw
    set net [lindex [split $key /] 0]
    if {$net eq "vss"} continue
    rect m2 $a [expr {$ty-$tw/2.0}] $b [expr {$ty+$tw/2.0}]
    if {$net in {in fbk fb rf0 rf1 vbp vbn vdd vss}} {
        box [ongrid $a]um [ongrid [expr {$ty-$tw/2.0}]]um [ongrid [expr {$a+0.5}]]um [ongrid [expr {$ty+$tw/2.0}]]um
        label $net c metal2
    }
}
# the vss tracks, shields included, run the whole channel
foreach t $TY {
    lassign $t net ty tw
    if {$net ne "vss"} continue
    lappend vssy $ty
    rect m2 [expr {$XL-2.0}] [expr {$ty-$tw/2.0}] [expr {$XR+2.0}] [expr {$ty+$tw/2.0}]
}
box [ongrid [expr {$XL-2.0}]]um [ongrid [expr {[lindex $vssy 0]-0.5}]]um [ongrid [expr {$XL-1.5}]]um [ongrid [expr {[lindex $vssy 0]+0.5}]]um
label vss c metal2
set ylo [tcl::mathfunc::min {*}$vssy] ; set yhi [tcl::mathfunc::max {*}$vssy]
rect m3 [expr {$XL-2.0}] $ylo [expr {$XL-1.2}] $yhi
rect m3 [expr {$XR+1.2}] $ylo [expr {$XR+2.0}] $yhi
foreach yv $vssy {
    via m2 [expr {$XL-2.0}] [expr {$yv-0.3}] [expr {$XL-1.2}] [expr {$yv+0.3}]
    via m2 [expr {$XR+1.2}] [expr {$yv-0.3}] [expr {$XR+2.0}] [expr {$yv+0.3}]
}

# R_B's bars, out to their pins at the left edge. R_B's path each end, estimated with the
# kit's extraction values (metal5 0.029 ohm/sq; a cut of via1 4.5, via2 or via3 3.41, via4
# 0.38 ohm; its high corner in brackets): a head's 40 via1, 24 via2, 24 via3 and one via4
# cut 0.78 (1.93), eight heads in parallel 0.10 (0.24); the bar from its pin to eight equal
# taps 5-45 um out 0.15 (0.18). rba and rbb together 0.5 (0.8) ohm, under R41's 1 ohm.
foreach net $BARS {
    set xs {}
    foreach tap $BARTAPS($net) { lassign $tap x y ; lappend xs $x }
    set xe [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
    rect m5 [expr {$XL-2.0}] [expr {$y-$BAR_W/2.0}] $xe [expr {$y+$BAR_W/2.0}]
    box [ongrid [expr {$XL-2.0}]]um [ongrid [expr {$y-$BAR_W/2.0}]]um [ongrid [expr {$XL-1.0}]]um [ongrid [expr {$y+$BAR_W/2.0}]]um
    label $net c metal5
}

select top cell
set bb [box values]
cd build/layout
save elm_core
gds write elm_core.gds
# the last line, which `make layout` looks for: the drawing was written
puts [format "elm_core: %.1f x %.1f um" [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}]]
quit -noprompt
