# elm_bias layout

# ---------------------------------------------------------------------------
# Sizes (design/bias.spice states the reasons): w, l, fingers
# ---------------------------------------------------------------------------
# The 1:2 core, one NU a cell, left to right: D dummy (every terminal on vss, dropped
# by LVS), A = M1 (diode, vbn), B = M2 (source on rba). A and B both centre on the
# middle of the row.
set NU_ORDER {D B A B B A B B A B B A B D}
set UP 1.78      ;# cell pitch: neighbours share a ring side
# Row, left to right after the core: instance, device, size, gate, source (and body),
# drain (one net, or one a drain stripe), gap to the next (um).
set ROW {
  xp12     pfet_01v8_lvt {20 0.35 8}  lpi  vdd {vbn d2 d2 vbn} 1.2
  xpa      pfet_01v8_lvt {2 0.35 1}   na   vdd na   1.2
  xpb      pfet_01v8_lvt {2 0.35 1}   na   vdd lpo  1.2
  xma      nfet_01v8_lvt {0.7 0.35 1} d2   vss na   1.2
  xmb      nfet_01v8_lvt {0.7 0.35 1} vbn  vss lpo  5.0
  xoff_d2  nfet_01v8     {1 0.15 1}   enb  vss d2   1.2
  xoff_vbn nfet_01v8     {1 0.15 1}   enb  vss vbn  1.2
  xoff_sx  nfet_01v8     {0.42 0.15 1} enb vss sx   1.2
  xoff_lpo pfet_01v8     {1 0.15 1}   en   vdd lpo  1.2
  xoff_lpi pfet_01v8     {1 0.15 1}   en   vdd lpi  1.2
  xoff_vbp pfet_01v8     {1 0.15 1}   en   vdd vbp  3.0
  xinvn    nfet_01v8     {0.42 0.15 1} en  vss enb  1.2
  xinvp    pfet_01v8     {0.84 0.15 1} en  vdd enb  3.0
  xmsu_sen nfet_01v8_lvt {2 0.35 1}   vbn  vss sx   1.2
  xmsu_pu  pfet_01v8     {0.42 8 1}   enb  vdd sx   1.2
  xmstart  nfet_01v8     {1 1 1}      sx   vss lpi  3.0
  xm3      nfet_01v8_lvt {3.5 0.35 1} vbn  vss vbp  1.2
  xp3      pfet_01v8_lvt {20 0.35 2}  vbp  vdd vbp  3.0
  xco      pfet_01v8_lvt {20 2.5 8}   lpi  vdd vdd  0.0
}
# Channel tracks (metal2), bottom to top, with widths (um). vss is the lowest, so the
# landing's riser meets it without crossing another track.
set TRACKS {vss 2.0 vbn 0.6 d2 0.6 na 0.6 lpo 0.6 lpi 0.6 vbp 0.6 sx 0.6 enb 0.6 en 0.6 vdd 2.0}
set TRACK_GAP 0.6
set PORTS {en vbp vbn lpo lpi vdd vss}
set RBA_W 5.0   ;# rba bar (metal3 and metal4)
set VSS_W 3.0   ;# M1's source bar (metal3)

source [file join [file dirname [info script]] draw.tcl]

set RISERS {}
proc riser {net x y w} { lappend ::RISERS [list $net $x $y $w] }

