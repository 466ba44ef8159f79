# SIZES
# They must match cells/pa_core.sp, cells/pa_unit.sp and cells/pa_bias.sp. Every half below is
# taken with / 2.0, because Tcl's / truncates between integers and a 1 um device would lose its
# pins.
set units       4              ;# pairs 1..4 of half cells Xuka and Xukb
set emitters    3              ;# XqE1..3 under XqC1..3 in each half cell
set ballast     {12 1.5 1}     ;# XrE w l, drawn in parallel pieces
set bypass      {15.6 42.7}    ;# XcE w l, 1 pF under its own half cell
set base_res    {1 7.5}        ;# XRd w l
set base_cap    {3.65 3.65}    ;# XCcb w l
set ref_ballast {4 1.41 1}     ;# pa_bias XRr w l, drawn in parallel pieces
set feed        {1 1.09}       ;# XRf w l
set cas_cap     {25.8 25.8}    ;# XCcas w l
set vcc_cap     {63 63}        ;# XCvcc w l
set comp_cap    {8 8}          ;# pa_bias XCc w l
set vx_cap      {44.7 44.7}    ;# pa_bias XCx w l

# pa_bias MOS: name w l drain gate source (bodies on vcc or gnd)
# Devices wider than 12 um are drawn as parallel pieces (M3, M5, M6, Mf, Mu), because a whole
# 22 um device would hold the n-well's far side more than 20 um from its tap (LU.a).
set pmos {
    Mpi  2     0.4  pdb  pd   vcc
    M1   4     1    nb   pg   vcc
    M2   4     1    pg   pg   vcc
    Mpd1 1     0.4  pg   pdb  vcc
    Ms   4     1    su   pg   vcc
    Msu  1     1    nb   su   vcc
    Mpu  1     0.4  su   pdb  vcc
    M4   4     1    x    pg   vcc
    M3a  12    1    nr   pg   vcc
    M3b  12    1    nr   pg   vcc
    M3c  9.6   1    nr   pg   vcc
    M6a  7.35  1    nr   ctn  vcc
    M5a  11    1    ctn  ctn  vcc
    M5b  11    1    ctn  ctn  vcc
    M6b  7.35  1    nr   ctn  vcc
    Mpd4 1     0.4  ctn  pdb  vcc
    Mr   4     1    vg   vg   vr
    Mfa  9     1    vx   vg   vcas
    Mfb  9     1    vx   vg   vcas
    Mfc  9     1    vx   vg   vcas
    Mfd  9     1    vx   vg   vcas
    Mua  10    0.45 vcas vx   vcc
    Mub  10    0.45 vcas vx   vcc
    Muc  10    0.45 vcas vx   vcc
    Mud  10    0.45 vcas vx   vcc
    Mue  10    0.45 vcas vx   vcc
    Muf  10    0.45 vcas vx   vcc
    Mug  10    0.45 vcas vx   vcc
    Muh  10    0.45 vcas vx   vcc
    Mui  10    0.45 vcas vx   vcc
    Muj  10    0.45 vcas vx   vcc
    Muk  10    0.45 vcas vx   vcc
    Mul  10    0.45 vcas vx   vcc
    Mxo  4     0.4  vx   pdb  vcc
    Mha  0.35  10   vcas vcas vcc
    Mhb  0.35  10   gnd  gnd  vcas
}
set nmos {
    Mni  1    0.45 pdb pd  gnd
    Mpd2 1    0.45 nb  pd  gnd
    Mw   0.35 10   su  pdb gnd
    Mpd3 1    0.45 x   pd  gnd
    Mpd5 1    0.45 nr  pd  gnd
    Mpd6 2    0.45 vb  pd  gnd
    Mcas 2    0.45 nbot pdb gnd
}
# pa_bias npn13G2 Nx=1: name collector base emitter, left and right of the array's column. The
# eight vx sinks are split between the two ends, so that the block grows evenly.
set hbt_left {
    Qsa vx nb gnd   Qsb vx nb gnd   Qsc vx nb gnd   Qsd vx nb gnd
    Q2a pg nb ne2   Q2b pg nb ne2   Q2c pg nb ne2   Q2d pg nb ne2
    Q1  nb nb gnd
    Q2e pg nb ne2   Q2f pg nb ne2   Q2g pg nb ne2   Q2h pg nb ne2
}
set hbt_right {
    Qa x y gnd      Qb ctn x y      Qh vcc nr vb
    Qbla vb nb gnd  Qblb vb nb gnd
    Qd1a idet nb gnd  Qd1b idet nb gnd  Qd2a idet_ref nb gnd  Qd2b idet_ref nb gnd
    Qse vx nb gnd   Qsf vx nb gnd   Qsg vx nb gnd   Qsh vx nb gnd
}
# pa_bias rppd: name w l pieces first second. Each is drawn upright as an even number of pieces in
# series, joined head to head, so that both ends sit at the bottom.
set resistors {
    Rp   1   8    2  ne2 gnd
    R3   1   27   2  y   gnd
    Rt   0.5 35.7 4  vcc vr
    Rb   0.5 56   4  vg  nbot
}

# RULES AND PITCHES
# npn13G2 rings may overlap (npnG2.f): columns 5.8 um apart, rows 6.21 um apart.
set pitch  5.8
set row    6.21
# Straps are sized for the ff_cold peak with 1.5 times margin: 60 mA on each common lead, 30 mA
# on each first-level branch, 15 mA on each pair of half cells.
set pair_bar 3.0               ;# TopMetal1 pair bars under a TopMetal2 second level (22.5 mA)
set trunk    3.0               ;# TopMetal2 first level (45 mA)
set lead     6.0               ;# TopMetal2 common lead of coll and emit (90 mA)
set tm2_gap  2.0
# Each ballast's Metal4 strap from the emitter bus carries the DC and the part of the RF that the
# bypass cap leaves to the ballast, about 4.2 mA at the peak (2.1 um at 2 mA/um).
set ballast_strap 4.0
# Both collectors' Via1 band, 2 um across the kit's 1.85 um bar
set collector 2.0
set track      0.6
set track_gap  0.4

set work build/layout
set drawn_cell pa_core
source layout/drawing.tcl
file mkdir $work build/gds
set path_boxes {}

# HELPERS
# One part of an RF strap for layout/straps.py: metal, width and length in um, branches in parallel
proc strap {net part metal width length branches} {
    global strap_parts
    lappend strap_parts [list $net $part $metal $width $length $branches]
}

# A box whose cuts of the given layers layout/vias.py counts in the GDS: those inside it, or those
# touching it
proc path {name mode layers x1 y1 x2 y2} {
    global path_boxes
    lappend path_boxes [list $name $mode [join $layers ,] $x1 $y1 $x2 $y2]
}

# Via1 onto a collector from the kit's bar up to top: one row of cuts over the bar in a band that
# reaches past the bar's ends, at the small arrays' 0.41 um pitch (the 1.42 um arrays' 0.48 um
# pitch leaves only four cuts on the bar), then rows on Metal1 as wide as the bar. The band's row
# keeps 0.29 um from the rows above, so that no array has four rows at 0.22 um (V1.b1).
proc collector_vias {x y top} {
    global collector
    set half [expr {$collector / 2}]
    r metal1 [expr {$x - $half}] [expr {$y + 1.01}] [expr {$x + $half}] [expr {$y + 1.45}]
    r metal2 [expr {$x - $half}] [expr {$y + 1.01}] [expr {$x + $half}] [expr {$y + 1.45}]
    r via1 [expr {$x - $half + 0.075}] [expr {$y + 1.03}] [expr {$x + $half - 0.075}] [expr {$y + 1.42}]
    r metal1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + $top}]
    r via1 [expr {$x - 0.85}] [expr {$y + 1.62}] [expr {$x + 0.85}] [expr {$y + $top - 0.05}]
}

