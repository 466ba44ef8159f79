# Layout notes: pa_core and pa_det

The core is drawn by one Magic script, `layout/pa_core.tcl`, from the kit's devices: Magic's
generators for the rppd resistors, the cap_cmim capacitors and the HV MOS, and the kit's own
npn13G2 cell from sg13g2_pr.gds (read with `gds readonly true`). `make layout` runs it and then
`layout/extblock.py`, which adds the EXTBlock layer that Magic leaves out of its rppd cells.
build/gds/pa_core.gds is the view that is signed off and taped out, fill exclusion included.
Every size sits at the top of the script, as in cells/*.sp, so a change of the schematic is a
change of a few numbers there. While drawing, the script also writes the strap parts
(build/layout/straps.txt) and the boxes of the current paths (build/layout/paths.txt) from the
same variables that draw them.

![pa_core](pa_core_layout.png)

## Floorplan

The array is one row of npn13G2 columns at a 5.8 um pitch, the common-emitter row under the
common-base row (6.21 um apart, their substrate rings shared). Each cell is two half cells of
three columns, Xuka and Xukb, placed mirror-wise about the reference column. From left to right
the row holds a dummy column, Xu1a to Xu4a, the reference column (Qr with Rr below it and a dummy
above), Xu4b to Xu1b, and a dummy column, so every cell's centroid lies on the reference cell.
The b halves are drawn as mirror images of the a halves, so every tree below is symmetric about
the reference column. Every dummy has its base, emitter and collector shorted to the substrate,
so LVS drops it.

- Each half cell's emitters climb to its own Metal3 to TopMetal1 bus (eb). A 4 um Metal4 strap
  takes the DC to the ballast below the rows, and a TopMetal1 sheet takes the RF to the top
  plate of the half cell's 1 pF bypass cap (15.6 x 42.7 um), which lies straight below it.
- The 12 um ballast (1.5 um long) is one piece under the half cell; its top head stays below the
  rows whatever its length, and a longer piece grows downward. A ballast wider than the half cell's
  17.4 um is drawn as parallel pieces one under the other, 2.3 um apart (LVS merges them), as the
  24 um one of an earlier sizing was; the script takes the count from the SIZES block. Rr is one
  4 um piece, a third of a half cell's ballast in width and 1.41 um long, trimmed for iq
  (cells/pa_bias.sp).
- Each half cell's common-base bases sit on a Metal1 line and a Metal4 bar (cb). A Metal4 riser
  climbs from that bar in the inner gap on the outer side of the middle column, past the
  collector tree, to XRd (7.5 um long). XCcb (3.65 um) lies beside it, its top plate joined to the
  riser through a TopVia1 island and a TopMetal1 sheet that covers the whole cap, its bottom
  plate on a Metal5 gnd strip along the caps' top edge.
- Three equal-branch trees feed the half cells from the reference column: rfb below the rows,
  coll above them and emit along the bypass caps' bottom edge. Each has pair bars over two half
  cells, a second level joining two pairs and a first level joining the two sides, so every half
  cell sees the same path to the centre. vcas is fed the same way to the eight XRd, on three
  Metal2 tracks above them.
- The bias block sits above the cascode-base parts, which the longer XRd lifts by 4.1 um. nr,
  gnd, vb and vcas come up from the reference column through a gap in its HBT row. The eight vx
  sinks (Qsa to Qsh) sit four at each end of that row. The flipped follower's PMOS join the one
  n-well, Mf as four 9 um pieces and Mu as six 10 um pieces (LU.a). The string resistors
  stand upright in pieces joined head to head (Rt four of 8.9 um, Rb four of 14 um, R3 and Rp
  two each), so both ends of each reach the tracks from below. The channel carries vr, vg and vx
  as tracks of their own.
- XCcas (25.8 um, 1 pF) lies over the bias block left of the reference column, mirroring the
  63 um supply cap on the right. Its TopMetal1 tab lands on the vcas tree's first level 6 um from
  the root, just clear of the coll lead. XCx (44.7 um, 3 pF) lies over the channel right of
  the supply cap, level with its bottom edge, with its gnd plate straight down onto the gnd
  track and a TopMetal1 tab on its right down onto vx. XCc stands beyond that tab.
- The coll lead rises on TopMetal2 from the collector tree's centre over the bias block's
  channel to the top edge. The rfb lead runs down between Rr and XRf, between the two middle
  bypass caps, and 6 um aside under the emitter tree's first level, so that the rfb and emit
  ports sit side by side on the bottom edge.

The block is 255.7 x 164.0 um (x from -46.7 to 209.0 um and y from -66.6 to 97.4 um, with the
origin at the left dummy's common-emitter device).

| port | layer | place | lead from its tree |
|---|---|---|---|
| coll | TopMetal2, 6 um | top edge (y 97.4 um), over the reference column | 82.3 um |
| emit | TopMetal2, 6 um | bottom edge, under the reference column | 3.0 um |
| rfb | Metal3 and Metal4, 2 um | bottom edge, 6 um right of emit | 66.8 um |
| vcc, gnd, pd, idet, idet_ref | Metal3 | left end of their tracks | |

### The collector port

The coll port stays at the top edge, 82.3 um above the collector tree's first level (y 15.1 um),
because the bias block covers the whole top side of the array. The reference column at
x = 75.4 um is both the root of the three trees and the bias block's tap (nr, vb, vcas and gnd
rise from it), so the block must stand on that axis. It spans x = -46.7 to 209.0 um, wider than
the array (-3.4 to 154.2 um), and y = 33.2 to 97.4 um, and the cascode-base parts and the vcas tree
fill the 18 um between the collector tree and the block. The other edges are further from the
first level's centre: 122 um to the left edge, 134 um to the right edge (either way the lead
would also pass the bias block's tracks), and 80 um to the bottom edge through the column of
bypass caps, between the emit and rfb ports. A port within about 20 um of the array would need
the bias block beside the array, a block about 410 um wide with nr, vb and vcas run more than
80 um from the reference column, so we kept the top edge.

What we did instead was to lower that edge. XCx had stood above the channel and set the top
edge at 113.7 um (a 98.6 um lead). Over the channel beside the supply cap it leaves the supply
cap's top at 97.4 um as the edge, so the lead is 82.3 um (56.5 pH) and the block 3,640 um2
smaller. The lead's L and R stay in the benches through cells/pa28.sp.

## Current margins

Every via and strap is sized for the ff_cold peak at rated drive with 1.5 times margin against
the process specification's current-density table (11 years at 105 C), with room for the
redesign that follows: 60 mA peak (25 mA DC) on coll and emit, 7.5 mA peak (3.1 mA DC and
4.4 mA of RF) a half cell, 2.5 mA peak a column. `make vias` counts the cuts of each path in
build/gds/pa_core.gds, inside boxes that the script prints where it draws the path.

The ballast path carries the DC and the part of the RF that the bypass cap leaves it. The cap is
1/(2 pi x 28 GHz x 1 pF) = 5.68 ohm, and the part is the divider's magnitude:

    |Zc| / |R + Zc| = 5.68 / |38 - j5.68| = 5.68 / 38.42 = 0.148

so the path carries 3.1 + 0.148 x 4.4 = 3.75 mA at the peak. The 4.7 ohm of via and bar
resistance that a trial extraction found in series with each ballast would lower the divider to
5.68 / |42.7 - j5.68| = 0.132, and we keep 0.148, the higher of the two.

| path | drawn | limit | peak | margin |
|---|---|---|---|---|
| coll and emit common leads | TopMetal2, 6 um | 96 mA | 60 mA | 1.6 |
| first level, each side | TopMetal2, 3 um | 48 mA | 30 mA | 1.6 |
| second level, each pair | TopMetal2, 3 um | 48 mA | 15 mA | 3.2 |
| second level to pair bar | 3 TopVia2 | 30 mA | 15 mA | 2.0 |
| pair bar at its centre | TopMetal1, 3 um | 45 mA | 15 mA | 3.0 |
| emit pair bar to a cap plate | 26 TopVia1 | 36 mA | 7.5 mA | 4.9 |
| eb to the bypass cap | TopMetal1 sheet, 13.6 um | 204 mA | 7.5 mA | 27 |
| ballast strap | Metal4, 4 um | 8.0 mA | 3.75 mA | 2.1 |
| ballast head | 29 each of Via1 to Via3 (Via4 at the bottom head) | 11.6 mA | 3.75 mA | 3.1 |
| ballast head contacts (generator) | 35 | 10.5 mA | 3.75 mA | 2.8 |
| ballast | rppd, 12 um | 14.4 mA | 3.75 mA | 3.8 |
| CB collector off the kit's bar | 5 Via1 on the bar, Metal1 across its 1.85 um edge | 3.85 mA | 2.5 mA | 1.54 |
| CB collector, Via1 / Via2 to Via4 / TopVia1 | 17 / 16 each / 4 | 6.8 / 6.4 / 5.6 mA | 2.5 mA | 2.7 / 2.6 / 2.2 |
| mid, CE collector to CB emitter | Metal2, 3 um | 6 mA | 2.5 mA | 2.4 |
| CE collector off the kit's bar | 5 Via1 on the bar, Metal1 across its 1.85 um edge | 3.85 mA | 2.5 mA | 1.54 |
| CE collector Via1 | 17 | 6.8 mA | 2.5 mA | 2.7 |
| CE emitter, Via2 to Via4 / TopVia1 | 12 each / 4 | 4.8 / 5.6 mA | 2.5 mA | 1.9 / 2.2 |
| kit cell's own emitter Via1 (CE and CB) | 8 | 3.2 mA | 2.5 mA | 1.3 |

A collector leaves the kit's npn13G2 cell on a Metal1 bar 1.85 um long and 0.24 um tall, over one
contact bar. The current leaves the bar either up through the Via1 on it or in Metal1 across its
long edge, so the bar alone allows 1.85 mA (0.74 times the peak), which is what the common-base
collector had with its Via1 drawn off the bar. Each collector now has one row of Via1 over the bar
at the small arrays' 0.41 um pitch, five cuts on the bar (2.0 mA) in a Metal1 and Metal2 band 2 um
wide that reaches past the bar's ends. With the edge's 1.85 mA that is 3.85 mA, 1.54 times the
peak, and the bar's two 0.24 um ends add 0.48 mA more into the band. The common-base collector's
Metal2 then comes within 0.24 um of the emitter's pad (mid), which added 0.5 fF from coll to each
half cell's mid.

One row stays under 1.5: the kit cell's own eight emitter Via1, which fill its 0.7 um emitter
Metal1. It holds 1.3 times the peak and 3.1 times the column's DC at rated drive (1.03 mA).
Note that the table gives a current for one 0.16 um contact, and the kit cell's collector and
base contacts are bars (1.65 um and 1.52 um), which it does not rate.

## Straps

Magic extracts no inductance, so every RF strap is worked out by the strip formula for a bar of
width w, thickness t and length l, L = 0.2 l [ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l] nH with l
in mm, and its DC resistance from the sheet resistance. Thicknesses and sheets are the kit's
typical values in libs.tech/parasitics/itf/sg13g2_typ.itf: Metal2 to Metal5 0.49 um and
88 mohm/sq, TopMetal1 2.0 um and 18 mohm/sq, TopMetal2 3.0 um and 11 mohm/sq. Metal3 and Metal4
joined along their length count as one bar 2.01 um thick at half the sheet.

`layout/pa_core.tcl` prints each strap part's metal, width, length and branch count from the
variables that draw it, into build/layout/straps.txt. A tree level runs from its branch's centre
to the centre it joins, a stub, link or lead between the edges of what it joins, and a bend is
taken on its centre line. `make straps` runs `layout/straps.py` on that file. It prints the
tables below and writes the l_*_strap and r_*_strap lines of cells/pa28.sp between the BEGIN
STRAPS and END STRAPS markers, and it fails on a missing or garbled file. With equal branches the
array sees the common part in series with each level's branches in parallel, and that
equivalent is placed as a series L and R at each port of the core, in cells/pa28.sp and through
it in the benches.

| strap | part | drawn | L | R | branches |
|---|---|---|---|---|---|
| rfb | pair bar, pair centre to a half cell | Metal3, 1 x 8.7 um | 5.2 pH | 766 mohm | 8 |
| rfb | link, pair bar to the second level | Metal2, 1 x 0.25 um | 0.0 pH | 22 mohm | 4 |
| rfb | second level | Metal2, 2.75 x 17.4 um | 10.1 pH | 557 mohm | 4 |
| rfb | first level | Metal3, 2.5 x 37.7 um | 28.2 pH | 1.33 ohm | 2 |
| rfb | lead, past Rr and XRf | Metal3, 1.3 x 2.69 um | 0.9 pH | 182 mohm | 1 |
| rfb | lead, between the bypass caps | Metal3 and Metal4, 4.4 x 50.61 um | 33.3 pH | 506 mohm | 1 |
| rfb | lead, aside under the emitter tree | Metal3 and Metal4, 2 x 6 um | 2.1 pH | 132 mohm | 1 |
| rfb | lead, down to the bottom edge | Metal3 and Metal4, 2 x 7.5 um | 2.9 pH | 165 mohm | 1 |
| emit | pair bar, pair centre to a half cell | TopMetal1, 3 x 8.7 um | 3.3 pH | 52 mohm | 8 |
| emit | second level | TopMetal2, 3 x 17.4 um | 8.1 pH | 64 mohm | 4 |
| emit | stub, second level to the first | TopMetal2, 3 x 2 um | 0.3 pH | 7 mohm | 2 |
| emit | first level | TopMetal2, 3 x 37.7 um | 23.1 pH | 138 mohm | 2 |
| emit | lead to the bottom edge | TopMetal2, 6 x 3 um | 0.5 pH | 6 mohm | 1 |
| coll | pair bar, pair centre to a half cell | TopMetal1, 3 x 8.7 um | 3.3 pH | 52 mohm | 8 |
| coll | second level | TopMetal2, 3 x 17.4 um | 8.1 pH | 64 mohm | 4 |
| coll | stub, second level to the first | TopMetal2, 3 x 2 um | 0.3 pH | 7 mohm | 2 |
| coll | first level | TopMetal2, 3 x 37.7 um | 23.1 pH | 138 mohm | 2 |
| coll | lead to the top edge | TopMetal2, 6 x 82.34 um | 56.5 pH | 151 mohm | 1 |
| vcas | pair track, pair centre to an XRd | Metal2, 0.5 x 8.7 um | 5.9 pH | 1.53 ohm | 8 |
| vcas | link to the second level | Metal2, 0.6 x 0.5 um | 0.1 pH | 73 mohm | 4 |
| vcas | second level | Metal2, 0.5 x 17.4 um | 14.2 pH | 3.06 ohm | 4 |
| vcas | link to the first level | Metal2, 0.6 x 0.5 um | 0.1 pH | 73 mohm | 2 |
| vcas | first level | Metal2, 0.5 x 40.6 um | 39.9 pH | 7.15 ohm | 2 |
| vcas | root, across to the riser | Metal4, 0.6 x 3.7 um | 1.8 pH | 543 mohm | 1 |
| vcas | root, up to the bias block | Metal4, 0.6 x 2.09 um | 0.8 pH | 307 mohm | 1 |
| vcas | riser across the channel to its track | Metal2, 0.3 x 30.98 um | 30.2 pH | 9.09 ohm | 1 |

| port | seen by the array | placed as |
|---|---|---|
| rfb | 56.5 pH, 1.89 ohm | l_rfb_strap, r_rfb_strap |
| emit | 14.6 pH, 101 mohm | l_emit_strap, r_emit_strap |
| coll | 70.7 pH, 246 mohm | l_coll_strap, r_coll_strap |
| vcas | 57.1 pH, 14.5 ohm | not placed |

The coll lead is most of the collector's strap, because the bias block lies between the array
and the top edge (the collector port above). Each half cell's own path from eb through its
TopMetal1 sheet and bypass cap (about 19 pH for the 43 um cap) is inside the half cell and is
not placed. vcas is no port, and each half cell ends it in XRd and XCcb. Its figure runs up to
the buffer's track, while at RF the half cells see the tree only as far as XCcas on its first
level.

## Fill exclusion

Magic's fillblock type is painted in pa_core itself over the array with its trees, the coll
lead and every capacitor, and is written to the GDS as NoMetFiller (160/0): one box from the
left end of the array to its right end and from the bottom edge to the top of the vcas tree,
one 8 um wide along the coll lead, and one over each cap's outline, 22,785 um2 in all. The kit's
metal fillers keep Metal1 to TopMetal2 fill out of it. Activ and GatPoly fill keep to their own
rules around the HBTs and rppd, so the block draws no Activ or GatPoly exclusion.

fillblock lies on Magic's comment plane, at the top of the extraction's plane order, so it
shields nothing. Note that the kit's own obstruction types (obsm1 to obsm7, obsactive, obspoly)
lie on the metal and active planes, and must not be drawn here: they cut the extracted coll from
71 to 7 fF. With fillblock the extracted netlist was the same to the last digit as without it
(coll 73.09 fF, rfb 85.25 fF, emit 168.20 fF, vcas 67.78 fF), and DRC and LVS passed.

`make fill-trial` shows what the kit's filler would place. It copies pa_core.gds under a
temporary top cell with an EdgeSeal (39/0) ring 10 um wide, 20 um outside the block, because
the kit's filler fills only inside such a frame. It then runs the kit's own script,

    PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
      klayout -n sg13g2 -zz -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py \
      -rd output_file=build/fill/filled.gds -rd no_activ build/fill/framed.gds

and counts the fill pieces (x/22) inside the block's NoMetFiller zone with
`layout/fill_trial.py`. Nothing of its output is kept. On the present drawing:

| layer | pieces placed | in the zone | in the zone without fillblock |
|---|---|---|---|
| Metal1 | 1617 | 0 | 870 |
| Metal2 | 1544 | 0 | 793 |
| Metal3 | 1117 | 0 | 570 |
| Metal4 | 1131 | 0 | 584 |
| Metal5 | 1114 | 0 | 165 |
| TopMetal1 | 211 | 0 | 0 |
| TopMetal2 | 217 | 0 | 94 |

No piece touches the zone either. The last column is the same run on a copy with the 160/0
shapes removed.

## Results

From `signoff run signoff/pa_core.toml` on the extracted core: DRC clean, LVS matched, area
41,936 um2, settling within 0.18 % at 50 ns at the worst of tt, ss_cold and ff_hot (the limit
is 5 %). Both layout faults (the Via3 under Xu2a's ballast head left out, and Xu3b's ballast
drawn 8 um wide in the layout only) are caught by LVS.

Extracted capacitance of the RF nets (Magic, capacitance only, the extraction that the benches
simulate: build/signoff/pa/netlists/pa_core.spice of the sign-off run of bfd09b8), on the present
drawing and on the drawing with 21.5 ohm ballasts (0.73 um long) and the longer XRf:

| net | total | to gnd | 21.5 ohm drawing | notes |
|---|---|---|---|---|
| coll | 76.3 fF | 42.6 fF | 76.3 fF | 2.0 to 2.1 fF to each mid, 2.4 fF to vcc, 1.2 fF to vcas |
| rfb | 85.0 fF | 29.7 fF | 85.2 fF | 3.5 to 7.3 fF to each half cell's eb, 5.0 fF to emit |
| emit | 157.6 fF | 90.0 fF | 168.2 fF | the bypass caps' bottom plates, 6.7 to 7.3 fF to each eb (8.2 to 8.8 fF before) |
| vcas | 89.7 fF | 28.7 fF | 89.7 fF | 43.4 fF to vcc, 10.3 fF to vx, 2.3 fF to vg |
| xu1a_mid | 10.8 fF | 4.2 fF | 10.8 fF | 2.0 fF to coll |

Between the two drawings emit lost 10.6 fF, all of it to the eb nets. Coll couples at most 0.26 fF into any bias net other than vcas
(nr, under the lead). vcas carries XCcas, so its 90 fF of wiring is under 9 % of its load.

The whole amplifier on this extraction, with the straps placed, is tabled in the README (the
clean-clone sign-off run). At tt the common-base Vce runs 0.18 to 2.31 V and the common-emitter
Vce 0.71 to 1.62 V, against 0.14 to 3.16 V and 0.36 to 1.08 V with the 100 fF cascode-base caps
and the vcas string of the first interleaved drawing. The worst cell of 30 samples is 6.5 %; the
quarter ballast of an intermediate sizing (10.7 ohm a half cell) left it at 11.9 %, past the
share row.

## Failures met and mended

- Magic's cap_cmim generator limits w and l to 30 um unless told otherwise, and would draw the
  36.5 um and 63 um caps smaller with one printed line. Fix: wmax and lmax are lifted; the kit
  allows 5625 um2 a device (MIM.g).
- The HV MOS generator refused l = 0.45 um and w = 0.35 um ("must be >= 0.50"). Fix: the kit's own
  minimums are passed to it (lmin, wmin).
- Without EXTBlock Magic's rppd cells are no device in the kit's deck nor in Magic's extraction.
  Fix: `layout/extblock.py` covers each resistor cell's pSD and SalBlock, as the kit's rppd cell
  does.
- The four units are alike, so the matcher could name none of their inner nets; they came out
  named after the emitter marks and no bench could probe them. Fix: the top cell labels them
  xu1_eb, xu1_mid and so on (Magic refuses "/" in a label).
- The npn13G2 base pad on Metal2 stood 0.235 um from the emitter pad (M2.e wants 0.24 beside a
  wide line). Fix: its top edge is 10 nm lower.
- On 0.4 um gates the drain, gate and source drops are only 0.39 um apart (M3.b, M4.b). Fix: the
  drain and source drops step 0.3 um outward and the gate's stack sits below the device.
- The 0.35 um wide Mw has drain and source pads under the Metal1 and Metal2 area rules. Fix: Metal1
  is extended outward and the risers give the Metal2 area.
- LVS first found the substrate apart from gnd. Cause: the NMOS tap and its riser lay left of the
  tracks' start. Fix: the tracks start from the leftmost pin.
- With every track across the whole block, neighbouring bias nets coupled by 26 to 33 fF (pd to
  pdb, nb to pg, vb to nr). Fix: each track runs only between its outermost pins; the largest
  coupling between two bias nets is now 15 fF (idet to idet_ref).
- Full 1.85 um pads on Metal2 to Metal5 and a tall TopMetal1 pad at each collector gave coll 32 fF
  to ground, mostly fringe. Fix: 1 um pads, TopVia2 stacked on TopVia1 and a 3 um strap; 25 fF.
- A Metal1 substrate line along the bottom row of rings sat under the base bus and added 4 fF to
  rfb. Fix: only the middle and top rows carry substrate lines.
- In kind analog a listed cell without a layout leaves a row unjudged ("coil_q15 has no layout
  yet"). Fix: signoff/pa_core.toml lists only the core and its children, and the bias bench
  includes cells/coil_q15.sp itself (signoff drops that copy where the cell is listed).
- The bias bench summed the currents of single HBTs (@q.xdut.xu1.xqe1...), which the extracted core
  does not have: parallel devices there carry numbers, not names. Fix: each unit's current is read
  as its ballast's drop, v(xdut.xu1.eb) - v(emit); the four ballasts are alike, so the spread needs
  no resistor value. Note that the ballasts' own mismatch (about 0.9 % sigma at 4 x 0.73 um) now
  enters that figure.
- signoff renames xdut.xu1.mid to xdut.xu1_mid in an extracted cell only where the deck itself
  instantiates that cell; below pa28 the power bench's probes of xu1.mid and xu1.eb were not found.
  Fix: the power bench places pa28's blocks itself, with the core as Xcore.
- Sizes written as whole numbers lost their halves: Tcl's / truncates between integers, so the
  1 um base feed and the 27 um R3 were drawn with their pins off the heads and LVS failed. Fix:
  every half in the script is taken with / 2.0.
- A 24 um PMOS held the n-well's far side 26 um from its tap (LU.a, 20 um). Fix: M3, M5 and M6
  are drawn as two halves in parallel, which LVS merges.
- The 12 um ballast's full-width Metal4 strap raised rfb's coupling to each unit's eb from 8.7 to
  11.0 fF, where it crosses the base bus. Fix: the strap stays 3.86 um wide; 9.4 fF, the rest from
  the wider head beside the bus.
- vcas coupled 6.5 fF into nb and 3.0 fF into nr, and under drive at ff_cold pg crept up by 49 mV
  (loops bench, extracted core, the earlier layout and sizes). Cause: the vcas track ran beside nb,
  its riser beside nr's, the vcas bus crossed nr's riser, and the two small caps faced each other.
  Fix: the routing above; 0.07 and 0.29 fF, and pg moves by 0.8 mV.
- coll extracted at 45 fF, 25 fF of it to gnd. Cause: fringe, not area. The TopMetal2 strap and
  the 24 TopMetal1 pads under its TopVia2 each had about as much edge as the strap itself, and
  every collector's Via1 pad ran 0.24 um from the emitter's Metal2 (3.8 fF to each unit's mid).
  Fix: the strap on TopMetal1 with the port's TopVia2 at its end, the collector's Metal1 drawn up
  so that its Via1 and Metal2 keep 0.6 um from the emitter, and 0.8 um stacks; 36 fF.
- The kit's fill-exclusion types would not paint. Cause: the kit's tech file locks them. Fix:
  each one is unlocked by name before it is painted.
- With Activ and GatPoly nofill over the array, LVS found 2 npn13G2 of 26. Cause: Magic reads
  them back onto the active plane over the devices. Fix: those two layers cover only the caps.
- With the no-fill cell in pa_core.gds, the extraction dropped most wire capacitance (coll 7 fF
  against 71 fF) while DRC and LVS passed. Cause: Magic counts obstruction types as shields.
  Fix: the no-fill cell goes only into the tape-out view.
- The emitter tree's TopMetal1 pair bars sat 0.7 um from the bypass caps' own TopMetal1 (TM1.b,
  1.64 um). Fix: they stop 1.1 um below the caps' outline.
- The first base tree, 1 um Metal3 and 0.8 um Metal2, came to 4.97 ohm at rfb. Fix: the levels
  overlap on Metal2 and Metal3 at 2.5 to 2.75 um, and the lead runs on Metal3 and Metal4; 2.04 ohm.
- The first via count from the GDS gave nine each of Via2 to Via4 under a CB collector, two
  TopVia1 over a CE emitter and two TopVia2 at a pair's centre, under 1.5 times their peak. Fix:
  1.8 um stacks, a 1.6 um TopVia1 pad on a wider eb TopMetal1 and 6 um TopVia2 rows.
- The stacked ballast pieces first stood 2.2 um apart, and their EXTBlock covers came 0.25 um
  apart (EXTB.b, 0.31). Fix: 2.3 um, with the bypass caps 0.6 um lower to keep the lower
  piece's Metal5 clear of the next cap's plate.
- The TopMetal1 sheet from the cb island ended at the 3.2 um XCcb's centre and left a 1.4 um
  notch against the cap's own TopMetal1 (TM1.a). Fix: the sheet covers the whole cap.
- The resistor feet's Metal3 pads came to 0.11 um2 (M3.d). Fix: 0.4 x 0.4 um pads.
- The 0.35 um PMOS diodes Mha and Mhb had their Metal1 and Metal2 pads under the area rules, and
  the first extension came 0.14 um from the gate's Metal1 (M1.b, M2.b). Fix: the Metal1 pad
  keeps the generator's height and the Metal2 pad starts at the pin's inner edge.
- With the nr cap above the vx cap the core's top edge rose to 113 um, and the coll lead with
  it (101 um, about 70 pH). Fix: the two caps stand side by side right of the supply cap; the
  lead is 85 um.
- The power bench still probed xbias.m, a node of the earlier vcas string, and every figure of
  the run was lost. Fix: the bias Vce check reads the Qs sinks' collector (vx) in its place.
- The no-fill cell lived only in a second view, build/gds/pa_core_tapeout.gds, so the GDS taped
  out was not the one signed off. Fix: Magic's fillblock (NoMetFiller) in pa_core itself. It
  lies on the comment plane, and the extracted netlist stayed the same to the last digit.
- The typed strap table still held the coll lead at 85.3 um after the 3 pF vx cap had raised
  the top edge to 113.7 um. The drawn lead was 98.6 um (71 pH against 59 pH), and rfb's lead
  pieces had drifted from the drawing too. Fix: the script prints every strap part from the
  variables that draw it, and `layout/straps.py` reads that file and writes pa28's params.
- The 38 ohm ballast, 1.5 um long where it had been 0.73 um, was first centred where the shorter
  one had been, which lifted its top head by 0.39 um, and DRC found Metal2 and Metal3 spacing
  errors under the rows (M2.b, M2.e, M3.e, thirteen places). Fix: the first piece's top head stays
  at its place and a longer piece grows downward, towards the bypass cap's Metal5 strap.
- The ballast divider was written as 0.21, the scalar sum 5.7/(21.5 + 5.7) of a resistance and a
  reactance, and the heads' 29 cuts a layer were rated at 7.2 mA. Fix: the magnitude
  5.68/|21.5 - j5.68| = 0.26, so a 4.2 mA peak, and 29 x 0.4 = 11.6 mA for the heads.
- A 1.62 um Via1 area over the common-base collector put no cut on the kit's bar, because Magic
  centres its cuts in an area, and a 1.82 um area put four there at the 0.48 um pitch of arrays
  over 1.42 um. Fix: a one-row area over the bar, at the 0.41 um pitch of small arrays, with
  five cuts on the bar.
- With both collectors' Metal1 and Metal2 3.2 um wide and drawn up to 0.23 um under the
  substrate line, coll rose from 73.1 to 89.8 fF, 11.4 fF of it to gnd. Fix: only the band over
  the bar is wide (2 um), and above it the metal keeps the bar's 1.85 um and ends 0.43 um under
  the line; 77.7 fF.
- The band's row of Via1 and the three rows above it, 0.27 um apart, formed one array of four
  rows at 0.22 um (V1.b1 asks 0.29 um in one direction). Fix: the rows above start 0.31 um from
  the band's.
- After the vx cap moved, the ballast-width fault patch no longer applied and the faults check
  reported ERROR. Fix: both patches regenerated against the present script.

# pa_det

The detector is drawn by `layout/pa_det.tcl` in the same way as the core: Magic's generators for
the rppd resistors, the cap_cmim capacitors and the HV MOS, and the kit's npn13G2 cell from
sg13g2_pr.gds, with `layout/extblock.py` adding EXTBlock to the resistors. Every size sits at the
top of the script, as in cells/pa_det.sp. `make layout` writes build/gds/pa_det.gds beside
pa_core.gds, and then has Magic write a LEF abstract of each drawn block into build/lef
(`layout/lef.py`): the schematic's ports are the pins and all other metal is obstruction.
`make pins` writes doc/pins.md from those two files.

![pa_det](pa_det_layout.png)

## Floorplan

The block is 81.45 x 66.63 um (5,427 um2). The eight followers stand in one row of npn13G2 at the
core's 5.8 um pitch, between two dummies. Above the row run the vcc bus (Metal3) and the two
emitter buses (Metal5), and above those the hold and filter parts. Below the row run the tracks
and the divider hangs under them.

- Each collector rises on Metal2 to the vcc bus. Each emitter climbs to Metal4 and a Metal4 stub
  takes it up to its own bus, idet or idet_ref, which run out to the right edge as ports. Each base
  goes down on Metal2 to its own track, bd or br.
- The tracks below the row are, from the top, bd (Metal5), mid and top (Metal3), br (Metal5) and
  gnd (Metal3). mid and top lie between the two base tracks. Every resistor end reaches its track
  on a Metal4 riser.
- Xrbd and Xrbr hang side by side at the row's left end, each as two 19.5 um pieces, Xrb next as
  six 22 um pieces, Xcm under the row's middle and Xrt as four 15.5 um pieces beside the header at
  the right end. XMh has its own n-well with a tap on its right.
- The hold caps stand on their buses with a TopMetal1 tab and TopVia1, the filter resistors' lower
  heads drop onto the same buses on Metal4, and a TopMetal1 sheet joins each upper head to its
  filter cap. det and det_ref leave the filter caps on TopMetal1 at the top edge. A Metal5 strip
  along the top edge holds the four caps' bottom plates.
- XMpdd and XMpdr sit right of the filter caps over a substrate tap, their drains dropping onto
  the two buses. gnd and pd run down the right edge on Metal4 spines to their ports at the bottom
  edge.

| port | layer | place |
|---|---|---|
| sense | TopMetal1, 2 um | left edge, level with the base tracks |
| det, det_ref | TopMetal1, 2 um | top edge, over the filter caps |
| vcc | Metal3, 1 um | right edge, the bus over the row |
| idet, idet_ref | Metal5, 1 um | right edge, the emitter buses |
| gnd, pd | Metal4, 1.2 and 0.6 um | bottom edge, the spines |

The pins' positions and sizes, read from the LEF abstracts, are in doc/pins.md.

## Matching

The row is d r r d d r r d between the dummies (d the detector's followers, r the replica's), so
both sides have their centroid on the row's centre and see the same neighbours. Every column is
drawn alike except for the track its base drops to and the bus its emitter climbs to. The taps,
Xct and Xcr, are the same cell, placed as mirror images about the middle between bd and br at the
left edge. Xrbd and Xrbr are the same two pieces side by side. The hold caps, the filter resistors
and the filter caps are mirror images about the row's centre.

Two things are not alike. The idet bus lies under the idet_ref bus, so the replica's emitter stubs
are 1.6 um longer and cross the idet bus. bd lies nearer the row than br, so the replica's base
stubs cross mid and top. The extraction below shows what this costs.

## The tap

The tap stands at the left edge, which is the edge that faces the output line. Xct's top plate
is sense and leaves on a 4.2 um TopMetal1 lead to the edge. Its bottom plate drops straight onto
the bd track.

## Wire loads

The drawn detector lost the estimated wire loads of its schematic, and the benches simulate its
extraction. The ADC's two 150 um routes (10 fF each) lie outside the block, so every bench that
loads det and det_ref with the ADC's 1 pF places them beside it. The tap's stub from the output
line (1 fF) and the two 40 um routes to the core's sinks (3 fF each) lie between the blocks inside
pa28 and are not placed yet.

## Extracted capacitance

From `signoff extract signoff/pa_det.toml pa_det` (Magic, capacitance only) at 175e176:

| net | total | to gnd | largest coupling |
|---|---|---|---|
| sense | 0.86 fF | 0.55 fF | 0.26 fF to bd |
| bd | 10.18 fF | 5.15 fF | 2.20 fF to idet, 1.22 fF to br, 1.14 fF to mid |
| br | 11.74 fF | 6.50 fF | 2.14 fF to idet_ref, 1.59 fF to mid |
| idet | 22.03 fF | 7.46 fF | 7.84 fF to idet_ref, 3.86 fF to vcc |
| idet_ref | 21.67 fF | 7.49 fF | 3.29 fF to vcc |
| det | 5.42 fF | 4.95 fF | 0.34 fF to idet |
| det_ref | 5.45 fF | 4.90 fF | 0.42 fF to idet_ref |
| mid | 12.64 fF | 8.87 fF | |

The schematic had held 0.3 fF on each base node. The drawn bd carries 10.2 fF, about as much as
the followers' own base, and the tap's share of the output swing at bd falls with it (see the
results below). On Metal3 the base tracks had given bd 12.3 fF, 4.2 fF of it to br, which puts the
tap's swing onto the replica's base. On Metal5 with mid and top between them bd-br is 1.2 fF.

## Results

`signoff run signoff/pa_det.toml` at f9fdb90 (the layout of 175e176): DRC clean, LVS matched, the
LEF abstract true of the layout, and the idle current 124.3 uA at tt, 120.6 uA at ss_cold and
128.6 uA at ff_hot on the extracted layout against 200 uA. The planted fault
(tests/faults/det_layout_replica_column.patch, a replica column drawn on the detector's side) is
caught by LVS. `signoff run signoff/pa_core.toml --only lef` passes on pa_core's abstract.

The idle-current row has its own bench, benches/det_supply.sp. It places the drawn detector alone
with the core's sinks (two Nx=1 npn13G2 a side off a diode fed with 25 uA) and meters vcc, so the
figure is the detector's own at the core's nominal sink current.

The whole amplifier with both drawn blocks extracted, at tt, against the same benches on d02686e
with pa_det's schematic and its estimated wire loads:

| figure | d02686e, schematic | 175e176, extracted |
|---|---|---|
| det.idet_ua | 126.2 uA | 125.9 uA |
| det.tap_loss_db (small signal) | 0.0016 dB | 0.0013 dB |
| det.tap_loss_p10_db | 0.0036 dB | 0.0025 dB |
| det.det_mv_m10 | 6.27 mV | 3.92 mV |
| det.det_mv_m5 | 18.07 mV | 11.62 mV |
| det.det_mv_0 | 46.65 mV | 31.52 mV |
| det.det_mv_p5 | 106.28 mV | 75.37 mV |
| det.det_mv_p10 | 221.49 mV | 161.76 mV |
| det_idle.det_mv_offset, sigma of 30 samples | 2.88 mV | 3.48 mV |
| power.pout_dbm | 11.019 dBm | 11.017 dBm |
| power.det_v | 261.2 mV | 191.6 mV |
| power.det_vbe_rev_v | 0 V | 0 V |

Each is `signoff sim signoff/pa.toml BENCH --corner tt`, with pa_core extracted in both columns. The
readings fall by 27 to 37 %, because bd now carries 10.2 fF of wiring beside the 8 fF tap. The
tap's swing at bd falls with them, so the followers' reverse Vbe falls too (the power bench's
largest on the detector side went from -0.14 to -0.28 V, still forward). The offset's sigma moved
by about 1.6 times the spread of a 30-sample estimate. The extracted netlist draws its mismatch in a
different order, so the samples are not the same draws as before.

The tap was then grown to 12.6 fF (2.9 um square, Xct and Xcr alike), which brings bd's share of
the output swing back to about a third. At tt the det bench reads 7.28 mV at -10 dBm and 240.3 mV
at +10 dBm, and the tap takes 0.0049 dB at +10 dBm. The drive10 bench at ff_cold reads 0.437 V of
reverse Vbe on the followers, under the 0.5 V row. The block grew to 81.45 x 66.63 um (5,427 um2).
In the sign-off run of b34cf4e the followers' reverse Vbe at 10 dBm is at most 0.442 V (ff_hot)
and the offset's sigma 3.48 mV.

## Failures met and mended

- The rppd pieces came out 2 um wide. Cause: Magic's generator kept wmin and lmin from the cap_cmim
  generated before them (2 um), and widened 0.5 um to that. Fix: the script passes the kit's rppd
  minimums (wmin 0.5, lmin 0.5) with every resistor.
- LVS found Xcr's and Xcm's top plates open. Cause: the TopVia1 islands were 0.6 um tall, under
  the 0.62 um a cut needs with its Metal5 enclosure, so Magic wrote no cut. Fix: 0.8 um islands.
- det, det_ref, idet, idet_ref and gnd came out as one net. Cause: a sign in the mirrored placement
  put the filter caps of both sides over the hold caps. Fix: each side's parts are placed outward
  from the centre.
- TopMetal1 strips of 1.4 and 1.5 um and a 1.5 um gap to a hold cap's plate (TM1.a, TM1.b, 1.64
  um). Fix: 1.7 um strips, and the filter resistors 2 um from the hold caps.
- The det bench read the tap's current inside Xct and the detector's supply from each device's
  current, and the extraction keeps no device names. Fix: the det bench places the drawn detector
  beside the core, with pa28's wires between them, on a meter in the tap's lead and one in the
  detector's supply. Two 0 V meters inside pa28 had served first, but they were ideal sources in
  the netlist that the integrator places.
- When the helpers that both drawings use moved into layout/drawing.tcl, pa_core stopped with
  "couldn't figure out package name for 26.315". Cause: the shared device generator loaded the
  top cell by a global named top, which pa_core.tcl also sets to a y coordinate. Fix: the global
  is drawn_cell. Both GDS files hold the same records as before, dates aside.
- Magic, reading a GDS back, makes every label a port, so the first LEF abstracts held the inner
  nets (pa_core's unit nets, pa_det's bd and br) as pins. Fix: `layout/lef.py` takes the port
  status off every label that is not in the schematic's .subckt line.