# A MOS in its guard ring, the ring's left side at x and its top at YA. The source band
# (metal2, across the middle of a single finger, low on several) runs left over the
# ring's left side and joins it, so the body is the source; each drain net's band runs
# right past the ring. The top gate pads are strapped and taken up from the first.
# Returns the x where the next device may start.
proc mos {inst gen size x g s d gap} {
    global YA
    if {$s ni {vdd vss}} { error "$inst: the ring is tied to the source, which is $s" }
    lassign $size w l nf
    lassign [place $inst sky130_fd_pr__$gen $x $YA top w $w l $l nf $nf viagl 100] ox oy
    set p [expr {max($l + 0.29, 0.48)}]
    set x0 [expr {$ox - $nf*$p/2.0}]
    set hw [expr {$w/2.0}]
    set rr [expr {2*$ox - $x}]
    if {[llength $d] == 1} { set d [lrepeat [expr {($nf+1)/2}] $d] }
    set dn {}
    foreach n $d { if {$n ni $dn} { lappend dn $n } }
    # bands
    if {$nf == 1} {
        set h [expr {min(0.5, max(0.34, $w - 0.2))}]
        set band(src) [list [expr {$oy-$h/2.0}] [expr {$oy+$h/2.0}]]
        set band(d:$dn) $band(src)
    } else {
        set band(src) [list [expr {$oy-$hw+1.0}] [expr {$oy-$hw+2.0}]]
        set j 0
        foreach n $dn {
            set yt [expr {$oy+$hw-1.0-$j*1.4}]
            set band(d:$n) [list [expr {$yt-1.0}] $yt]
            incr j
        }
    }
    # stripes onto their bands
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k*$p}]
        set key [expr {$k % 2 == 0 ? "src" : "d:[lindex $d [expr {$k/2}]]"}]
        lassign $band($key) y1 y2
        via m1 [expr {$xk-0.13}] $y1 [expr {$xk+0.13}] $y2
        lappend xs($key) $xk
    }
    # source band, joined to the ring
    lassign $band(src) y1 y2
    set xr [expr {$x - 0.45}]
    rect m2 [expr {$xr-0.2}] $y1 [expr {[lindex $xs(src) end]+0.13}] $y2
    via m1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    via m2 [expr {$xr-0.2}] $y1 [expr {$xr+0.2}] $y2
    riser $s $xr [expr {($y1+$y2)/2.0}] 0.4
    # drain bands
    set xr [expr {$rr + 0.45}]
    foreach n $dn {
        lassign $band(d:$n) y1 y2
        rect m2 [expr {[lindex $xs(d:$n) 0]-0.13}] $y1 [expr {$xr+0.2}] $y2
        via m2 [expr {$xr-0.2}] $y1 [expr {$xr+0.2}] $y2
        riser $n $xr [expr {($y1+$y2)/2.0}] 0.4
        set xr [expr {$xr + 0.8}]
    }
    # gate
    set gy1 [expr {$oy+$hw+0.21}] ; set gy2 [expr {$oy+$hw+0.385}]
    set xg0 [expr {$x0 + $p/2.0}] ; set xgn [expr {$x0 + ($nf-0.5)*$p}]
    set ys [expr {$YA + 0.55}]
    rect m1 [expr {$xg0-0.14}] $gy1 [expr {$xgn+0.14}] $gy2
    # the bottom pads too: a lone pad is under metal1's minimum area
    rect m1 [expr {$xg0-0.2}] [expr {$oy-$hw-0.435}] [expr {$xgn+0.2}] [expr {$oy-$hw-0.16}]
    rect m1 [expr {$xg0-0.14}] $gy1 [expr {$xg0+0.14}] $ys
    stack $xg0 $ys m3
    riser $g $xg0 $ys 0.38
    return [expr {$xr - 0.6 + $gap}]
}

# ---------------------------------------------------------------------------
# The drawing
# ---------------------------------------------------------------------------
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir build/layout
load elm_bias -silent
select top cell

set XL 0.0
set YA 0.0