# Ballast pieces in parallel, one under the other from y0 down: every top head on Metal4, every
# bottom head on Metal5. A Metal4 strap of width gap runs down the middle to each top head, so the
# bottom heads above the last reach Metal5 only through their outer parts.
proc ballast_stack {cell x y0 hw hl pieces gap} {
    set step [expr {2 * $hl + 1.57}]   ;# EXTBlock 0.31 apart
    for {set i 0} {$i < $pieces} {incr i} {
        set y [expr {$y0 - $i * $step}]
        place $cell $x $y
        set top [expr {$y + $hl + 0.055}]
        set bot [expr {$y - $hl - 0.055}]
        stack [expr {$x - $hw}] $top [expr {$x + $hw}] [expr {$top + 0.37}] 2 4
        if {$i == $pieces - 1} {
            stack [expr {$x - $hw}] [expr {$bot - 0.37}] [expr {$x + $hw}] $bot 2 5
            continue
        }
        stack [expr {$x - $hw}] [expr {$bot - 0.37}] [expr {$x + $hw}] $bot 2 3
        r metal5 [expr {$x - $hw}] [expr {$bot - 0.37}] [expr {$x + $hw}] $bot
        foreach side {-1 1} {
            set inner [expr {$x + $side * ($gap / 2 + 0.3)}]
            stack $inner [expr {$bot - 0.37}] [expr {$x + $side * $hw}] $bot 3 5
        }
        r metal4 [expr {$x - $gap / 2}] [expr {$top - $step}] [expr {$x + $gap / 2}] $top
    }
}

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "pa_core.tcl: PDK_ROOT must name the folder that holds ihp-sg13g2"
    exit 1
}
load pa_core -force
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load pa_core

# ARRAY
# Columns: a dummy, the a halves of cells 1 to 4, the reference cell (Qr with Rr), the b halves of
# cells 4 to 1, a dummy. Each cell's centroid is the reference column's. The b halves are drawn
# as mirror images of the a halves, so that every tree below is symmetric about the reference
# column. The common-emitter row is at y 0, the common-base row at y = row.
set halves {}
for {set u 1} {$u <= $units} {incr u} { lappend halves xu${u}a }
lappend halves ref
for {set u $units} {$u >= 1} {incr u -1} { lappend halves xu${u}b }
set k 1
foreach name $halves {
    if {$name eq "ref"} {
        set xr [expr {$k * $pitch}]
        incr k
        continue
    }
    set centre($name) [expr {($k + ($emitters - 1) / 2.0) * $pitch}]
    set facing($name) [expr {[string index $name end] eq "a" ? 1 : -1}]
    incr k $emitters
}
set last $k
set right [expr {$last * $pitch + 3.4}]
set names [lsearch -all -inline -not $halves ref]

# Equal-branch trees: the pairs (1a 2a), (3a 4a), (4b 3b), (2b 1b), their centres, and the
# centres of the two pairs of pairs.
set pairs {}
foreach {p q} $names { lappend pairs [expr {($centre($p) + $centre($q)) / 2.0}] }
set quads {}
foreach {p q} $pairs { lappend quads [expr {($p + $q) / 2.0}] }
set pair_reach [expr {($emitters - 1) * $pitch + 1.3}]

# Dummies at both ends, two rows each
dummy 0 0 -1
dummy 0 $row -1
dummy [expr {$last * $pitch}] 0 1
dummy [expr {$last * $pitch}] $row 1

# Ballast band and bypass caps below the rows
set yb   [expr {-6.835 - [lindex $ballast 1] / 2.0}]   ;# first piece's centre: its top head stays put
set cap_w [lindex $bypass 0]
set cap_l [lindex $bypass 1]
set ycap [expr {-10.6 - ($cap_l / 2.0 + 0.6)}]
set cap_bottom [expr {$ycap - $cap_l / 2.0 - 0.6}]

set pieces [lindex $ballast 2]
set ballast_cell [device rppd w [expr {[lindex $ballast 0] / double($pieces)}] l [lindex $ballast 1] bar 0 guard 0]
set bypass_cell  [device cap_cmim w $cap_w l $cap_l wmax 0 lmax 0]
set rd_cell      [device rppd w [lindex $base_res 0] l [lindex $base_res 1] bar 0 guard 0]
set cb_cell      [device cap_cmim w [lindex $base_cap 0] l [lindex $base_cap 1] wmax 0 lmax 0]
set bw [expr {[lindex $ballast 0] / 2.0 / $pieces - 0.07}]
set bl [expr {[lindex $ballast 1] / 2.0}]
set dw [expr {max([lindex $base_res 0] / 2.0 - 0.07, 0.18)}]
set dl [expr {[lindex $base_res 1] / 2.0}]

# Collector tree heights: TopMetal1 pair bars with the TopMetal2 second level over them, then the
# TopMetal2 first level. The common-base bases' parts sit above it.
set ys [expr {$row + 1.95}]
set coll_lo [expr {$ys - 1.1}]
set coll_hi [expr {$coll_lo + $pair_bar}]
set coll_trunk [expr {$coll_hi + $tm2_gap}]
set island_y [expr {$coll_trunk + $trunk + 2.6}]
set cb_half  [expr {[lindex $base_cap 0] / 2.0 + 0.6}]
set cb_cap_y [expr {$island_y - 0.05 + [lindex $base_cap 0] / 2.0}]   ;# 1 um over the island's sheet
set rd_y     [expr {$island_y + 1.1 + $dl}]
set vcas_y   [expr {$rd_y + $dl + 1.0}]   ;# lowest track of the vcas tree

