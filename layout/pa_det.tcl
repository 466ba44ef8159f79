# SIZES
# They must match cells/pa_det.sp. Long resistors are drawn as upright pieces in series, an even
# number, joined alternately at their bottoms and their feet, so that both ends sit at the top.
set tap_cap    {2.9 2.9}       ;# Xct, Xcr w l
set base_res   {0.5 39 2}      ;# Xrbd, Xrbr w l pieces
set top_res    {0.5 62 4}      ;# Xrt w l pieces
set bottom_res {0.5 132 6}     ;# Xrb w l pieces
set mid_cap    {18 18}         ;# Xcm w l
set hold_cap   {8 8}           ;# Xchd, Xchr w l
set filter_res {0.5 3.6}       ;# Xrfd, Xrfr w l
set filter_cap {18 18}         ;# Xcfd, Xcfr w l
set header     {4 0.45}        ;# XMh w l
set pulldown   {1 0.45}        ;# XMpdd, XMpdr w l

# Follower row, left to right between two dummies: d is the detector (Xqda..Xqdd on bd and idet),
# r the replica (Xqra..Xqrd on br and idet_ref). Both sides have their centroid on the row's centre.
set order {d r r d d r r d}

# RULES AND PITCHES
set pitch 5.8                  ;# npn13G2 rings may overlap (npnG2.f)
set hold_gap 2.0               ;# hold cap to filter resistor, TopMetal1 1.64 apart (TM1.b)
set filter_gap 1.4
set track 0.6
set track_gap 0.6

set work build/layout/pa_det
set drawn_cell pa_det
source layout/drawing.tcl
file mkdir $work build/gds

# An inner net's name, so that the extraction keeps it for the benches' probes
proc name {net layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net c $layer
}

# Tracks: a Metal4 riser from below (rise) or a drop from above (drop), with Via3 on a Metal3 track
# and Via4 on a Metal5 one.
proc rise {net x1 y x2} {
    global track_y track_metal
    set t $track_y($net)
    r metal4 $x1 $y $x2 [expr {$t + 0.3}]
    set via [expr {$track_metal($net) eq "metal5" ? "via4" : "via3"}]
    r $via $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.2}]
}
proc drop {net x1 y x2} {
    global track_y
    set t $track_y($net)
    r metal4 $x1 [expr {$t - 0.3}] $x2 $y
    r via3 $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.2}]
}

# A resistor's end: its Metal2 pad up to Metal4, 0.4 um wide
proc end_stack {x y} {
    r metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.37}]
    r via2 [expr {$x - 0.1}] [expr {$y + 0.085}] [expr {$x + 0.1}] [expr {$y + 0.285}]
    r via3 [expr {$x - 0.1}] [expr {$y + 0.085}] [expr {$x + 0.1}] [expr {$y + 0.285}]
    r metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.37}]
}

# Resistor pieces hanging from a row of feet at y top: the first net rises from the first
# piece's foot, the second from the last piece's, and the pieces are joined alternately at their
# bottoms and their feet. Returns the x after the last piece.
proc hanging {x top w l pieces a b} {
    set piece [expr {$l / double($pieces)}]
    set dev [device rppd w $w l $piece bar 0 guard 0 wmin 0.5 lmin 0.5]
    set hw [expr {max($w / 2.0 - 0.07, 0.18)}]
    set step [expr {$w + 1.2}]
    set yr [expr {$top - 0.425 - $piece / 2.0}]
    set foot [expr {$top - 0.37}]
    set bottom [expr {$yr - $piece / 2.0 - 0.425}]
    for {set i 0} {$i < $pieces} {incr i} {
        place [lindex $dev 0] $x $yr
        foreach y [list $foot $bottom] {
            r metal2 [expr {$x - $hw - 0.1}] $y [expr {$x + $hw + 0.1}] [expr {$y + 0.37}]
        }
        if {$i == 0 || $i == $pieces - 1} {
            set net [expr {$i == 0 ? $a : $b}]
            end_stack $x $foot
            rise $net [expr {$x - 0.2}] $foot [expr {$x + 0.2}]
        }
        if {$i < $pieces - 1} {
            set y [expr {$i % 2 == 0 ? $bottom : $foot}]
            r metal2 $x $y [expr {$x + $step}] [expr {$y + 0.37}]
        }
        set x [expr {$x + $step}]
    }
    return $x
}

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "pa_det.tcl: PDK_ROOT must name the folder that holds ihp-sg13g2"
    exit 1
}
load pa_det -force
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load pa_det

