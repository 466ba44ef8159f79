# Layout notes: pa_core

The core is drawn by one Magic script, `layout/pa_core.tcl`, from the kit's devices: Magic's
generators for the rppd resistors, the cap_cmim capacitors and the HV MOS, and the kit's own
npn13G2 cell from sg13g2_pr.gds (read with `gds readonly true`). `make layout` runs it and then
`layout/extblock.py`, which adds the EXTBlock layer that Magic leaves out of its rppd cells.
Every size sits at the top of the script, as in cells/*.sp, so a change of the schematic is a
change of a few numbers there.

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
- The 12 um ballast is one piece under the half cell. A ballast wider than the half cell's
  17.4 um is drawn as parallel pieces one under the other, 2.3 um apart (LVS merges them), as the
  24 um one of an earlier sizing was; the script takes the count from the SIZES block. Rr is one
  4 um piece, a third of a half cell's ballast.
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
  the root, just clear of the coll lead. XCx (44.7 um, 3 pF) and XCc stand side by side right
  of the supply cap, under its top edge.
- The coll lead rises on TopMetal2 from the collector tree's centre over the bias block's
  channel to the top edge. The rfb lead runs down between Rr and XRf, between the two middle
  bypass caps, and 6 um aside under the emitter tree's first level, so that the rfb and emit
  ports sit side by side on the bottom edge.

| port | layer | place |
|---|---|---|
| coll | TopMetal2, 6 um | top edge, over the reference column |
| emit | TopMetal2, 6 um | bottom edge, under the reference column |
| rfb | Metal3 and Metal4, 2 um | bottom edge, 6 um right of emit |
| vcc, gnd, pd, idet, idet_ref | Metal3 | left end of their tracks |

## Current margins

Every via and strap is sized for the ff_cold peak at rated drive with 1.5 times margin against
the process specification's current-density table (11 years at 105 C), with room for the
redesign that follows: 60 mA peak (25 mA DC) on coll and emit, 7.5 mA peak (3.1 mA DC) a half
cell, 2.5 mA peak a column. Via counts are the cuts in build/gds/pa_core.gds. The ballast path
carries the DC and the part of the RF that the bypass cap leaves it. With 21.5 ohm against the
cap's 5.7 ohm at 28 GHz that part is 0.21 of the 4.4 mA RF peak, so the path carries about
4.0 mA at the peak (5.2 mA with the 10.7 ohm of an earlier sizing). This is a hand figure from
the divider and ignores the via and bar resistance, which would lower it.

| path | drawn | limit | peak | margin |
|---|---|---|---|---|
| coll and emit common leads | TopMetal2, 6 um | 96 mA | 60 mA | 1.6 |
| first level, each side | TopMetal2, 3 um | 48 mA | 30 mA | 1.6 |
| second level, each pair | TopMetal2, 3 um | 48 mA | 15 mA | 3.2 |
| second level to pair bar | three TopVia2 | 30 mA | 15 mA | 2.0 |
| pair bar at its centre | TopMetal1, 3 um | 45 mA | 15 mA | 3.0 |
| emit pair bar to a cap plate | 26 TopVia1 | 36 mA | 7.5 mA | 4.9 |
| eb to the bypass cap | TopMetal1 sheet, 13.6 um | 204 mA | 7.5 mA | 27 |
| ballast strap | Metal4, 4 um | 8.0 mA | 4.0 mA | 2.0 |
| ballast head | 29 each of Via1 to Via3 | 7.2 mA | 4.0 mA | 1.8 |
| ballast head contacts (generator) | 35 | 10.5 mA | 4.0 mA | 2.6 |
| ballast | rppd, 12 um | 14.4 mA | 4.0 mA | 3.6 |
| CB collector, Via1 / Via2 to Via4 / TopVia1 | 12 / 16 each / 4 | 4.8 / 6.4 / 5.6 mA | 2.5 mA | 1.9 / 2.6 / 2.2 |
| CB collector Metal1, off the kit's bar | 1.85 um | 1.85 mA | 2.5 mA | 0.74 |
| mid, CE collector to CB emitter | Metal2, 3 um | 6 mA | 2.5 mA | 2.4 |
| CE collector Via1 | 16, four over the contact | about 3.4 mA | 2.5 mA | 1.4 |
| CE emitter, Via2 to Via4 / TopVia1 | 12 each / 4 | 4.8 / 5.6 mA | 2.5 mA | 1.9 / 2.2 |
| kit cell's own emitter Via1 (CE and CB) | 8 | 3.2 mA | 2.5 mA | 1.3 |

Four rows stay under 1.5 on the peak, and each is set by the kit's npn13G2 cell. Its collector
Metal1 bar is 1.85 um long and its emitter has eight Via1, so no Nx=1 device carries 2.5 mA
with 1.5 times margin. On the DC of a column (1.03 mA at rated drive) the least margin is 1.8.
The CB collector's Via1 starts 0.4 um off the kit's bar to keep coll 0.6 um from mid. The ballast
head contacts are the generator's and each head is as wide as its piece. The strap was widened
from 3.86 to 4 um to hold 1.5 at the new peak.

## Straps

Magic extracts no inductance, so every RF strap is worked out by the strip formula for a bar of
width w, thickness t and length l, L = 0.2 l [ln(2 l/(w + t)) + 0.5 + 0.2235 (w + t)/l] nH with l
in mm, and its DC resistance from the sheet resistance. Thicknesses and sheets are the kit's
typical values in libs.tech/parasitics/itf/sg13g2_typ.itf: Metal2 to Metal5 0.49 um and
88 mohm/sq, TopMetal1 2.0 um and 18 mohm/sq, TopMetal2 3.0 um and 11 mohm/sq. `layout/straps.py`
holds the drawn widths and lengths and prints the table. With equal branches the array sees the
common part in series with each level's branches in parallel, and that equivalent is placed as
a series L and R at each port of the core, in cells/pa28.sp and in the power, bias and loops
benches.

| strap | part | drawn | L | R | branches |
|---|---|---|---|---|---|
| rfb | pair bar, to a half cell | Metal3, 1.0 x 8.7 um | 5.2 pH | 0.77 ohm | 8 |
| rfb | second level | Metal2, 2.75 x 17.4 um | 10.1 pH | 0.56 ohm | 4 |
| rfb | first level | Metal3, 2.5 x 37.7 um | 28.2 pH | 1.33 ohm | 2 |
| rfb | lead, between the caps | Metal3 and Metal4, 4.4 x 47.3 um | 30.5 pH | 0.47 ohm | 1 |
| rfb | lead, the rest | Metal3 (and Metal4), 1.3 to 2 um, 19.5 um | 9.7 pH | 0.66 ohm | 1 |
| emit | pair bar, to a half cell | TopMetal1, 3 x 8.7 um | 3.3 pH | 52 mohm | 8 |
| emit | second level and stub | TopMetal2, 3 x 17.4 and 3 x 5 um | 9.4 pH | 82 mohm | 4 and 2 |
| emit | first level | TopMetal2, 3 x 37.7 um | 23.1 pH | 138 mohm | 2 |
| emit | lead | TopMetal2, 6 x 4.5 um | 0.9 pH | 8 mohm | 1 |
| coll | pair bar, to a half cell | TopMetal1, 3 x 8.7 um | 3.3 pH | 52 mohm | 8 |
| coll | second level and stub | TopMetal2, 3 x 17.4 and 3 x 5 um | 9.4 pH | 82 mohm | 4 and 2 |
| coll | first level | TopMetal2, 3 x 37.7 um | 23.1 pH | 138 mohm | 2 |
| coll | lead to the top edge | TopMetal2, 6 x 85.3 um | 59.1 pH | 156 mohm | 1 |
| vcas | pair track, to an XRd | Metal2, 0.5 x 8.7 um | 5.9 pH | 1.5 ohm | 8 |
| vcas | second level | Metal2, 0.5 x 18.4 um | 15.2 pH | 3.2 ohm | 4 |
| vcas | first level | Metal2, 0.5 x 41.6 um | 41.1 pH | 7.3 ohm | 2 |
| vcas | common part to the bias block | Metal4, 0.6 x 6.4 um | 3.8 pH | 0.94 ohm | 1 |

| port | seen by the array | placed as |
|---|---|---|
| rfb | 57.7 pH, 2.12 ohm | l_rfb_strap, r_rfb_strap |
| emit | 15.5 pH, 0.109 ohm | l_emit_strap, r_emit_strap |
| coll | 73.8 pH, 0.257 ohm | l_coll_strap, r_coll_strap |
| vcas | 28.9 pH, 5.6 ohm | not placed: vcas is no port, and each half cell ends it in XRd and XCcb |

The coll lead is most of the collector's strap, because the bias block lies between the array
and the top edge. It grew by 5.6 um with the longer XRd and the larger supply-side caps. Each half cell's own path from eb through its TopMetal1 sheet and bypass cap
(about 19 pH for the 43 um cap) is inside the half cell and is not placed.

## Fill exclusion

The kit's no-fill layers are drawn in a cell of their own, pa_core_nofill, which Magic paints
as its obstruction types (obsactive, obspoly, obsm1 to obsm7, written as Activ to TopMetal2
nofill, datatype 23). Metal1 to TopMetal2 nofill cover the array with its trees and cascode-base
parts, the coll lead and every capacitor. Activ and GatPoly nofill cover only the bypass caps
and XCcb, where no device lies. `make layout` writes two views: build/gds/pa_core.gds, which is
signed off, and build/gds/pa_core_tapeout.gds, which adds the no-fill cell. DRC was clean with
the no-fill cell placed in pa_core.

Note that the no-fill cell must stay out of the signed-off view. Magic's extraction counts the
obstruction types as shields, and with them in pa_core.gds the extracted coll fell from 71 to
7 fF and rfb from 80 to 17 fF while LVS still matched.

## Results

From `signoff run signoff/pa_core.toml` on the extracted core: DRC clean, LVS matched, area
45,577 um2, settling within 0.6 % at 50 ns (the limit is 5 %). Both layout faults (a missing Via3
under a ballast's head, and Xu3b's ballast drawn at another width in the layout only) are caught
by LVS. The bias block grew with the flipped follower: eight sinks at the ends of the HBT row,
fourteen more PMOS pieces in the well, the upright string resistors, the 1 pF vcas cap and the
3 pF cap at vx.

Extracted capacitance of the RF nets (`signoff extract signoff/pa_core.toml pa_core`, Magic,
capacitance only), read on the drawing with two 12 um ballast pieces a half cell and 1 pF at vx;
the present drawing (one 12 um piece, 3 pF at vx) was not tabled again:

| net | total | to gnd | notes |
|---|---|---|---|
| coll | 72 fF | 43 fF | 1.6 fF to each mid, 1.9 fF to vcc, 1.1 fF to vcas |
| rfb | 85 fF | 30 fF | 6.3 to 7.3 fF to the eb of half cells 2 to 4, 5.1 fF to emit |
| emit | 232 fF | 99 fF | the bypass caps' bottom plates, 14.7 to 15.3 fF to each eb |
| vcas | 58 fF | 27 fF | 17 fF to vcc, 6.2 fF to vx, 2.8 fF to vg |
| xu1a_mid | 10 fF | 4.2 fF | |

The two ballast pieces and their Metal5 sheet added to emit and to the eb buses, and the wider
strap about 1 fF to each rfb to eb coupling. Coll couples at most 0.26 fF into any bias net
other than vcas (nr, under the lead). vcas carries XCcas, so its 58 fF of wiring is under 6 %
of its load.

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