foreach name $names {
    set xu $centre($name)
    set s $facing($name)
    set xs {}
    for {set e 0} {$e < $emitters} {incr e} {
        lappend xs [expr {$xu + ($e - ($emitters - 1) / 2.0) * $pitch}]
    }
    set xf [lindex $xs 0]
    set xl [lindex $xs end]

    foreach x $xs {
        # common-emitter device: base down to the pair bar, emitter up the stack, collector to mid
        hbt $x 0
        base_pad $x 0
        r metal2 [expr {$x - 0.5}] -2.9 [expr {$x + 0.5}] -1.03
        r via2 [expr {$x - 0.35}] -2.8 [expr {$x + 0.35}] -2.1
        r via2 [expr {$x - 0.85}] -0.7 [expr {$x + 0.85}] 0.68
        r via3 [expr {$x - 0.85}] -0.7 [expr {$x + 0.85}] 0.68
        r via4 [expr {$x - 0.85}] -0.7 [expr {$x + 0.85}] 0.68
        r metal5 [expr {$x - 0.925}] -0.85 [expr {$x + 0.925}] 0.85
        r via5 [expr {$x - 0.8}] -0.8 [expr {$x + 0.8}] 0.8
        # collector: Via1 over the bar and on Metal1 drawn up to the substrate line, and a 3 um
        # Metal2 up to the common-base emitter
        collector_vias $x 0 2.9
        r metal2 [expr {$x - 1.5}] 1.01 [expr {$x + 1.5}] [expr {$row - 0.785}]
        r via2 [expr {$x - 0.6}] 2.5 [expr {$x + 0.6}] 3.3

        # common-base device: base on the cb line, collector up to the pair bar. Above the Via1
        # band its Metal1 and Metal2 stay 1.85 um wide and end 0.43 um under the substrate line.
        hbt $x $row
        collector_vias $x $row 2.7
        r metal2 [expr {$x - 0.925}] [expr {$row + 1.01}] [expr {$x + 0.925}] [expr {$row + 2.7}]
        stack [expr {$x - 0.9}] [expr {$ys - 0.75}] [expr {$x + 0.9}] [expr {$ys + 1.05}] 2 5
        r via5 [expr {$x - 0.9}] [expr {$ys - 0.75}] [expr {$x + 0.9}] [expr {$ys + 1.05}]

        if {$name eq [lindex $names 0] && $x == $xf} {
            path "CE emitter" inside {Via1 Via2 Via3 Via4 TopVia1} [expr {$x - 1.0}] -0.9 [expr {$x + 1.0}] 0.9
            path "CE collector, on the kit's bar" touching Via1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 1.25
            path "CE collector" inside Via1 [expr {$x - 1.5}] 1.0 [expr {$x + 1.5}] 2.95
            path "CB collector, on the kit's bar" touching Via1 [expr {$x - 0.925}] [expr {$row + 1.01}] [expr {$x + 0.925}] [expr {$row + 1.25}]
            path "CB collector" inside {Via1 Via2 Via3 Via4 TopVia1} [expr {$x - 1.0}] [expr {$row + 1.0}] [expr {$x + 1.0}] [expr {$ys + 1.1}]
        }
    }

    # emitter bus (eb) on Metal3 to Metal5 and TopMetal1 along the row
    foreach layer {metal3 metal4 metal5} {
        r $layer [expr {$xf - 0.925}] -0.785 [expr {$xl + 0.925}] 0.77
    }
    r metal6 [expr {$xf - 1.3}] -1.25 [expr {$xl + 1.3}] 1.25
    # mid bar on Metal3. The inner nets carry the schematic's names, for the benches' probes.
    r metal3 [expr {$xf - 0.925}] 2.3 [expr {$xl + 0.925}] 3.5
    text ${name}_mid metal3 [expr {$xf + 1}] 2.3 [expr {$xf + 2}] 3.5
    text ${name}_eb metal3 [expr {$xf + 1}] -0.785 [expr {$xf + 2}] 0.77
    # cb line on Metal1, a stack in each inner gap, and a Metal4 bar
    r metal1 [expr {$xf - 0.975}] [expr {$row - 1.26}] [expr {$xl + 0.975}] [expr {$row - 1.02}]
    foreach x [lrange $xs 0 end-1] {
        set g [expr {$x + $pitch / 2}]
        r metal1 [expr {$g - 0.45}] [expr {$row - 1.41}] [expr {$g + 0.45}] [expr {$row - 0.87}]
        stack [expr {$g - 0.4}] [expr {$row - 1.41}] [expr {$g + 0.4}] [expr {$row - 0.87}] 1 4
    }
    r metal4 [expr {$xf - 0.975}] 4.6 [expr {$xl + 0.975}] 5.6
    text ${name}_cb metal4 [expr {$xf + 1}] 4.6 [expr {$xf + 2}] 5.6

    # ballast: eb onto its top head, its bottom head down to the bypass cap's Metal5 plate
    ballast_stack [lindex $ballast_cell 0] $xu $yb $bw $bl $pieces $ballast_strap
    if {$name eq [lindex $names 0]} {
        set head [expr {$yb + $bl + 0.055}]
        path "ballast top head" inside {Cont Via1 Via2 Via3} [expr {$xu - $bw - 0.1}] [expr {$head - 0.05}] [expr {$xu + $bw + 0.1}] [expr {$head + 0.42}]
        set head [expr {$yb - ($pieces - 1) * (2 * $bl + 1.57) - $bl - 0.055}]
        path "ballast bottom head" inside {Cont Via1 Via2 Via3 Via4} [expr {$xu - $bw - 0.1}] [expr {$head - 0.42}] [expr {$xu + $bw + 0.1}] [expr {$head + 0.05}]
    }
    r metal4 [expr {$xu - $ballast_strap / 2}] [expr {$yb + $bl + 0.055}] [expr {$xu + $ballast_strap / 2}] -0.785
    r metal5 [expr {$xu - $bw}] [expr {$ycap + $cap_l / 2.0 - 0.4}] [expr {$xu + $bw}] [expr {$yb - $bl - 0.055}]

    # bypass cap under its half cell, its top plate joined to the emitter bus by a TopMetal1 sheet
    place [lindex $bypass_cell 0] $xu $ycap
    set sx1 [expr {max($xf - 1.3, $xu - $cap_w / 2.0 + 1)}]
    set sx2 [expr {min($xl + 1.3, $xu + $cap_w / 2.0 - 1)}]
    r metal6 $sx1 [expr {$ycap + $cap_l / 2.0 - 2}] $sx2 1.1

    # Base decoupling above the collector tree: XCcb beside the riser from the Metal4 bar, XRd on
    # top of the riser. The riser climbs in the inner gap on the outer side of the middle column.
    set xd [expr {$xu - $s * $pitch / 2}]
    set xk [expr {$xu + $s * 3.2}]
    place [lindex $cb_cell 0] $xk $cb_cap_y
    lappend cap_boxes [list [expr {$xk - $cb_half}] [expr {$cb_cap_y - $cb_half}] [expr {$xk + $cb_half}] [expr {$cb_cap_y + $cb_half}]]
    place [lindex $rd_cell 0] $xd $rd_y
    set top [expr {$rd_y + $dl + 0.055}]
    set bot [expr {$rd_y - $dl - 0.055}]
    stack [expr {$xd - $dw}] [expr {$bot - 0.37}] [expr {$xd + $dw}] $bot 2 4
    r metal4 [expr {$xd - 0.3}] 4.6 [expr {$xd + 0.3}] $bot
    topvia1 [expr {$xd - 0.6}] [expr {$island_y - 0.6}] [expr {$xd + 0.6}] [expr {$island_y + 0.6}]
    r via4 [expr {$xd - 0.3}] [expr {$island_y - 0.6}] [expr {$xd + 0.3}] [expr {$island_y + 0.6}]
    r metal6 [expr {min($xd, $xk - 1.4)}] [expr {$island_y - 0.95}] [expr {max($xd, $xk + 1.4)}] [expr {$island_y + 0.95}]
    # the vcas head up to the lowest track
    r metal2 [expr {$xd - 0.3}] $top [expr {$xd + 0.3}] [expr {$vcas_y + 0.5}]
}

# Substrate ties: Metal1 with contacts along the middle and top rows of npn13G2 rings, joined to
# gnd in the reference column, so that the array's substrate is held by metal and not only from
# the bias block's tap. The bottom row is left bare: a line there would sit under the base tree.
foreach yt [list 3.33 [expr {$row + 3.33}]] {
    r metal1 -3.2 [expr {$yt - 0.2}] [expr {$last * $pitch + 3.2}] [expr {$yt + 0.2}]
    for {set xt -2.8} {$xt < $last * $pitch + 2.9} {set xt [expr {$xt + 1.0}]} {
        r psc [expr {$xt - 0.08}] [expr {$yt - 0.08}] [expr {$xt + 0.08}] [expr {$yt + 0.08}]
    }
}

# BASE TREE (rfb)
# Metal3 pair bars under the common-emitter row, a Metal2 second level and a Metal3 first level,
# the two levels overlapping and joined only at the second level's centres. Every base sees the
# same path to the centre, and the port is reached from there.
set rfb_lo -5.8
set rfb_bar    {-3.0 -2.0}            ;# Metal3 pair bars
set rfb_second {-6.0 -3.25}           ;# Metal2 second level
set rfb_first  [list $rfb_lo -3.3]    ;# Metal3 first level
set rfb_link   1.0                    ;# Metal2 from each pair bar down to the second level
lassign $rfb_bar bar_lo bar_hi
lassign $rfb_second second_lo second_hi
foreach xp $pairs {
    r metal3 [expr {$xp - $pitch / 2 - $pair_reach}] $bar_lo [expr {$xp + $pitch / 2 + $pair_reach}] $bar_hi
    r metal2 [expr {$xp - $rfb_link / 2}] -4.4 [expr {$xp + $rfb_link / 2}] [expr {$bar_hi - 0.05}]
    r via2 [expr {$xp - 0.35}] -2.85 [expr {$xp + 0.35}] -2.15
}
foreach {p q} $pairs xq $quads {
    r metal2 [expr {$p - 0.5}] $second_lo [expr {$q + 0.5}] $second_hi
    r metal2 [expr {$xq - 0.5}] [expr {$rfb_lo + 0.05}] [expr {$xq + 0.5}] -3.6
    r via2 [expr {$xq - 0.35}] [expr {$rfb_lo + 0.1}] [expr {$xq + 0.35}] -4.9
}
r metal3 [expr {[lindex $quads 0] - 0.5}] [lindex $rfb_first 0] [expr {[lindex $quads end] + 0.5}] [lindex $rfb_first 1]