# FLOORPLAN
# The follower row lies along y = 0 with vcc above it on Metal3 and the emitter buses above that on
# Metal5. The hold and filter parts stand above the buses, mirrored about the row's centre. Below
# the row run the tracks (bd, mid, top, br, gnd) with the divider and the base feeds hanging under
# them. The taps stand at the left edge, which faces the output line. gnd and pd come down two
# Metal4 spines at the right edge.
set columns [expr {[llength $order] + 2}]
set xc [expr {($columns - 1) * $pitch / 2.0}]
set row_right [expr {($columns - 1) * $pitch + 3.35}]
set vcc_bus  {4.2 5.2}
set idet_bus {6.4 7.4}
set iref_bus {8.0 9.0}
# The base tracks run on Metal5, where they load the tap least, with mid and top between them so that
# the tap's swing on bd does not couple into br. Side by side on Metal3 they shared 4.2 fF, half of
# Xcr.
set ty -4.0
foreach net {bd mid top br gnd} {
    set track_metal($net) [expr {$net in {bd br} ? "metal5" : "metal3"}]
    set track_y($net) [expr {$ty - $track / 2}]
    set ty [expr {$ty - $track - $track_gap}]
}
set feet [expr {$ty - 0.1}]
set ch_half [expr {[lindex $hold_cap 0] / 2.0 + 0.6}]
set cf_half [expr {[lindex $filter_cap 0] / 2.0 + 0.6}]
set filter_right [expr {$xc + 0.8 + 2 * $ch_half + $hold_gap + $filter_gap + 2 * $cf_half}]
set x_pulldown [expr {$filter_right + 1.8}]
set gnd_spine [expr {$x_pulldown + 5.1}]
set pd_spine  [expr {$gnd_spine + 1.6}]
set right_edge [expr {$pd_spine + 1.2}]

# FOLLOWERS
# Collectors rise on Metal2 to the vcc bus. Each emitter climbs to Metal4 and a Metal4 stub takes it
# up to its own bus; each base goes down on Metal2 to its own track. A side's stubs and feeds are
# drawn alike at every column.
dummy 0 0 -1
dummy [expr {($columns - 1) * $pitch}] 0 1
set k 1
foreach side $order {
    set x [expr {$k * $pitch}]
    hbt $x 0
    collector_pad $x 0
    r metal2 [expr {$x - 0.9}] 1.01 [expr {$x - 0.3}] [lindex $vcc_bus 1]
    r via2 [expr {$x - 0.9}] [expr {[lindex $vcc_bus 0] + 0.2}] [expr {$x - 0.3}] [expr {[lindex $vcc_bus 1] - 0.2}]
    r via2 [expr {$x - 0.6}] -0.6 [expr {$x + 0.6}] 0.6
    r metal3 [expr {$x - 0.925}] -0.785 [expr {$x + 0.925}] 0.77
    r via3 [expr {$x - 0.6}] -0.6 [expr {$x + 0.6}] 0.6
    r metal4 [expr {$x - 0.925}] -0.785 [expr {$x + 0.925}] 0.77
    set bus [expr {$side eq "d" ? $idet_bus : $iref_bus}]
    r metal4 [expr {$x + 0.3}] 0 [expr {$x + 0.9}] [lindex $bus 1]
    r via4 [expr {$x + 0.3}] [expr {[lindex $bus 0] + 0.2}] [expr {$x + 0.9}] [expr {[lindex $bus 1] - 0.2}]
    base_pad $x 0
    set net [expr {$side eq "d" ? "bd" : "br"}]
    set t $track_y($net)
    r metal2 [expr {$x - 0.3}] [expr {$t - 0.3}] [expr {$x + 0.3}] -1.03
    stack [expr {$x - 0.3}] [expr {$t - 0.3}] [expr {$x + 0.3}] [expr {$t + 0.3}] 2 5
    incr k
}
# vcc bus and the emitter buses, out to the right edge
r metal3 -1.5 [lindex $vcc_bus 0] $right_edge [lindex $vcc_bus 1]
r metal5 [expr {$pitch - 1}] [lindex $idet_bus 0] $right_edge [lindex $idet_bus 1]
r metal5 [expr {$pitch - 1}] [lindex $iref_bus 0] $right_edge [lindex $iref_bus 1]