# core array
set UX {}
set k 0
foreach u $NU_ORDER {
    # the ring's metal1 and contacts on the dummies only, where neighbours' would clash
    lassign [place xnu$k sky130_fd_pr__nfet_01v8_lvt [expr {$XL + 2.0 + $k*$UP}] $YA top \
        w 7 l 0.35 nf 1 viagt [expr {$u eq "D" ? 100 : 0}]] ox oy
    lappend UX $ox
    incr k
}
set UY $oy
set xsrc -0.32 ; set xdrn 0.32   ;# stripes from a cell's centre
# bars under the array: rba (nearer) and M1's source bar
set rba_y2 [expr {$UY - 4.9}] ; set rba_y1 [expr {$rba_y2 - $RBA_W}]
set vss_y2 [expr {$rba_y1 - 1.0}] ; set vss_y1 [expr {$vss_y2 - $VSS_W}]
set XA [expr {[lindex $UX end] + 0.865}]
foreach ox $UX u $NU_ORDER {
    set xs [expr {$ox + $xsrc}] ; set xd [expr {$ox + $xdrn}]
    set yb [expr {$UY - 3.5}] ; set yt [expr {$UY + 3.5}]
    via m1 [expr {$xs-0.14}] $yb [expr {$xs+0.14}] $yt
    if {$u eq "D"} {
        # dummy: gate to source, gate to ring, source and drain down to the vss bar
        via m1 [expr {$xd-0.14}] $yb [expr {$xd+0.14}] $yt
        rect m1 [expr {$xs-0.14}] [expr {$UY-3.89}] $ox [expr {$UY-3.45}]
        rect m1 [expr {$ox-0.155}] [expr {$UY+3.66}] [expr {$ox+0.155}] [expr {$UY+4.2}]
        foreach xx [list $xs $xd] {
            rect m2 [expr {$xx-0.14}] $vss_y1 [expr {$xx+0.14}] $yb
            via m2 [expr {$xx-0.14}] $vss_y1 [expr {$xx+0.14}] $vss_y2
        }
        continue
    }
    # drain up to its riser
    set net [expr {$u eq "A" ? "vbn" : "d2"}]
    via m1 [expr {$xd-0.13}] $yb [expr {$xd+0.13}] $yt
    rect m2 [expr {$xd-0.13}] $yt [expr {$xd+0.13}] [expr {$UY+4.5}]
    via m2 [expr {$xd-0.2}] [expr {$UY+4.5}] [expr {$xd+0.2}] [expr {$UY+5.0}]
    riser $net $xd [expr {$UY+4.75}] 0.4
    if {$u eq "A"} {
        # M1: diode, source down under the rba bar to the vss bar
        rect m1 [expr {$xd-0.13}] [expr {$UY+3.45}] [expr {$xd+0.13}] [expr {$UY+3.75}]
        rect m2 [expr {$xs-0.14}] [expr {$UY-3.8}] [expr {$xs+0.14}] $yb
        rect m2 [expr {$ox-0.6}] $vss_y1 [expr {$ox+0.6}] [expr {$UY-3.75}]
        via m2 [expr {$ox-0.6}] $vss_y1 [expr {$ox+0.6}] $vss_y2
    } else {
        # M2: source stripe up to a metal3 plate that runs down into the rba bar
        via m2 [expr {$xs-0.14}] $yb [expr {$xs+0.14}] $yt
        rect m3 [expr {$ox-0.69}] [expr {$rba_y2-0.5}] [expr {$ox+0.69}] $yt
    }
}
# gate straps over the active cells' pads, top and bottom
set ga [expr {[lindex $UX 1]-0.155}] ; set gb [expr {[lindex $UX end-1]+0.155}]
rect m1 $ga [expr {$UY+3.66}] $gb [expr {$UY+3.89}]
rect m1 $ga [expr {$UY-3.89}] $gb [expr {$UY-3.66}]
# rba bar, metal3 under metal4. Path from the pin to the local interconnect of the eight
# M2 sources, with the sheet and via values of the kit's Magic extraction (sky130A.tech,
# nominal; its high corner in brackets):
#   each M2: mcon x19 0.49, via1 x21 0.21, via2 x17 0.20, plate 0.13: 1.03 (2.55) ohm
#   the eight on the bar (m3 || m4 0.0235 ohm/sq, 5 um wide, taps 4-24 um out): 0.18 (0.38) ohm
via m3 $XL $rba_y1 $XA $rba_y2
box [ongrid $XL]um [ongrid $rba_y1]um [ongrid [expr {$XL+0.5}]]um [ongrid $rba_y2]um
label rba c metal3
# M1's source bar, out to the landing at the left edge under the rba pin; the top level
# lands R_B's cold end (the core's rbb) there, and the cell's other vss joins there only
rect m3 $XL $vss_y1 $XA $vss_y2