# COLLECTOR TREE (coll)
# TopMetal1 pair bars over the common-base row, the TopMetal2 second level over them with three
# TopVia2 at each pair's centre, and the TopMetal2 first level above. The common lead rises from
# the first level's centre to the top edge, over the bias block (drawn at the end).
foreach xp $pairs {
    r metal6 [expr {$xp - $pitch / 2 - $pair_reach}] $coll_lo [expr {$xp + $pitch / 2 + $pair_reach}] $coll_hi
    r via6 [expr {$xp - 3.0}] [expr {$coll_lo + 0.5}] [expr {$xp + 3.0}] [expr {$coll_hi - 0.5}]
}
path "coll second level to a pair bar" inside TopVia2 [expr {[lindex $pairs 0] - 3.5}] $coll_lo [expr {[lindex $pairs 0] + 3.5}] $coll_hi
foreach {p q} $pairs xq $quads {
    r metal7 [expr {$p - 3.5}] $coll_lo [expr {$q + 3.5}] $coll_hi
    r metal7 [expr {$xq - $trunk / 2}] $coll_lo [expr {$xq + $trunk / 2}] [expr {$coll_trunk + $trunk}]
}
r metal7 [expr {[lindex $quads 0] - $trunk / 2}] $coll_trunk [expr {[lindex $quads end] + $trunk / 2}] [expr {$coll_trunk + $trunk}]

# EMITTER TREE (emit)
# Metal5 and TopMetal1 pair bars along the bypass caps' bottom edge, joined to their Metal5
# plates, with the TopMetal2 second level over them and the first level below. The port is the
# first level's centre at the bottom edge. Each pair bar spans only the middle of its two caps,
# which leaves the centre free for the rfb lead.
set e_hi [expr {$cap_bottom - 1.1}]   ;# TM1.b from the caps' own TopMetal1
set e_lo [expr {$e_hi - $pair_bar}]
set e_trunk_hi [expr {$e_lo - $tm2_gap}]
set e_trunk_lo [expr {$e_trunk_hi - $trunk}]
set bottom [expr {$e_trunk_lo - 3.0}]
set reach [expr {$pitch * 1.5 + 3.0}]
foreach xp $pairs {
    r metal5 [expr {$xp - $reach}] $e_lo [expr {$xp + $reach}] $cap_bottom
    r metal6 [expr {$xp - $reach}] $e_lo [expr {$xp + $reach}] $e_hi
    r via5 [expr {$xp - $reach + 0.5}] [expr {$e_lo + 0.5}] [expr {$xp + $reach - 0.5}] [expr {$e_hi - 0.5}]
    r via6 [expr {$xp - 3.0}] [expr {$e_lo + 0.5}] [expr {$xp + 3.0}] [expr {$e_hi - 0.5}]
}
set xu $centre([lindex $names 0])
path "emit pair bar to a cap plate" inside TopVia1 [expr {$xu - $cap_w / 2.0}] $e_lo [lindex $pairs 0] $e_hi
path "emit second level to a pair bar" inside TopVia2 [expr {[lindex $pairs 0] - 3.5}] $e_lo [expr {[lindex $pairs 0] + 3.5}] $e_hi
foreach {p q} $pairs xq $quads {
    r metal7 [expr {$p - 3.5}] $e_lo [expr {$q + 3.5}] $e_hi
    r metal7 [expr {$xq - $trunk / 2}] $e_trunk_lo [expr {$xq + $trunk / 2}] $e_hi
}
r metal7 [expr {[lindex $quads 0] - $trunk / 2}] $e_trunk_lo [expr {[lindex $quads end] + $trunk / 2}] $e_trunk_hi
r metal7 [expr {$xr - $lead / 2}] $bottom [expr {$xr + $lead / 2}] $e_trunk_hi
text emit metal7 [expr {$xr - $lead / 2}] $bottom [expr {$xr + $lead / 2}] [expr {$bottom + 1.5}]

# CASCODE-BASE TREE (vcas)
# Three Metal2 tracks above the XRd heads, fed from the reference column. XCcb's bottom plates
# are joined on Metal5 along their top edge and held at gnd through the reference column.
set vcas_leaves {}
foreach name $names { lappend vcas_leaves [expr {$centre($name) - $facing($name) * $pitch / 2}] }
set vpairs {}
foreach {p q} $vcas_leaves { lappend vpairs [expr {($p + $q) / 2.0}] }
set vquads {}
foreach {p q} $vpairs { lappend vquads [expr {($p + $q) / 2.0}] }
set vcas_track 0.5          ;# Metal2 track width
set vcas_link  0.6          ;# Metal2 link up to the next track, and the tracks' end caps
set v3 $vcas_y
set v2 [expr {$v3 + 1.0}]
set v1 [expr {$v2 + 1.0}]
set link_half [expr {$vcas_link / 2}]
foreach {p q} $vcas_leaves xp $vpairs {
    r metal2 [expr {$p - $link_half}] $v3 [expr {$q + $link_half}] [expr {$v3 + $vcas_track}]
    r metal2 [expr {$xp - $link_half}] $v3 [expr {$xp + $link_half}] [expr {$v2 + $vcas_track}]
}
foreach {p q} $vpairs xq $vquads {
    r metal2 [expr {$p - $link_half}] $v2 [expr {$q + $link_half}] [expr {$v2 + $vcas_track}]
    r metal2 [expr {$xq - $link_half}] $v2 [expr {$xq + $link_half}] [expr {$v1 + $vcas_track}]
}
r metal2 [expr {[lindex $vquads 0] - $link_half}] $v1 [expr {[lindex $vquads end] + $link_half}] [expr {$v1 + $vcas_track}]
set cb_top [expr {$cb_cap_y + $cb_half}]
r metal5 [expr {$centre(xu1a) + 3.2 - $cb_half}] [expr {$cb_top - 2.0}] [expr {$centre(xu1b) - 3.2 + $cb_half}] $cb_top

# REFERENCE COLUMN
# Qr with Rr below it, a dummy above and XRf beside. nr, vb, vcas and gnd go up from here.
dummy $xr $row 1
hbt $xr 0
base_pad $xr 0
collector_pad $xr 0
# vb: base pad to a Metal3 riser on the right, and down on Metal2 to XRf
r metal2 [expr {$xr - 0.925}] -1.26 [expr {$xr + 2.3}] -1.03
r via2 [expr {$xr + 1.5}] -1.24 [expr {$xr + 2.2}] -1.04
set x_vb [expr {$xr + 1.85}]
# nr: collector up, across to a Metal3 riser on the left. It passes the vcas bus on Metal2
# under a gnd shield on Metal3, which is tied to the substrate line below.
r metal2 [expr {$xr - 0.925}] 1.01 [expr {$xr + 0.925}] 3.4
r metal2 [expr {$xr - 2.3}] 2.6 [expr {$xr + 0.925}] 3.4
set x_nr [expr {$xr - 1.85}]
r metal2 [expr {$x_nr - 0.45}] 2.6 [expr {$x_nr + 0.45}] 6.5
r via2 [expr {$x_nr - 0.35}] 6.1 [expr {$x_nr + 0.35}] 6.4
stack [expr {$xr - 3.3}] 3.13 [expr {$xr - 2.7}] 3.53 1 3
r metal3 [expr {$xr - 3.3}] 3.13 [expr {$x_nr + 0.6}] 5.8
# er: emitter down on Metal4 to Rr
r via2 [expr {$xr - 0.7}] -0.6 [expr {$xr + 0.7}] 0.6
r metal3 [expr {$xr - 0.925}] -0.785 [expr {$xr + 0.925}] 0.77
r via3 [expr {$xr - 0.7}] -0.6 [expr {$xr + 0.7}] 0.6
r metal4 [expr {$xr - 0.925}] -0.785 [expr {$xr + 0.925}] 0.77

set rr_pieces [lindex $ref_ballast 2]
set rr_cell [device rppd w [expr {[lindex $ref_ballast 0] / double($rr_pieces)}] l [lindex $ref_ballast 1] bar 0 guard 0]
set rw [expr {max([lindex $ref_ballast 0] / 2.0 / $rr_pieces - 0.07, 0.18)}]
set rl [expr {[lindex $ref_ballast 1] / 2.0}]
set xrr [expr {$xr + 0.6 + $rw}]
# Rr's top heads line up with the ballasts' whatever its length, and the rfb lead widens below it
set yr [expr {$yb + $bl - $rl}]
ballast_stack [lindex $rr_cell 0] $xrr $yr $rw $rl $rr_pieces 1.0
r metal4 [expr {$xr + 0.45}] [expr {$yr + $rl + 0.055}] [expr {$xr + 1.45}] 0
set rr_bottom [expr {$yr - ($rr_pieces - 1) * (2 * $rl + 1.57) - $rl - 0.425}]
set x_gnd $xrr