# Substrate lines with contacts along the rings' top and bottom sides, out to the gnd spine
foreach yt {3.23 -2.78} {
    r metal1 -3.2 [expr {$yt - 0.2}] [expr {$gnd_spine + 0.6}] [expr {$yt + 0.2}]
    for {set xt -2.8} {$xt < $row_right - 0.4} {set xt [expr {$xt + 1.0}]} {
        r psc [expr {$xt - 0.08}] [expr {$yt - 0.08}] [expr {$xt + 0.08}] [expr {$yt + 0.08}]
    }
    stack [expr {$gnd_spine - 0.6}] [expr {$yt - 0.2}] [expr {$gnd_spine + 0.6}] [expr {$yt + 0.2}] 1 4
}

# TAPS
# Xct and Xcr are mirror images about the middle of the bd and br tracks, at the left edge. Xct's top
# plate is sense, led out on TopMetal1 to the edge, and its bottom plate drops onto bd. Xcr's top
# plate comes down through a TopVia1 island onto br, and its bottom plate goes to gnd.
set tap [device cap_cmim w [lindex $tap_cap 0] l [lindex $tap_cap 1] wmax 0 lmax 0]
set tap_half [expr {[lindex $tap_cap 0] / 2.0 + 0.6}]
set xt -8.0
set axis [expr {($track_y(bd) + $track_y(br)) / 2.0}]
set yct [expr {$axis + 4.6}]
set ycr [expr {$axis - 4.6}]
place [lindex $tap 0] $xt $yct
place [lindex $tap 0] $xt $ycr
set left_edge [expr {$xt - $tap_half - 3.0}]
r metal6 $left_edge [expr {$yct - 1.0}] $xt [expr {$yct + 1.0}]
text sense metal6 $left_edge [expr {$yct - 1.0}] [expr {$left_edge + 1.0}] [expr {$yct + 1.0}]
set xs [expr {$xt + 0.8}]
r metal5 [expr {$xs - 0.5}] [expr {$track_y(bd) - 0.3}] [expr {$xs + 0.5}] [expr {$yct - $tap_half}]
topvia1 [expr {$xs - 0.5}] [expr {$track_y(br) - 0.4}] [expr {$xs + 0.5}] [expr {$track_y(br) + 0.4}]
r metal6 [expr {$xs - 0.85}] [expr {$track_y(br) - 0.75}] [expr {$xs + 0.85}] $ycr
r metal6 [expr {$xt - 0.95}] [expr {$ycr - 0.95}] [expr {$xs + 0.85}] [expr {$ycr + 0.95}]
set xg [expr {$xt - $tap_half - 1.0}]
stack $xg [expr {$track_y(gnd) - 0.3}] [expr {$xg + 0.8}] [expr {$track_y(gnd) + 0.3}] 3 5
r metal5 $xg [expr {min($track_y(gnd) - 0.3, $ycr - 0.6)}] $xt [expr {max($track_y(gnd) + 0.3, $ycr + 0.6)}]

# BASE FEEDS AND DIVIDER
# Xrbd and Xrbr side by side at the row's left end, Xrb and Xcm next, and Xrt beside the header at
# the right end.
lassign $base_res w l n
set x [hanging 2.0 $feet $w $l $n bd mid]
set x [hanging [expr {$x + 0.4}] $feet $w $l $n br mid]
lassign $bottom_res w l n
set x [hanging [expr {$x + 0.6}] $feet $w $l $n mid gnd]