# row
set cx [expr {$XA + 0.11 + 2.5}]
foreach {inst gen size g s d gap} $ROW {
    set cx [mos $inst $gen $size $cx $g $s $d $gap]
}
set XR $cx

# channel: track centres from above the row
set TY {}
set y [expr {$YA + 1.3}]
foreach {net tw} $TRACKS {
    set y [expr {$y + $tw/2.0}]
    dict set TY $net [list $y $tw]
    set y [expr {$y + $tw/2.0 + $TRACK_GAP}]
}
set YTOP [expr {$y - $TRACK_GAP}]

# risers: metal3 straight up to the net's track, via2 onto it
set SPAN [dict create]
set SHAPES {}
foreach rz $RISERS {
    lassign $rz net x y w
    lassign [dict get $TY $net] ty tw
    set h [expr {max($w/2.0, 0.19)}]
    rect m3 [expr {$x-$w/2.0}] $y [expr {$x+$w/2.0}] $ty
    via m2 [expr {$x-$h}] [expr {$ty-$tw/2.0}] [expr {$x+$h}] [expr {$ty+$tw/2.0}]
    lappend SHAPES [list $net [expr {$x-$h}] [expr {$y-0.25}] [expr {$x+$h}] [expr {$ty+$tw/2.0}]]
    if {[dict exists $SPAN $net]} {
        lassign [dict get $SPAN $net] a b
        dict set SPAN $net [list [expr {min($a,$x-$h)}] [expr {max($b,$x+$h)}]]
    } else {
        dict set SPAN $net [list [expr {$x-$h}] [expr {$x+$h}]]
    }
}
# self-check: risers of different nets keep 0.3 um apart
set clash 0
set ns [llength $SHAPES]
for {set i 0} {$i < $ns} {incr i} {
    lassign [lindex $SHAPES $i] na ax1 ay1 ax2 ay2
    for {set j [expr {$i+1}]} {$j < $ns} {incr j} {
        lassign [lindex $SHAPES $j] nb bx1 by1 bx2 by2
        if {$na ne $nb && $ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
            puts "CLASH $na ($ax1 $ay1) $nb ($bx1 $by1)"
            incr clash
        }
    }
}
if {$clash} { error "elm_bias: $clash riser clashes" }

# tracks; ports run to the left edge, supplies the whole width, every port labelled there
dict for {net t} $TY {
    lassign $t ty tw
    lassign [dict get $SPAN $net] a b
    if {$net in $PORTS} { set a $XL }
    if {$net in {vdd vss}} { set b $XR }
    rect m2 $a [expr {$ty-$tw/2.0}] $b [expr {$ty+$tw/2.0}]
    if {$net in $PORTS} {
        box [ongrid $XL]um [ongrid [expr {$ty-$tw/2.0}]]um [ongrid [expr {$XL+0.5}]]um [ongrid [expr {$ty+$tw/2.0}]]um
        label $net c metal2
    }
}
# the landing's riser: metal2 from M1's source bar up to the vss track
lassign [dict get $TY vss] ty tw
via m2 $XL $vss_y1 [expr {$XL+1.0}] $vss_y2
rect m2 $XL $vss_y1 [expr {$XL+1.0}] $ty

select top cell
set bb [box values]
cd build/layout
save elm_bias
gds write elm_bias.gds
# the last line, which `make` looks for: the drawing was written
puts [format "elm_bias: %.1f x %.1f um" [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}]]
quit -noprompt