# XRf turned over: rfb head on top into the base bus, vb head below
set rf_cell [device rppd w [lindex $feed 0] l [lindex $feed 1] bar 0 guard 0]
set fw [expr {[lindex $feed 0] / 2.0 - 0.07}]
set fl [expr {[lindex $feed 1] / 2.0}]
set xrf [expr {$xr - 2.6}]
set yrf [expr {$rfb_lo - 0.3 - $fl - 0.425}]
place [lindex $rf_cell 0] $xrf $yrf 180
set top [expr {$yrf + $fl + 0.055}]
set bot [expr {$yrf - $fl - 0.055}]
stack [expr {$xrf - $fw - 0.1}] $top [expr {$xrf + $fw + 0.1}] [expr {$top + 0.37}] 2 3
r metal3 [expr {$xrf - $fw}] $top [expr {$xrf + $fw}] $rfb_lo
r metal2 [expr {$xr - 1.6}] [expr {$bot - 0.37}] [expr {$xr - 1.1}] -1.03
r metal2 [expr {$xr - 1.6}] -1.26 [expr {$xr - 0.925}] -1.03
r metal2 [expr {$xrf - $fw}] [expr {$bot - 0.37}] [expr {$xr - 1.1}] $bot

# rfb lead: from the base tree's centre down between Rr and XRf, then between the two middle
# bypass caps, and aside under the emitter tree's first level, so that the two ports do not
# overlap at the bottom edge.
set rfb_neck {-1.6 -0.3}    ;# Metal3 past Rr and XRf, about the reference column
set rfb_lead 4.4            ;# Metal3 and Metal4 between the bypass caps
set rfb_tail 2.0            ;# Metal3 and Metal4 aside and down to the edge
set rfb_x [expr {$xr + 6.0}]
set jog [expr {$e_trunk_hi + 0.5}]
set lead_top [expr {$rr_bottom - 0.5}]
r metal3 [expr {$xr + [lindex $rfb_neck 0]}] $lead_top [expr {$xr + [lindex $rfb_neck 1]}] $rfb_lo
stack [expr {$xr - $rfb_lead / 2}] [expr {$jog + $rfb_tail}] [expr {$xr + $rfb_lead / 2}] $lead_top 3 4
stack [expr {$xr - $rfb_lead / 2}] $jog [expr {$rfb_x + $rfb_tail / 2}] [expr {$jog + $rfb_tail}] 3 4
stack [expr {$rfb_x - $rfb_tail / 2}] $bottom [expr {$rfb_x + $rfb_tail / 2}] [expr {$jog + $rfb_tail}] 3 4
text rfb metal3 [expr {$rfb_x - $rfb_tail / 2}] $bottom [expr {$rfb_x + $rfb_tail / 2}] [expr {$bottom + 1.5}]

# BIAS BLOCK
# Tier 1 (HBTs and NMOS) below a channel of Metal3 tracks, tier 2 (PMOS, resistors, caps) above.
# Tier-1 pins rise to their track on Metal2 and tier-2 pins fall to theirs on Metal4, so the two
# tiers never meet. The array's nets come up on Metal2 through a gap in tier 1 over Qr.
set nets {gnd nr vb nb pg ne2 x y ctn su pdb pd vr vg nbot vx idet idet_ref vcc vcas}
set wide {gnd 1.2 vcc 1.2}
set t1 [expr {$v1 + 7.84}]          ;# tier-1 HBT centres, above the vcas tree
set ty [expr {$t1 + 3.78 + 1.2}]     ;# first track's lower edge
foreach net $nets {
    set w [expr {[dict exists $wide $net] ? [dict get $wide $net] : $track}]
    set track_y($net) [expr {$ty + $w / 2}]
    set track_w($net) $w
    set ty [expr {$ty + $w + $track_gap}]
}
set channel_top $ty
set t2 [expr {$channel_top + 1.5}]   ;# tier-2 gate pads