set w [lindex $mid_cap 0]
set cm [device cap_cmim w $w l [lindex $mid_cap 1] wmax 0 lmax 0]
set half [expr {$w / 2.0 + 0.6}]
set ycm [expr {$feet - 0.8 - $half}]
set xcm [expr {$x + 1.0 + $half}]
place [lindex $cm 0] $xcm $ycm
# top plate up through a TopVia1 island onto mid, bottom plate up onto gnd
set xi [expr {$xcm + 3.0}]
r metal6 [expr {$xi - 1.0}] [expr {$track_y(mid) - 0.75}] [expr {$xi + 1.0}] $ycm
topvia1 [expr {$xi - 0.6}] [expr {$track_y(mid) - 0.4}] [expr {$xi + 0.6}] [expr {$track_y(mid) + 0.4}]
stack [expr {$xi - 0.6}] [expr {$track_y(mid) - 0.3}] [expr {$xi + 0.6}] [expr {$track_y(mid) + 0.3}] 3 5
set xb [expr {$xcm - 3.0}]
r metal5 [expr {$xb - 0.6}] [expr {$track_y(gnd) - 0.3}] [expr {$xb + 0.6}] [expr {$ycm + $half}]
stack [expr {$xb - 0.6}] [expr {$track_y(gnd) - 0.3}] [expr {$xb + 0.6}] [expr {$track_y(gnd) + 0.3}] 3 5

lassign $top_res w l n
set xrt [expr {$row_right - 2 * $n - 1.0}]
set x [hanging $xrt $feet $w $l $n top mid]

# HEADER
# XMh right of the row under the vcc bus, gate pad at the bottom, in its own n-well with a tap on
# its right. Drain to top, source and well up to vcc on Metal4.
lassign $header w l
set mh [device sg13_hv_pmos w $w l $l topc 0 botc 1 lmin 0.4 wmin 0.15]
set xh [expr {$row_right + 2.5}]
set yh [expr {$feet - 4.0}]
place [lindex $mh 0] $xh $yh
lassign [pin $mh D] dx dy
lassign [pin $mh S] sx sy
lassign [pin $mh G] gx gy
foreach px [list [expr {$xh + $dx}] [expr {$xh + $sx}]] {
    r via2 [expr {$px - 0.1}] [expr {$yh + 0.6}] [expr {$px + 0.1}] [expr {$yh + 1.2}]
    r metal3 [expr {$px - 0.15}] [expr {$yh + 0.5}] [expr {$px + 0.15}] [expr {$yh + 1.3}]
    r via3 [expr {$px - 0.1}] [expr {$yh + 0.6}] [expr {$px + 0.1}] [expr {$yh + 1.2}]
}
rise top [expr {$xh + $dx - 0.15}] [expr {$yh + 0.5}] [expr {$xh + $dx + 0.15}]
set xv [expr {$xh + $sx}]
r metal4 [expr {$xv - 0.15}] [expr {$yh + 0.5}] [expr {$xv + 0.15}] [lindex $vcc_bus 1]
r via3 [expr {$xv - 0.15}] [expr {[lindex $vcc_bus 0] + 0.2}] [expr {$xv + 0.15}] [expr {[lindex $vcc_bus 1] - 0.2}]
r metal3 [expr {$xv - 0.15}] [lindex $vcc_bus 0] [expr {$xv + 0.15}] [lindex $vcc_bus 1]
# n-well tap
set xn [expr {$xh + 2.2}]
r nwell [expr {$xh - 1.2}] [expr {$yh - 2.6}] [expr {$xn + 1.0}] [expr {$yh + 2.8}]
r nsd [expr {$xn - 0.5}] [expr {$yh - 2.0}] [expr {$xn + 0.5}] [expr {$yh + 2.0}]
r nsc [expr {$xn - 0.08}] [expr {$yh - 1.8}] [expr {$xn + 0.08}] [expr {$yh + 1.8}]
r metal1 [expr {$xn - 0.2}] [expr {$yh - 1.9}] [expr {$xn + 0.2}] [expr {$yh + 1.9}]
stack [expr {$xn - 0.3}] [expr {$yh + 1.2}] [expr {$xn + 0.3}] [expr {$yh + 1.9}] 1 4
r metal4 [expr {$xv - 0.15}] [expr {$yh + 1.2}] [expr {$xn + 0.3}] [expr {$yh + 1.9}]
# gate down and across to the pd spine on Metal3
set yp [expr {$yh + $gy - 1.2}]
r metal2 [expr {$xh - 0.15}] [expr {$yp - 0.3}] [expr {$xh + 0.15}] [expr {$yh + $gy}]
r via2 [expr {$xh - 0.1}] [expr {$yp - 0.2}] [expr {$xh + 0.1}] [expr {$yp + 0.2}]
r metal3 [expr {$xh - 0.15}] [expr {$yp - 0.3}] [expr {$pd_spine + 0.3}] [expr {$yp + 0.3}]
r via3 [expr {$pd_spine - 0.2}] [expr {$yp - 0.2}] [expr {$pd_spine + 0.2}] [expr {$yp + 0.2}]
set bottom_edge [expr {min($yp, $ycm - $half, $feet - 0.425 - [lindex $bottom_res 1] / [lindex $bottom_res 2] - 0.9) - 1.5}]

