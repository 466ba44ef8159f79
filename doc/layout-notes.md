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
common-base row (6.21 um apart, their substrate rings shared). From left to right it holds a
dummy column, units Xu1 and Xu2, the reference column, units Xu3 and Xu4, and a dummy column, so
the array's centroid lies on the reference cell. The reference column holds Qr with its ballast Rr
below it (both in the orientation of the unit ballasts) and a dummy above it. Every dummy has its
base, emitter and collector shorted to the substrate, so LVS drops it.

- Below the rows run the base bus (rfb, Metal3), the four 12 um ballasts and the four bypass caps,
  whose Metal5 plates join the emitter strap along the bottom edge.
- Each unit's emitters climb to a Metal3 to TopMetal1 bus; a 3.86 um Metal4 strap takes the DC to
  the ballast's top head and a TopMetal1 sheet takes the RF to the bypass cap's top plate.
- Each common-base collector is drawn up off the device on Metal1 and climbs a stack of 0.8 um
  pads to the TopMetal1 collector strap. The coll port is a TopMetal2 pad over the strap's right
  end.
- The bias block sits above: HBTs and NMOS below a channel of Metal3 tracks, PMOS, resistors and
  the small caps above it. Pins below the channel rise on Metal2 and pins above it fall on Metal4,
  so the two sides never meet. M3, M5 and M6 are drawn as two halves each. The 63 um supply cap
  lies over the right half of the bias block, its gnd plate shielding the tracks.
- nr, gnd and vb come up from the reference column through a gap in the HBT row, and vcas on one
  narrow riser right of vb. nr passes under the vcas bus on Metal2, below a Metal3 gnd shield.
- vcas has the top track, next to vcc, so no pin of another net below the channel crosses it. Qd,
  the diode of the vcas string, is the first HBT right of the gap; its collector and base join the
  vcas riser below the channel, and that riser is the only vcas wire that crosses the other tracks.
  The vcas cap lies right of the supply cap and the nr cap above it; the nr cap's drops pass under
  the vcas cap's gnd plate.

| port | layer | place |
|---|---|---|
| rfb | Metal3 | left end of the base bus |
| coll | TopMetal2 | right end of the collector strap |
| emit | TopMetal2 (over Metal5 and TopMetal1) | left end of the emitter strap |
| vcc, gnd, pd, idet, idet_ref | Metal3 | left end of their tracks |

The straps and vias are sized for 14 mA DC and 40 mA peak, against the kit's limits for 11 years
at 105 C:

| path | drawn | DC limit | margin on 14 mA |
|---|---|---|---|
| collector strap | TopMetal1, 2.5 um (15 mA/um) | 37 mA | 2.7 |
| coll port | three TopVia2 (10 mA each) | 30 mA | 2.1 |
| one collector (0.6 mA) | six Via1, four each of Via2 to Via4, one TopVia1 | 1.4 mA | 2.4 |
| emitter strap | 8 um Metal5 under TopMetal1 and TopMetal2 | over 100 mA | over 7 |
| one ballast strap (3.5 mA) | Metal4, 3.86 um (2 mA/um) | 7.7 mA | 2.2 |
| one ballast (3.5 mA) | rppd 12 um wide (1.2 mA/um) | 14 mA | 4.1 |

The collector strap's drop at the 40 mA peak is about 20 mV at its far end (60 squares of
18 mohm, fed along its length).

## Results

From `signoff run signoff/pa_core.toml` on the extracted core: DRC clean, LVS matched, area
24,669 um2 (179 x 138 um), settling within 0.23 % at 50 ns (worst corner ss_cold; the limit is
5 %). The layout fault (a missing Via3 under one unit's ballast) is caught by LVS.

Extracted capacitance of the RF nets (`signoff extract signoff/pa_core.toml pa_core`, Magic,
capacitance only):

| net | total | to gnd | notes |
|---|---|---|---|
| coll | 36 fF | 21 fF | 2.0 fF to each unit's mid, 3.3 fF to vcas |
| rfb | 60 fF | 19 fF | 9.4 fF to each unit's eb |
| emit | 138 fF | 85 fF | the bypass caps' bottom plates, 12 fF to each unit's eb |
| vcas | 59 fF | 31 fF | 7.4 fF to vcc |
| xu1_mid | 16 fF | 5.5 fF | |

The bias nets beside vcas, which carries about half of the collector's swing, now couple to it
by 0.07 fF (nb), 0.29 fF (nr) and 0.91 fF (vb). In the loops bench at ff_cold on the extracted
core, pg's one-period average before its step reads 1420.5 mV at rest and 1421.3 mV under drive.

The whole amplifier at tt with the output match and its 276 pH choke designed for the extracted
collector. The extracted column is from `signoff run signoff/pa.toml`, the schematic column from
`signoff sim signoff/pa.toml BENCH --corner tt --schematic --samples 0`:

| figure | extracted core | schematic, no wire loads |
|---|---|---|
| Pout at 2 dBm available | 11.28 dBm | 9.71 dBm |
| PAE | 29.3 % | 20.2 % |
| S21 at 28 GHz | 11.06 dB | 11.15 dB |
| S11 worst, 27 to 29 GHz | -14.4 dB | -12.4 dB |
| S22 at 28 GHz | -17.6 dB | -9.6 dB |
| K minimum | 1.83 | 1.40 |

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