# A Metal2 riser from below onto its track, and a Metal4 drop from above.
proc reach {net x1 x2} {
    global extent
    if {[info exists extent($net)]} {
        lassign $extent($net) a b
        set extent($net) [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    } else {
        set extent($net) [list $x1 $x2]
    }
}
proc rise {net x1 y x2} {
    global track_y
    reach $net $x1 $x2
    set t $track_y($net)
    r metal2 $x1 $y $x2 [expr {$t + 0.3}]
    r via2 $x1 [expr {$t - 0.1}] $x2 [expr {$t + 0.1}]
}
proc drop {net x1 y x2} {
    global track_y
    reach $net $x1 $x2
    set t $track_y($net)
    r metal4 $x1 [expr {$t - 0.3}] $x2 $y
    r via3 $x1 [expr {$t - 0.1}] $x2 [expr {$t + 0.1}]
}

# Tier-1 npn13G2: collector up the middle, emitter out to the right, base out to the left.
proc bias_hbt {x y c b e} {
    hbt $x $y
    collector_pad $x $y
    r metal2 [expr {$x + 0.925}] [expr {$y - 0.785}] [expr {$x + 2.2}] [expr {$y + 0.77}]
    rise $e [expr {$x + 1.7}] [expr {$y - 0.785}] [expr {$x + 2.2}]
    base_pad $x $y
    r metal2 [expr {$x - 2.2}] [expr {$y - 1.26}] [expr {$x - 0.925}] [expr {$y - 1.03}]
    rise $c [expr {$x - 0.3}] [expr {$y + 1.01}] [expr {$x + 0.3}]
    rise $b [expr {$x - 2.2}] [expr {$y - 1.26}] [expr {$x - 1.7}]
}
# vcas rises right of vb, away from nr, on one narrow riser: it is the only vcas wire that
# crosses the other tracks
set x_cas [expr {$xr + 3.7}]
set x [expr {$xr - 7.85 - ([llength $hbt_left] / 4 - 1) * $pitch}]
foreach {name c b e} $hbt_left {
    bias_hbt $x $t1 $c $b $e
    set x [expr {$x + $pitch}]
}
set x_hbt_left [expr {$xr - 7.85 - ([llength $hbt_left] / 4 - 1) * $pitch - 3.4}]
set x [expr {$xr + 7.85}]
foreach {name c b e} $hbt_right {
    bias_hbt $x $t1 $c $b $e
    set x [expr {$x + $pitch}]
}

# The array's nets: risers from the reference column onto Metal2 below tier 1
set yc1 [expr {$v1 + 2.34}]
set yc2 [expr {$v1 + 3.74}]
r metal3 [expr {$x_nr - 0.45}] 6.05 [expr {$x_nr + 0.45}] $yc2
stack [expr {$x_nr - 0.45}] $yc1 [expr {$x_nr + 0.45}] $yc2 2 3
rise nr [expr {$x_nr - 0.3}] $yc1 [expr {$x_nr + 0.3}]
r metal3 [expr {$x_vb - 0.45}] -1.3 [expr {$x_vb + 0.45}] $yc2
stack [expr {$x_vb - 0.45}] $yc1 [expr {$x_vb + 0.45}] $yc2 2 3
rise vb [expr {$x_vb - 0.3}] $yc1 [expr {$x_vb + 0.3}]
# vcas: the tree's root at the reference column, over on Metal4 to its riser
r via2 [expr {$xr - 0.3}] $v1 [expr {$xr + 0.3}] [expr {$v1 + 0.5}]
r via3 [expr {$xr - 0.3}] $v1 [expr {$xr + 0.3}] [expr {$v1 + 0.5}]
r metal3 [expr {$xr - 0.3}] [expr {$v1 - 0.05}] [expr {$xr + 0.3}] [expr {$v1 + 0.55}]
set vcas_root 0.6           ;# Metal4 over to the riser and up to the bias block
set vcas_rise 0.3           ;# Metal2 riser across the channel to the vcas track
r metal4 [expr {$xr - 0.3}] [expr {$v1 - 0.05}] [expr {$x_cas + $vcas_root / 2}] [expr {$v1 - 0.05 + $vcas_root}]
r metal4 [expr {$x_cas - $vcas_root / 2}] [expr {$v1 - 0.05}] [expr {$x_cas + $vcas_root / 2}] $yc2
stack [expr {$x_cas - 0.45}] $yc1 [expr {$x_cas + 0.45}] $yc2 2 4
rise vcas [expr {$x_cas - $vcas_rise / 2}] $yc1 [expr {$x_cas + $vcas_rise / 2}]
r metal5 [expr {$x_gnd - 0.5}] $rr_bottom [expr {$x_gnd + 0.5}] [expr {$yc1 + 1.0}]
r metal5 [expr {$xr - 0.45}] $yc1 [expr {$x_gnd + 0.5}] [expr {$yc1 + 1.0}]
stack [expr {$xr - 0.45}] $yc1 [expr {$xr + 0.45}] $yc2 2 5
rise gnd [expr {$xr - 0.3}] $yc1 [expr {$xr + 0.3}]
stack [expr {$xr - 0.05}] [expr {$row + 3.13}] [expr {$xr + 0.95}] [expr {$row + 3.53}] 1 5

# Tier-1 NMOS left of the HBTs, gate pads at the bottom, over a substrate tap
set mos_cells {}
set span 0
foreach {name w l d g src} $nmos {
    set dev [device sg13_hv_nmos w $w l $l topc 0 botc 1 lmin 0.45 wmin 0.15]
    set half [expr {max(abs([lindex [pin $dev D] 0]), abs([lindex [pin $dev S] 0])) + 0.9}]
    lappend mos_cells $dev $half
    set span [expr {$span + 2 * $half + 1.0}]
}
set x [expr {$x_hbt_left - 2.5 - $span}]
set x_nmos $x
set yg [expr {$t1 - 2.0}]
foreach {name w l d g src} $nmos {dev half} $mos_cells {
    set x [expr {$x + $half + 0.5}]
    set gy [lindex [pin $dev G] 1]
    set oy [expr {$yg - $gy}]
    place [lindex $dev 0] $x $oy
    foreach side {D S} net [list $d $src] {
        lassign [pin $dev $side] px py
        set px [expr {$x + $px}]
        set py [expr {$oy + $py}]
        if {$w < 0.5} {
            # a narrow device's drain and source pads are under the Metal1 area rule
            set out [expr {$side eq "D" ? -0.3 : 0.3}]
            r metal1 [expr {min($px - 0.15, $px + $out)}] [expr {$py - 0.105}] [expr {max($px + 0.15, $px + $out)}] [expr {$py + 0.105}]
        }
        rise $net [expr {$px - 0.1}] $py [expr {$px + 0.1}]
    }
    set dx [expr {$x + [lindex [pin $dev D] 0]}]
    set gh [expr {max($l / 2.0 - 0.11, 0.1)}]
    r metal2 [expr {$x - $gh}] [expr {$yg - 0.545}] [expr {$x + $gh}] [expr {$yg + 0.145}]
    r metal2 [expr {$dx - 0.95}] [expr {$yg - 0.545}] [expr {$x + $gh}] [expr {$yg - 0.245}]
    rise $g [expr {$dx - 0.95}] [expr {$yg - 0.545}] [expr {$dx - 0.55}]
    set x [expr {$x + $half + 0.5}]
}
# substrate tap under the NMOS, tied to gnd at its left end
set ptap_y [expr {$yg - 1.6}]
r psd [expr {$x_nmos - 1.5}] [expr {$ptap_y - 0.5}] [expr {$x + 0.5}] [expr {$ptap_y + 0.5}]
r psc [expr {$x_nmos - 1.3}] [expr {$ptap_y - 0.08}] [expr {$x + 0.3}] [expr {$ptap_y + 0.08}]
r metal1 [expr {$x_nmos - 1.4}] [expr {$ptap_y - 0.2}] [expr {$x + 0.4}] [expr {$ptap_y + 0.2}]
stack [expr {$x_nmos - 1.5}] [expr {$ptap_y - 0.25}] [expr {$x_nmos - 0.9}] [expr {$ptap_y + 0.25}] 1 2
rise gnd [expr {$x_nmos - 1.5}] $ptap_y [expr {$x_nmos - 0.9}]

# Tier-2 drops: a pin's Metal2 up to Metal4 on a pad shifted by dx, then down to its track
proc drop_from {net x y dx} {
    set x1 [expr {min($x - 0.1, $x + $dx - 0.1)}]
    set x2 [expr {max($x + 0.1, $x + $dx + 0.1)}]
    r metal3 $x1 $y $x2 [expr {$y + 0.4}]
    r metal4 $x1 $y $x2 [expr {$y + 0.4}]
    r via2 [expr {$x - 0.1}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$y + 0.35}]
    r via3 [expr {$x - 0.1}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$y + 0.35}]
    drop $net [expr {$x + $dx - 0.1}] [expr {$y + 0.4}] [expr {$x + $dx + 0.1}]
}

# Tier-2 PMOS in one n-well, gate pads at the bottom, an n-well tap above
set x [expr {$x_nmos + 1}]
set x_pmos $x
set ptop 0
foreach {name w l d g src} $pmos {
    set dev [device sg13_hv_pmos w $w l $l topc 0 botc 1 lmin 0.4 wmin 0.15]
    set half [expr {max(abs([lindex [pin $dev D] 0]), abs([lindex [pin $dev S] 0])) + 0.9}]
    set x [expr {$x + $half}]
    set gy [lindex [pin $dev G] 1]
    set oy [expr {$t2 - $gy}]
    place [lindex $dev 0] $x $oy
    foreach side {D S} net [list $d $src] shift {-0.3 0.3} {
        lassign [pin $dev $side] px py
        set px [expr {$x + $px}]
        set yd [expr {$oy + $py - $w / 2.0 + 0.03}]
        if {$w < 0.5} {
            # a narrow device's drain and source pads are under the Metal1 and Metal2 area rules
            r metal1 [expr {min($px - 0.15, $px + $shift)}] [expr {$oy + $py - 0.105}] [expr {max($px + 0.15, $px + $shift)}] [expr {$oy + $py + 0.105}]
            r metal2 [expr {min($px - 0.1, $px + $shift)}] $yd [expr {max($px + 0.1, $px + $shift)}] [expr {$yd + 0.4}]
        }
        drop_from $net $px $yd $shift
        set ptop [expr {max($ptop, $oy + $py + $w / 2.0)}]
    }
    r metal2 [expr {$x - 0.1}] [expr {$t2 - 0.9}] [expr {$x + 0.1}] $t2
    r metal3 [expr {$x - 0.15}] [expr {$t2 - 1.0}] [expr {$x + 0.15}] [expr {$t2 - 0.5}]
    r metal4 [expr {$x - 0.15}] [expr {$t2 - 1.0}] [expr {$x + 0.15}] [expr {$t2 - 0.5}]
    r via2 [expr {$x - 0.1}] [expr {$t2 - 0.9}] [expr {$x + 0.1}] [expr {$t2 - 0.6}]
    r via3 [expr {$x - 0.1}] [expr {$t2 - 0.9}] [expr {$x + 0.1}] [expr {$t2 - 0.6}]
    drop $g [expr {$x - 0.1}] [expr {$t2 - 0.5}] [expr {$x + 0.1}]
    set x [expr {$x + $half + 0.6}]
}
set ntap_y [expr {$ptop + 2.0}]
r nwell [expr {$x_pmos - 1.2}] [expr {$t2 - 0.9}] [expr {$x + 0.6}] [expr {$ntap_y + 1.0}]
r nsd [expr {$x_pmos - 0.8}] [expr {$ntap_y - 0.5}] [expr {$x + 0.2}] [expr {$ntap_y + 0.5}]
r nsc [expr {$x_pmos - 0.6}] [expr {$ntap_y - 0.08}] [expr {$x}] [expr {$ntap_y + 0.08}]
r metal1 [expr {$x_pmos - 0.7}] [expr {$ntap_y - 0.2}] [expr {$x + 0.1}] [expr {$ntap_y + 0.2}]
stack [expr {$x_pmos - 0.8}] [expr {$ntap_y - 0.3}] [expr {$x_pmos - 0.2}] [expr {$ntap_y + 0.3}] 1 4
drop vcc [expr {$x_pmos - 0.65}] $ntap_y [expr {$x_pmos - 0.35}]
set x [expr {$x + 2.5}]