# HOLD AND FILTER
# Mirrored about the row's centre: Xcfd, Xrfd, Xchd on the left, Xchr, Xrfr, Xcfr on the right.
# Hold caps drop onto their buses through TopVia1, the filter resistors' bottoms on Metal4, and the
# filter caps lead det and det_ref out on TopMetal1 to the top edge.
set ch [device cap_cmim w [lindex $hold_cap 0] l [lindex $hold_cap 1] wmax 0 lmax 0]
set cf [device cap_cmim w [lindex $filter_cap 0] l [lindex $filter_cap 1] wmax 0 lmax 0]
lassign $filter_res w l
set rf [device rppd w $w l $l bar 0 guard 0 wmin 0.5 lmin 0.5]
set rf_hw [expr {max($w / 2.0 - 0.07, 0.18)}]
set y0 [expr {[lindex $iref_bus 1] + 2.0}]
set ych [expr {$y0 + $ch_half}]
set ycf [expr {$y0 + $cf_half}]
set yrf [expr {$y0 + 0.4 + $l / 2.0}]
set gnd_strip [list [expr {$ycf + $cf_half - 0.5}] [expr {$ycf + $cf_half + 0.9}]]
set top_edge [expr {$ycf + $cf_half + 1.5}]
foreach s {-1 1} hold {idet idet_ref} out {det det_ref} {
    set x [expr {$xc + $s * (0.8 + $ch_half)}]
    place [lindex $ch 0] $x $ych
    set bus [expr {$hold eq "idet" ? $idet_bus : $iref_bus}]
    r metal6 [expr {$x - 1.0}] [expr {[lindex $bus 0] - 0.25}] [expr {$x + 1.0}] $ych
    topvia1 [expr {$x - 0.6}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.6}] [expr {[lindex $bus 1] - 0.1}]
    r metal5 [expr {$x - 1.0}] [expr {$ych + $ch_half}] [expr {$x + 1.0}] [lindex $gnd_strip 1]

    set xr [expr {$x + $s * ($ch_half + $hold_gap)}]
    place [lindex $rf 0] $xr $yrf
    set lo [expr {$yrf - $l / 2.0 - 0.055 - 0.37}]
    set hi [expr {$yrf + $l / 2.0 + 0.055}]
    r metal2 [expr {$xr - $rf_hw - 0.1}] $lo [expr {$xr + $rf_hw + 0.1}] [expr {$lo + 0.37}]
    r metal2 [expr {$xr - $rf_hw - 0.1}] $hi [expr {$xr + $rf_hw + 0.1}] [expr {$hi + 0.37}]
    end_stack $xr $lo
    r metal4 [expr {$xr - 0.2}] [lindex $bus 0] [expr {$xr + 0.2}] [expr {$lo + 0.37}]
    r via4 [expr {$xr - 0.2}] [expr {[lindex $bus 0] + 0.2}] [expr {$xr + 0.2}] [expr {[lindex $bus 1] - 0.2}]
    end_stack $xr $hi
    r via4 [expr {$xr - 0.1}] [expr {$hi + 0.085}] [expr {$xr + 0.1}] [expr {$hi + 0.285}]
    r metal5 [expr {$xr - 0.6}] $hi [expr {$xr + 0.6}] [expr {$hi + 1.4}]
    topvia1 [expr {$xr - 0.5}] [expr {$hi + 0.4}] [expr {$xr + 0.5}] [expr {$hi + 1.3}]

    set xf [expr {$xr + $s * ($filter_gap + $cf_half)}]
    place [lindex $cf 0] $xf $ycf
    r metal6 [expr {min($xr, $xf) - 0.85}] [expr {$hi + 0.05}] [expr {max($xr, $xf) + 0.85}] [expr {$hi + 1.75}]
    r metal6 [expr {$xf - 1.0}] $ycf [expr {$xf + 1.0}] $top_edge
    text $out metal6 [expr {$xf - 1.0}] [expr {$top_edge - 1.0}] [expr {$xf + 1.0}] $top_edge
}
r metal5 [expr {2 * $xc - $filter_right}] [lindex $gnd_strip 0] [expr {$gnd_spine + 0.6}] [lindex $gnd_strip 1]
r via4 [expr {$gnd_spine - 0.4}] [expr {[lindex $gnd_strip 0] + 0.2}] [expr {$gnd_spine + 0.4}] [expr {[lindex $gnd_strip 1] - 0.2}]

