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

- Below the rows run the base bus (rfb, Metal3), the four ballasts and the four bypass caps, whose
  Metal5 plates join the emitter strap along the bottom edge.
- Each unit's emitters climb to a Metal3 to TopMetal1 bus; a Metal4 strap takes the DC to the
  ballast's top head and a TopMetal1 sheet takes the RF to the bypass cap's top plate.
- Each common-base collector climbs a stack of 1 um pads to the TopMetal2 collector strap.
- The bias block sits above: HBTs and NMOS below a channel of Metal3 tracks, PMOS, resistors and
  the small caps above it. Pins below the channel rise on Metal2 and pins above it fall on Metal4,
  so the two sides never meet. nr, vb, vcas and gnd come up from the reference column through a
  gap in the HBT row. The 63 um supply cap lies over the right half of the bias block, its gnd
  plate shielding the tracks.

| port | layer | place |
|---|---|---|
| rfb | Metal3 | left end of the base bus |
| coll | TopMetal2 | right end of the collector strap |
| emit | TopMetal2 (over Metal5 and TopMetal1) | left end of the emitter strap |
| vcc, gnd, pd, idet, idet_ref | Metal3 | left end of their tracks |

The straps are sized for 12 mA DC and 37 mA peak: TopMetal2 holds 16 mA/um, so the 3 um collector
strap has four times the electromigration margin and about 0.5 ohm end to end; the emitter strap
is 8 um of Metal5 (2 mA/um) with 7 um of TopMetal1 and TopMetal2 over it.

## Results

From `signoff run signoff/pa_core.toml` on the extracted core: DRC clean, LVS matched, area
25,826 um2 (189 x 137 um), settling within 0.069 % at 50 ns (worst corner ss_cold; the limit is
5 %). The layout fault (a missing Via3 under one unit's ballast) is caught by LVS.

Extracted capacitance of the RF nets (Magic, capacitance only, same run):

| net | total | to gnd | notes |
|---|---|---|---|
| coll | 45 fF | 25 fF | 3.8 fF to each unit's mid |
| rfb | 58 fF | 20 fF | 8.7 fF to each unit's eb |
| emit | 119 fF | 78 fF | the bypass caps' bottom plates |
| vcas | 63 fF | 29 fF | |
| xu1_mid | 17 fF | 5 fF | |

The whole amplifier at tt, `signoff sim signoff/pa.toml BENCH --corner tt`:

| figure | extracted core | schematic, no wire loads |
|---|---|---|
| Pout at 2 dBm available | 7.74 dBm | 8.17 dBm |
| PAE | 15.2 % | 18.0 % |
| S21 at 28 GHz | 8.91 dB | 9.66 dB |
| S11 worst, 27 to 29 GHz | -16.9 dB | -14.3 dB |
| S22 at 28 GHz | -7.8 dB | -24.0 dB |
| K minimum | 1.84 | 1.41 |

The loss comes mostly from coll: its 45 fF against the 15 fF estimated before layout detune the
0.5 nH choke, which resonates only about 65 fF at 28 GHz. The output match needs retuning to the
extracted collector.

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