# Tier-2 resistors, upright in pieces: the first net drops from the first piece's foot, the second
# from the last piece's, and the pieces are joined alternately at their heads and their feet.
set foot [expr {$t2 + 0.8}]
foreach {name w l pieces a b} $resistors {
    set piece [expr {$l / double($pieces)}]
    set dev [device rppd w $w l $piece bar 0 guard 0]
    set hw [expr {max($w / 2.0 - 0.07, 0.18)}]
    set step [expr {$w + 1.2}]
    set yr [expr {$foot + 0.425 + $piece / 2.0}]
    set head [expr {$yr + $piece / 2.0 + 0.055}]
    set x [expr {$x + 0.6}]
    for {set i 0} {$i < $pieces} {incr i} {
        place [lindex $dev 0] $x $yr
        foreach y [list $foot $head] {
            r metal2 [expr {$x - $hw - 0.1}] $y [expr {$x + $hw + 0.1}] [expr {$y + 0.37}]
        }
        if {$i == 0 || $i == $pieces - 1} {
            set net [expr {$i == 0 ? $a : $b}]
            r metal3 [expr {$x - 0.2}] $foot [expr {$x + 0.2}] [expr {$foot + 0.4}]
            r via2 [expr {$x - 0.1}] [expr {$foot + 0.085}] [expr {$x + 0.1}] [expr {$foot + 0.285}]
            r via3 [expr {$x - 0.1}] [expr {$foot + 0.085}] [expr {$x + 0.1}] [expr {$foot + 0.285}]
            drop $net [expr {$x - 0.15}] [expr {$foot + 0.37}] [expr {$x + 0.15}]
        }
        if {$i < $pieces - 1} {
            set y [expr {$i % 2 == 0 ? $head : $foot}]
            r metal2 $x $y [expr {$x + $step}] [expr {$y + 0.37}]
        }
        set x [expr {$x + $step}]
    }
    set x [expr {$x + 0.6}]
}

# MIM caps dropping onto the tracks: bottom plate from its left edge, top plate from its right,
# or the other way round where flip is 1
proc cap_drops {dev xc yc w top_net bottom_net {flip 0}} {
    global cap_boxes
    place [lindex $dev 0] $xc $yc
    set half [expr {$w / 2.0 + 0.6}]
    lappend cap_boxes [list [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]]
    set yp [expr {$yc - $half}]
    set xl [expr {$flip ? $xc + $half - 1.2 : $xc - $half}]
    r metal5 $xl [expr {$yp - 2.2}] [expr {$xl + 1.2}] $yp
    stack $xl [expr {$yp - 2.2}] [expr {$xl + 1.2}] [expr {$yp - 1.2}] 4 5
    drop $bottom_net [expr {$xl + 0.3}] [expr {$yp - 1.7}] [expr {$xl + 0.9}]
    set xt [expr {$flip ? $xc - $w / 2.0 + 2.3 : $xc + $w / 2.0 - 0.3}]
    r metal6 [expr {$xt - 2.0}] [expr {$yp - 3.4}] $xt $yc
    topvia1 [expr {$xt - 1.6}] [expr {$yp - 3.0}] [expr {$xt - 0.4}] [expr {$yp - 0.8}]
    stack [expr {$xt - 1.6}] [expr {$yp - 3.0}] [expr {$xt - 0.4}] [expr {$yp - 0.8}] 4 5
    drop $top_net [expr {$xt - 1.3}] [expr {$yp - 1.9}] [expr {$xt - 0.7}]
}
# Supply decoupling over the bias block, right of the reference column: its Metal5 plate (gnd)
# shields the tracks below it. MIM may lie over devices, and only the small caps' MIM must keep out.
set w [lindex $vcc_cap 0]
set vc [device cap_cmim w $w l [lindex $vcc_cap 1] wmax 0 lmax 0]
set half [expr {$w / 2.0 + 0.6}]
set xv [expr {$xr + 4.5 + $half}]   ;# clear of the coll lead
set yv [expr {$yc1 + 1.6 + $half}]
place [lindex $vc 0] $xv $yv
lappend cap_boxes [list [expr {$xv - $half}] [expr {$yv - $half}] [expr {$xv + $half}] [expr {$yv + $half}]]
r metal5 [expr {$x_gnd - 0.5}] $yc1 [expr {$xv - $half + 1.0}] [expr {$yv - $half + 1.0}]
# gnd: the plate straight down onto the gnd track, which only gnd's own drops reach
set xg [expr {$xv + $half - 4.0}]
stack [expr {$xg - 0.6}] [expr {$track_y(gnd) - 0.3}] [expr {$xg + 0.6}] [expr {$track_y(gnd) + 0.3}] 4 5
drop gnd [expr {$xg - 0.6}] [expr {$track_y(gnd) + 0.3}] [expr {$xg + 0.6}]
# vcc: a TopMetal1 tab out to the right, down through a Metal5 island onto the vcc track
set xt [expr {$xv + $w / 2.0 - 0.2}]
set yt $track_y(vcc)
r metal6 [expr {$xt - 2.0}] [expr {$yt - 1.4}] [expr {$xv + $half + 3.4}] [expr {$yt + 1.4}]
topvia1 [expr {$xv + $half + 1.0}] [expr {$yt - 0.8}] [expr {$xv + $half + 2.2}] [expr {$yt + 0.8}]
stack [expr {$xv + $half + 1.0}] [expr {$yt - 0.8}] [expr {$xv + $half + 2.2}] [expr {$yt + 0.8}] 4 5
drop vcc [expr {$xv + $half + 1.3}] [expr {$yt + 0.3}] [expr {$xv + $half + 1.9}]
set x [expr {$xv + $half + 4.5}]

# The vx cap right of it, over the channel in the same way and level with its bottom edge, so that
# the supply cap's top edge stays the block's and sets the coll lead's length. Its gnd plate drops
# straight onto the gnd track and its top plate through a tab on the right onto vx. It keeps 1.9 um
# from the supply cap's vcc tab (TM1.b).
set cx [device cap_cmim w [lindex $vx_cap 0] l [lindex $vx_cap 1] wmax 0 lmax 0]
set w [lindex $vx_cap 0]
set half [expr {$w / 2.0 + 0.6}]
set xx [expr {$x + $half + 0.8}]
set yx [expr {$yc1 + 1.6 + $half}]
place [lindex $cx 0] $xx $yx
lappend cap_boxes [list [expr {$xx - $half}] [expr {$yx - $half}] [expr {$xx + $half}] [expr {$yx + $half}]]
set xg [expr {$xx - $half + 4.0}]
stack [expr {$xg - 0.6}] [expr {$track_y(gnd) - 0.3}] [expr {$xg + 0.6}] [expr {$track_y(gnd) + 0.3}] 4 5
drop gnd [expr {$xg - 0.6}] [expr {$track_y(gnd) + 0.3}] [expr {$xg + 0.6}]
set xt [expr {$xx + $w / 2.0 - 0.2}]
set yt $track_y(vx)
r metal6 [expr {$xt - 2.0}] [expr {$yt - 1.4}] [expr {$xx + $half + 3.4}] [expr {$yt + 1.4}]
topvia1 [expr {$xx + $half + 1.0}] [expr {$yt - 0.8}] [expr {$xx + $half + 2.2}] [expr {$yt + 0.8}]
stack [expr {$xx + $half + 1.0}] [expr {$yt - 0.8}] [expr {$xx + $half + 2.2}] [expr {$yt + 0.8}] 4 5
drop vx [expr {$xx + $half + 1.3}] [expr {$yt + 0.3}] [expr {$xx + $half + 1.9}]
set x [expr {$xx + $half + 4.5}]