# PULL-DOWNS
# XMpdd and XMpdr right of the filter cap, drains down onto their buses on Metal4, sources and the
# substrate tap above them onto a Metal3 gnd line, gates below onto a Metal3 pd line.
lassign $pulldown w l
set mn [device sg13_hv_nmos w $w l $l topc 0 botc 1 lmin 0.45 wmin 0.15]
lassign [pin $mn D] dx dy
lassign [pin $mn S] sx sy
lassign [pin $mn G] gx gy
set yn [expr {$y0 + 2.5}]
set x $x_pulldown
set pd_y [expr {$yn + $gy - 1.0}]
set gl_y [expr {$yn + 1.8}]
foreach net {idet idet_ref} {
    place [lindex $mn 0] $x $yn
    set bus [expr {$net eq "idet" ? $idet_bus : $iref_bus}]
    set px [expr {$x + $dx}]
    r via2 [expr {$px - 0.1}] [expr {$yn + $dy - 0.2}] [expr {$px + 0.1}] [expr {$yn + $dy + 0.2}]
    r metal3 [expr {$px - 0.15}] [expr {$yn + $dy - 0.3}] [expr {$px + 0.15}] [expr {$yn + $dy + 0.3}]
    r via3 [expr {$px - 0.1}] [expr {$yn + $dy - 0.2}] [expr {$px + 0.1}] [expr {$yn + $dy + 0.2}]
    r metal4 [expr {$px - 0.15}] [lindex $bus 0] [expr {$px + 0.15}] [expr {$yn + $dy + 0.3}]
    r via4 [expr {$px - 0.15}] [expr {[lindex $bus 0] + 0.2}] [expr {$px + 0.15}] [expr {[lindex $bus 1] - 0.2}]
    set px [expr {$x + $sx}]
    r metal2 [expr {$px - 0.1}] [expr {$yn + $sy}] [expr {$px + 0.1}] [expr {$gl_y + 0.3}]
    r via2 [expr {$px - 0.1}] [expr {$gl_y - 0.2}] [expr {$px + 0.1}] [expr {$gl_y + 0.2}]
    r metal2 [expr {$x - 0.15}] [expr {$pd_y - 0.3}] [expr {$x + 0.15}] [expr {$yn + $gy}]
    r via2 [expr {$x - 0.1}] [expr {$pd_y - 0.2}] [expr {$x + 0.1}] [expr {$pd_y + 0.2}]
    set x [expr {$x + 2.6}]
}
set xn0 [expr {$x_pulldown - 1.2}]
r metal3 $xn0 [expr {$gl_y - 0.3}] [expr {$gnd_spine + 0.3}] [expr {$gl_y + 0.3}]
r via3 [expr {$gnd_spine - 0.2}] [expr {$gl_y - 0.2}] [expr {$gnd_spine + 0.2}] [expr {$gl_y + 0.2}]
r metal3 [expr {$x_pulldown - 0.15}] [expr {$pd_y - 0.3}] [expr {$pd_spine + 0.3}] [expr {$pd_y + 0.3}]
r via3 [expr {$pd_spine - 0.2}] [expr {$pd_y - 0.2}] [expr {$pd_spine + 0.2}] [expr {$pd_y + 0.2}]
# substrate tap above the pair
set ypt [expr {$gl_y + 1.2}]
r psd $xn0 [expr {$ypt - 0.5}] [expr {$x - 0.6}] [expr {$ypt + 0.5}]
r psc [expr {$xn0 + 0.2}] [expr {$ypt - 0.08}] [expr {$x - 0.8}] [expr {$ypt + 0.08}]
r metal1 [expr {$xn0 + 0.1}] [expr {$ypt - 0.2}] [expr {$x - 0.7}] [expr {$ypt + 0.2}]
stack [expr {$xn0 + 0.1}] [expr {$ypt - 0.2}] [expr {$xn0 + 0.7}] [expr {$ypt + 0.2}] 1 3
r metal3 [expr {$xn0 + 0.1}] $gl_y [expr {$xn0 + 0.7}] [expr {$ypt + 0.2}]

# SPINES AND TRACKS
# gnd and pd run down the right edge on Metal4 to their ports at the bottom edge. Each track runs
# from the left end of what it joins to its last riser; gnd's reaches the spine.
r metal4 [expr {$gnd_spine - 0.6}] $bottom_edge [expr {$gnd_spine + 0.6}] [lindex $gnd_strip 1]
r metal4 [expr {$pd_spine - 0.3}] $bottom_edge [expr {$pd_spine + 0.3}] [expr {$pd_y + 0.3}]
text gnd metal4 [expr {$gnd_spine - 0.6}] $bottom_edge [expr {$gnd_spine + 0.6}] [expr {$bottom_edge + 1.0}]
text pd metal4 [expr {$pd_spine - 0.3}] $bottom_edge [expr {$pd_spine + 0.3}] [expr {$bottom_edge + 1.0}]
set reach(bd)  [list [expr {$xs - 0.5}] [expr {$pitch * 8 + 0.3}]]
set reach(br)  [list [expr {$xs - 0.4}] [expr {$pitch * 7 + 0.3}]]
set reach(mid) [list 1.8 [expr {$xrt + ([lindex $top_res 2] - 1) * 1.7 + 0.2}]]
set reach(top) [list [expr {$xrt - 0.2}] [expr {$xh + $dx + 0.15}]]
set reach(gnd) [list $xg [expr {$gnd_spine + 0.6}]]
foreach net {bd br mid top gnd} {
    lassign $reach($net) a b
    r $track_metal($net) $a [expr {$track_y($net) - $track / 2}] $b [expr {$track_y($net) + $track / 2}]
}
r via3 [expr {$gnd_spine - 0.4}] [expr {$track_y(gnd) - 0.2}] [expr {$gnd_spine + 0.4}] [expr {$track_y(gnd) + 0.2}]
foreach net {bd br mid top} { name $net $track_metal($net) {*}[list [lindex $reach($net) 0] [expr {$track_y($net) - 0.3}] [expr {[lindex $reach($net) 0] + 0.6}] [expr {$track_y($net) + 0.3}]] }

# PORTS ON THE RIGHT EDGE
text vcc metal3 [expr {$right_edge - 1.0}] [lindex $vcc_bus 0] $right_edge [lindex $vcc_bus 1]
text idet metal5 [expr {$right_edge - 1.0}] [lindex $idet_bus 0] $right_edge [lindex $idet_bus 1]
text idet_ref metal5 [expr {$right_edge - 1.0}] [lindex $iref_bus 0] $right_edge [lindex $iref_bus 1]

select top cell
puts "pa_det.tcl: block [box values]"
gds write build/gds/pa_det.gds
quit -noprompt