# The nr cap beyond the vx cap's tab, above the channel, dropping from its bottom edge
set comp [device cap_cmim w [lindex $comp_cap 0] l [lindex $comp_cap 1] wmax 0 lmax 0]
set w [lindex $comp_cap 0]
set x [expr {$x + $w / 2.0 + 0.6}]
cap_drops $comp $x [expr {$t2 + 3.6 + $w / 2.0}] $w nr gnd

# XCcas left of the reference column, mirroring the supply cap, on the vcas tree's first level 6 um
# from its root. Its TopMetal1 tab keeps clear of the coll lead above the root.
set w [lindex $cas_cap 0]
set cas [device cap_cmim w $w l [lindex $cas_cap 1] wmax 0 lmax 0]
set half [expr {$w / 2.0 + 0.6}]
set xc [expr {$xr - 4.0 - $half}]
set yc [expr {$yc1 + 1.6 + $half}]
place [lindex $cas 0] $xc $yc
lappend cap_boxes [list [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]]
r metal5 [expr {$xc + $half - 1.0}] $yc1 $xr [expr {$yc - $half + 1.0}]
set xi [expr {$xr - 6.0}]
stack [expr {$xi - 0.5}] [expr {$v1 - 0.05}] [expr {$xi + 0.5}] [expr {$v1 + 0.55}] 2 5
topvia1 [expr {$xi - 0.6}] [expr {$v1 - 0.45}] [expr {$xi + 0.6}] [expr {$v1 + 0.95}]
r metal6 [expr {$xi - 0.95}] [expr {$v1 - 0.8}] [expr {$xi + 0.95}] $yc

# Each track runs between its outermost pins, and the ports' tracks also reach the left edge.
set bx1 [expr {$x_nmos - 3.5}]
foreach net {gnd vcc pd idet idet_ref} { reach $net $bx1 $bx1 }
foreach net $nets {
    lassign $extent($net) a b
    r metal3 [expr {$a - 0.3}] [expr {$track_y($net) - $track_w($net) / 2}] [expr {$b + 0.3}] [expr {$track_y($net) + $track_w($net) / 2}]
}
foreach net {gnd vcc pd idet idet_ref} {
    text $net metal3 $bx1 [expr {$track_y($net) - $track_w($net) / 2}] [expr {$bx1 + 1.5}] [expr {$track_y($net) + $track_w($net) / 2}]
}

# COLL LEAD
# TopMetal2 from the collector tree's centre straight up over the bias block to the top edge
select top cell
set top_edge [lindex [box values] 3]
puts "pa_core.tcl: top edge at $top_edge um"
r metal7 [expr {$xr - $lead / 2}] $coll_trunk [expr {$xr + $lead / 2}] $top_edge
text coll metal7 [expr {$xr - $lead / 2}] [expr {$top_edge - 1.5}] [expr {$xr + $lead / 2}] $top_edge

# STRAP FIGURES
# A tree level runs from its branch's centre to the centre it joins. A stub, link or lead runs
# between the edges of what it joins, and a bend is taken on its centre line.
set to_half   [expr {abs($centre([lindex $names 0]) - [lindex $pairs 0])}]
set to_pair   [expr {abs([lindex $quads 0] - [lindex $pairs 0])}]
set to_quad   [expr {$xr - [lindex $quads 0]}]
set halves_n  [llength $names]
set pairs_n   [llength $pairs]
set quads_n   [llength $quads]
set strap_parts {}

strap rfb "pair bar, pair centre to a half cell" Metal3 [expr {$bar_hi - $bar_lo}] $to_half $halves_n
strap rfb "link, pair bar to the second level" Metal2 $rfb_link [expr {$bar_lo - $second_hi}] $pairs_n
strap rfb "second level" Metal2 [expr {$second_hi - $second_lo}] $to_pair $pairs_n
strap rfb "first level" Metal3 [expr {[lindex $rfb_first 1] - [lindex $rfb_first 0]}] $to_quad $quads_n
strap rfb "lead, past Rr and XRf" Metal3 [expr {[lindex $rfb_neck 1] - [lindex $rfb_neck 0]}] [expr {$rfb_lo - $lead_top}] 1
strap rfb "lead, between the bypass caps" Metal3+Metal4 $rfb_lead [expr {$lead_top - $jog - $rfb_tail / 2}] 1
strap rfb "lead, aside under the emitter tree" Metal3+Metal4 $rfb_tail [expr {$rfb_x - $xr}] 1
strap rfb "lead, down to the bottom edge" Metal3+Metal4 $rfb_tail [expr {$jog + $rfb_tail / 2 - $bottom}] 1

strap emit "pair bar, pair centre to a half cell" TopMetal1 $pair_bar $to_half $halves_n
strap emit "second level" TopMetal2 $pair_bar $to_pair $pairs_n
strap emit "stub, second level to the first" TopMetal2 $trunk [expr {$e_lo - $e_trunk_hi}] $quads_n
strap emit "first level" TopMetal2 $trunk $to_quad $quads_n
strap emit "lead to the bottom edge" TopMetal2 $lead [expr {$e_trunk_lo - $bottom}] 1

strap coll "pair bar, pair centre to a half cell" TopMetal1 $pair_bar $to_half $halves_n
strap coll "second level" TopMetal2 $pair_bar $to_pair $pairs_n
strap coll "stub, second level to the first" TopMetal2 $trunk [expr {$coll_trunk - $coll_hi}] $quads_n
strap coll "first level" TopMetal2 $trunk $to_quad $quads_n
strap coll "lead to the top edge" TopMetal2 $lead [expr {$top_edge - $coll_trunk - $trunk}] 1

strap vcas "pair track, pair centre to an XRd" Metal2 $vcas_track [expr {abs([lindex $vpairs 0] - [lindex $vcas_leaves 0])}] $halves_n
strap vcas "link to the second level" Metal2 $vcas_link [expr {$v2 - $v3 - $vcas_track}] $pairs_n
strap vcas "second level" Metal2 $vcas_track [expr {abs([lindex $vquads 0] - [lindex $vpairs 0])}] $pairs_n
strap vcas "link to the first level" Metal2 $vcas_link [expr {$v1 - $v2 - $vcas_track}] $quads_n
strap vcas "first level" Metal2 $vcas_track [expr {$xr - [lindex $vquads 0]}] $quads_n
strap vcas "root, across to the riser" Metal4 $vcas_root [expr {$x_cas - $xr}] 1
strap vcas "root, up to the bias block" Metal4 $vcas_root [expr {$yc1 - $v1 + 0.05 - $vcas_root / 2}] 1
strap vcas "riser across the channel to its track" Metal2 $vcas_rise [expr {$track_y(vcas) - $yc1}] 1

set file [open $work/straps.txt w]
puts $file "# net\tpart\tmetal\twidth_um\tlength_um\tbranches"
foreach part $strap_parts {
    puts $file [format "%s\t%s\t%s\t%.3f\t%.3f\t%d" {*}$part]
}
close $file

set file [open $work/paths.txt w]
puts $file "# path\tcount\tlayers\tx1\ty1\tx2\ty2"
foreach box $path_boxes {
    puts $file [format "%s\t%s\t%s\t%.3f\t%.3f\t%.3f\t%.3f" {*}$box]
}
close $file

# FILL EXCLUSION
# Magic's fillblock, written as NoMetFiller (160/0), keeps the kit's Metal1 to TopMetal2 fill off
# the array with its trees and leads and off every capacitor. It lies on the comment plane, so the
# extraction sees no shield in it. The kit's obstruction types (obsm1 and so on) lie on the metal
# planes and must not be used here: under them the extracted coll fell from 71 to 7 fF.
set keep_out [list \
    [list -3.4 $bottom $right [expr {$v1 + 0.6}]] \
    [list [expr {$xr - $lead / 2 - 1}] $v1 [expr {$xr + $lead / 2 + 1}] $top_edge]]
foreach area [concat $keep_out $cap_boxes] { r fillblock {*}$area }

select top cell
gds write build/gds/pa_core.gds
quit -noprompt
