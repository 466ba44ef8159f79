# pa28: 28 GHz class-AB power amplifier on IHP SG13G2

pa28 is a single-stage class-AB cascode npn13G2 power amplifier at 28 GHz, hard IP on IHP SG13G2
for the transmit chain of a 5G millimetre-wave transceiver. It delivers at least 8 dBm into 50 ohm
at 2 dBm available drive at every corner of 2.375 to 2.625 V and -20 to 85 C, with its core drawn
and extracted. The core (unit array, cascode, bias) is laid out in Magic; the matching networks,
whose coils are lumped Q = 15 models, stay outside it. The common-base HBTs take their bases from
a stiff buffered vcas through a small RC in each half cell, so their bases follow part of the
collector swing, and the core's straps are fed from their centres with their inductance, read
from the drawing's own script, in every bench. The slow hot corner is designed for 9 dBm; the
fast corners' swing is left to the transceiver's power control through the detector.

## Block diagram

```
                                                                  vcc ── 3 pF cmim to gnd
                                                                   │
                                                                  L_C choke (Q15, 210 pH)
                                                                   │
 rfin ── shunt L ── C_blk ── stabiliser ── Rbs ── rfb ─┬─────────┬─ coll ─┴─ C1 ──┬── C2 ──┬───────┬── rfout
 50 ohm  └────────────── pa_inmatch ──────────┘        │ pa_core │                L_T      │       │   50 ohm
                                                       │ (drawn) │                 │     75 ohm  pa_det (tap)
 pd ───────────────────────────────────────────────────┤         │                gnd      │     det, det_ref
                                                       └─ emit ──┘                   2 nH || 16 fF
                                                            │                            │
                                                           L_E (Q15, 26 pH) to gnd      gnd
                                                                  └──────── pa_outmatch ───┘

 pa_core = 8 x pa_unit, half cells drawn as mirrored pairs on either side of the reference
           column (three npn13G2 Nx=1 on their own 38 ohm rppd ballast with 1 pF across it,
           under three npn13G2 Nx=1 common-base devices whose bases sit on a 2 kohm, 20 fF RC
           from vcas) + 350 ohm base feed + pa_bias (PTAT and Vbe/R reference with start-up,
           beta-helper mirror, flipped-follower vcas buffer, pd switches, detector sinks)
           + decoupling
 The core's rfb, emit and coll straps are placed as series L and R at its ports; layout/straps.py
 writes them from the strap table that layout/pa_core.tcl prints. The output's damping branch
 (75 ohm in series with a tank open at 28 GHz) loads the port off-band only. pa28 holds the blocks,
 the straps and the wires between the blocks (the tap's 1 fF stub, 3 fF routes to the core's
 sinks), and no source.
```

## Ports (`cells/pa28.sp`)

| port | function |
|---|---|
| rfin | RF input, 50 ohm, 2 dBm rated |
| rfout | RF output, 50 ohm |
| vcc | supply, 2.375 to 2.625 V |
| gnd | ground |
| pd | power-down, CMOS in the vcc domain, active high (from the transceiver's level shifter) |
| det, det_ref | envelope detector output and its idle replica, each into a 1 pF ADC input |

## Results

The figures are from `signoff run signoff/pa.toml` on commit bfd09b8 (1529 s on this machine's
8 cores). Both drawn blocks are simulated from their Magic extractions (capacitance only,
`build/gds/pa_core.gds` and `build/gds/pa_det.gds`), with the core's straps placed at its ports,
and the matching networks and coils around them as schematics. signoff words such rows "met on
the schematic", because the networks around the drawn blocks are schematics. The run ends SIGNOFF
OPEN: every binding row is met at every corner, and the project rows that miss stand in
`signoff/pending` with their figures. The model rows are the SystemVerilog model, fitted at each
corner to the same run's stepped-drive transistor run (doc/model.md).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| pout_tt, pout: output power at 2 dBm in (dBm) | >= 8 | 10.79 | 9.96 | 9.05 | 12.11 | 11.48 | met |
| pae (%) | >= 18 | 27.2 | 25.5 | 20.1 | 32.8 | 27.5 | met |
| k, least Rollett K, 1 to 60 GHz | > 1 | 1.72 | 1.92 | 2.07 | 1.51 | 1.55 | met |
| delta, largest \|delta\|, 1 to 60 GHz | < 1 | 0.735 | 0.740 | 0.736 | 0.734 | 0.731 | met |
| s11, worst 27 to 29 GHz (dB) | <= -7 | -14.3 | -13.4 | -12.8 | -16.7 | -15.9 | met |
| iq, quiescent supply current (mA) | <= 8 | 6.95 | | | | | met |
| settle, bias error from 50 ns after enable (%) | <= 5 | 0.11 | 0.18 | 0.82 | 0.15 | 0.01 | met |
| share, worst of the eight half cells, 30 samples (%) | <= 10 | 9.50 | | | | | met |
| model_pout, \|model - transistors\| at 2 dBm (dB) | <= 0.5 | 0.09 | 0.02 | 0.06 | 0.06 | 0.13 | met |
| model_pout_target, the same, project row | <= 0.2 | 0.09 | 0.02 | 0.06 | 0.06 | 0.13 | met |
| model_am_am, model against transistors, -20 to +10 dBm (dB), project row | <= 0.3 | 0.055 | 0.071 | 0.057 | 0.068 | 0.045 | met |
| model_am_pm, the same for AM-PM (degrees), project row | <= 2 | 0.86 | 0.91 | 0.66 | 1.09 | 0.80 | met |
| pout_target, output power at 2 dBm in (dBm), project row | >= 9 | 10.79 | 9.96 | 9.05 | 12.11 | 11.48 | met |
| pae_target (%), project row | >= 21 | 27.2 | 25.5 | 20.1 | 32.8 | 27.5 | open at ss_hot |
| iq_target (mA), project row | <= 7 | 6.95 | | | | | met |
| op1db_tr, output 1 dB compression, transistors (dBm), project row | >= 10 | 5.23 | 2.74 | 4.01 | 5.82 | 7.42 | open |
| oip3_tr, two tones 100 MHz apart at -25 dBm a tone, transistors (dBm), project row | >= 17 | 14.5 | 12.1 | 13.2 | 15.5 | 17.4 | open |
| op1db, output 1 dB compression, model (dBm), stretch | >= 10 | 4.84 | 1.98 | 3.76 | 5.42 | 7.25 | missed |
| oip3, model's two-tone sweep (dBm), stretch | >= 17 | 11.8 | 9.0 | 11.3 | 12.0 | 15.7 | missed |
| mu, least Edwards-Sinsky mu, 1 to 60 GHz, project row | >= 1.05 | 1.031 | 1.038 | 1.041 | 1.023 | 1.024 | open |
| mu_band, least mu, 4 to 60 GHz, project row | >= 1.05 | 1.031 | 1.038 | 1.041 | 1.023 | 1.024 | open |
| vce_ratio, common-base over common-emitter peak-to-peak Vce, project row | <= 1.3 | 2.39 | 2.43 | 2.14 | 2.51 | 2.25 | open |
| vcas_sag, worst cascode-base node from idle to 10 dBm in (mV), project row | <= 50 | 236 | 167 | 278 | 178 | 348 | open |
| vcas itself from idle to 10 dBm in (mV), printed | | 16 | 6 | 33 | 33 | 66 | |
| vcb_pk_drive10, largest Vcb at 10 dBm in (V), project row | <= 2.5 | 2.52 | 2.23 | 2.14 | 2.88 | 2.80 | open |
| det_vbe_rev, detector followers' reverse Vbe at 2 dBm in (V), project row | <= 0.5 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| det_vbe_rev_drive10, the same at 10 dBm in (V), project row | <= 0.5 | 0.24 | 0.09 | 0.12 | 0.38 | 0.41 | met |
| ioff, supply current with pd high (uA), project row | <= 10 | 2.11 | 1.82 | 3.22 | 1.72 | 2.22 | met |
| pd_vbe_rev, largest reverse Vbe with pd high (V), project row | <= 0.5 | 0.14 | 0.15 | 0.14 | 0.13 | 0.12 | met |
| pd_vce, largest Vce with pd high (V), project row | <= 2.0 | 2.50 | 2.38 | 2.38 | 2.63 | 2.63 | open |
| loop overshoot, worst of the three bias loops at rest and driven (%), project rows | <= 23 | 9.8 | 10.5 | 9.8 | 12.6 | 14.5 | met, see below |
| det_current, detector idle current (uA), project row | <= 200 | 126 | 97 | 126 | 126 | 173 | met |
| det_tap_loss, output taken by the detector's tap at +10 dBm (dB), project row | <= 0.1 | 0.005 | 0.006 | 0.007 | 0.004 | 0.004 | met |
| det_offset, sigma of det - det_ref, 30 samples (mV), stretch | <= 4.6 | 3.48 | | | | | met |

The worst half cell reads 9.50 % from the array mean in its ballast drop (sample 26); a scratch
copy of the extraction with a 0 V meter in each ballast reads its current 9.67 % (doc/bench-notes.md).
The 38 ohm ballast that holds it pulls the array towards class B as its DC drop grows with drive,
so the transistors' own 1 dB point is low: 5.23 dBm at tt and 2.74 dBm at ss_cold, where 21.5 ohm
gave 8.57 and 6.61 dBm. The 26 pH emitter coil and the 350 ohm feed give ss_hot 9.05 dBm; PAE
there is 0.87 points short of its 21 % target. The common-base HBT still takes 2.1 to 2.5 times
the common-emitter one's swing, and under 10 dBm drive its rectified base current pulls the
cascode bases 167 to 348 mV down behind their feeds, while vcas itself holds within 66 mV. The
model follows the transistors within 0.08 dB and 1.1 degrees over the stepped levels, so its own
OP1dB and OIP3 rows read what the transistors do. The driven loop steps are not converged in the
bench's time step (pending `loops_drive_step`). The planted circuit fault (pa_outmatch's series capacitor a
tenth of its size) is caught by `pout_tt`, and the planted bias fault (Rr with w and l
exchanged) by `iq`.

`signoff run signoff/pa_core.toml` on the drawn core alone ends SIGNOFF PASS: DRC clean, LVS
matched, area 41,936 um2, its LEF abstract checked, the locked settle row met at tt, ss_cold and
ff_hot, and both layout faults (a missing via under a ballast piece, one piece drawn at another
width) caught by LVS. `signoff run signoff/pa_det.toml` on the drawn detector ends SIGNOFF PASS:
DRC clean, LVS matched, area 5,427 um2, its LEF abstract checked, its idle current 124 to 129 uA
at tt, ss_cold and ff_hot against 200 uA, and a replica column drawn on the detector's side caught
by LVS.

Other figures of the same run at tt: S21 at 28 GHz 10.8 dB, S22 -10.9 dB, S12 -26.1 dB, power
gain at 2 dBm in 8.8 dB, Pdc 38.3 mW, vcas 2.11 V; the detector reads 0.274 V (det - det_ref) at
rated drive and 7.3 mV at -10 dBm output. The output at rated drive spreads 3.1 dB over the
corners (9.05 dBm at ss_hot to 12.11 dBm at ff_cold). `make crossings` runs each block's shortest
bench at the crossings of the specification's ranges (doc/crossings.md, on d02686e: no crossing
under 9 dBm or 21 %), `make window` records the output at which the first HBT reaches 2.0 V
(doc/window.md), and `make rugged` the ruggedness runs behind the datasheet's absolute maximum
ratings (doc/rugged.md). None of these three was run on the present ballast, feed and coil
(signoff/pending, `crossings`, `window_det`, `rugged`, `integration_runs`).

### Vce of each HBT group at 2 dBm drive (V)

Peak and least over the measured periods, worst HBT of each group, same run. The model's measured
range is 0.4 to 2.0 V; the model card's vce_max of 1.6 V is a DC, open-base figure, while the
common-base bases here are held by their own RC. The common-base peaks past 2.0 V and its troughs
under 0.4 V are open (`signoff/pending`).

| group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common-emitter, peak / least | 1.58 / 0.63 | 1.42 / 0.55 | 1.58 / 0.73 | 1.61 / 0.54 | 1.78 / 0.72 |
| common-base, peak / least | 2.43 / 0.18 | 2.31 / 0.22 | 2.02 / 0.22 | 2.79 / 0.14 | 2.51 / 0.14 |

### Time on this machine (8 cores)

`signoff sim signoff/pa.toml power --corner tt` takes about 80 s on the extracted blocks. The
whole of `.ci/run` on a clean clone of commit 9d7a302 with an empty HOME took 2050 s, over the
25 minutes that CI must hold: 42 s of unit tests, 1972 s for `signoff run signoff/pa.toml`
(SIGNOFF OPEN, every row's figure the same as in the sign-off run of bfd09b8), 17 s for pa_core
and 12 s for pa_det (both SIGNOFF PASS). The drawn detector's extraction
made every timepoint about 45 % dearer: the power bench at tt on an idle machine took 166 s of
transient time with it and 118 s with the detector's schematic, for the same 46,000 timepoints
(signoff/pending, `ci_time`).
Each bench's time a corner is in doc/bench-notes.md. Outside CI, on a machine shared with other
runs: `make rugged` 1798 s on five cores, `make stress` 1473 s (rugged) and 766 s (pd edge),
`make crossings` 1660 s, `make touchstone` under a minute, `make harmonics`, `make pdtiming` and
`make dettiming` about 14, 8 and 20 minutes on four cores (doc/integration-runs.md gives each
run's time), `make window` about 11 minutes a corner, and `make sweeps` more than 44 minutes (its
last run was stopped unfinished).

## Changes from the published design

The starting point is a published narrowband class-AB design (a 28 GHz single-stage MMIC power
amplifier for 5G handsets, an undergraduate thesis in Portuguese, chapters 2 and 3).

| published | here | reason |
|---|---|---|
| MOS device | npn13G2 (VBIC, self-heating on), each emitter its own Nx=1 instance | the kit's MOS are too slow at 28 GHz; Nx=1 is the kit's drawn device, and each instance draws its own area, so a half cell of three averages three draws |
| one device, 2.7 V | stacked cascode of npn13G2 on 2.5 V, the common-base bases on a flipped-follower vcas through 2 kohm and 20 fF in each half cell | BVceo 1.4 V minimum: the bases follow part of the swing while their DC is held; a larger share cost the slow corner more gain than it has |
| source inductor | emitter degeneration: a 26 pH Q=15 coil from the array's common emitter to ground; rppd ballast per half cell, bypassed at RF by cap_cmim | the coil sets the gain at the slow corner and, with the stabiliser, K at the fast one; the ballast for DC current sharing, at 1.1 VT of DC drop, which holds each half cell's share and self-biases the array towards class B under drive |
| bias from the load line, ideal feeds | PTAT-weighted reference (210 uA PTAT, 70 uA Vbe/R) into a beta-helper mirror, Q=15 choke and cap_cmim decoupling | real parts; the PTAT weight holds the array's gm at ss_hot |
| ideal L and C | coil model `coil_q15` (metal DC resistance, loss resistor for Q=15 at 28 GHz) outside the drawn core; cap_cmim, rppd | the kit has no coil model for ngspice |
| load-pull in a commercial simulator | load-pull in ngspice transient (`meas/loadpull.py`), then the output match resized on the extracted core | open flow; the drawn collector carries 76 fF with its lead to the core's top edge |
| plain input match | L-match with a stabiliser (series rppd bypassed by 0.8 pF, shunt rppd-cmim) and a 4.3 ohm base stopper | K > 1 from 1 to 60 GHz at ff_cold, where gain is highest; the stopper damps the 57 pH base strap near 60 GHz |
| two-capacitor T-match | T-match whose collector-side capacitor (2 pF) is mostly a DC block, and a damping branch on the output port (75 ohm behind a tank open at 28 GHz) | the choke and the shunt coil resonate the extracted collector at the lowest loss; off-band the T-match alone left the port lossless (mu 1.002) |

The second cut, against the first: unit ballast 65 to 21.5 ohm on six Nx=1 instances a side,
reference 170 to 255 uA and PTAT-weighted, base feed 1.04 kohm to 584 ohm, vcas decoupling 70 to
100 fF, output match and choke for the extracted collector, stabiliser bypass 0.55 to 0.8 pF, a pd
switch on the detector's divider. The reasons and the attempts behind each are in
doc/design-notes.md, the review findings in doc/design_review.rst.

The third cut, against the second: eight half cells interleaved about the reference column with
centre-fed straps, the ballast halved to 0.6 VT, the vcas string replaced by a flipped follower
with a 2 kohm, 20 fF RC at each half cell's cascode bases, a 4.3 ohm base stopper, the output
match for the 71 fF collector (choke 210 pH, shunt arm 541 pH, series arm 292 fF), detector
pull-downs and a held vcas in power-down. The transistors' OP1dB rose from 4.8 to 9.4 dBm at tt
and the common-base Vce peak at ff_cold fell from 3.05 to 2.66 V.

The fourth cut, against the third: the emitter coil 45 to 32 pH and the reference 255 to 280 uA
with a larger PTAT part, for 9 dBm at ss_hot; a damping branch on the output port; the detector
on four-instance followers behind an 8 fF tap, so that no follower's junction sees more than
0.5 V of reverse Vbe at 10 dBm drive; Mu 60 to 120 um for vcas's headroom at the low supply. The
layout draws its fill exclusion (Magic's fillblock) in the signed-off view, prints its straps for
layout/straps.py, lands the collectors' Via1 on the kit's bar and lowers its top edge. Every
bench now places pa28. The stack's share of the swing, the cascode bases' sag under overdrive
and mu above 45 GHz stay open after three attempts each (signoff/pending).

The fifth cut, against the fourth: the detector is drawn (layout/pa_det.tcl) and simulated from
its extraction, with its tap grown from 8 to 12.6 fF because the drawn base track adds 10 fF at
the followers' bases; the model is a Rapp curve on a drooping drive with an AM-PM that follows the
transistors' turn (doc/model.md); `make layout` writes LEF abstracts of both drawn blocks.

The present cut, against the fifth: the share row reads each of the eight half cells, each a
pa_unit on its own ballast, and the ballast grew from 21.5 to 38 ohm (1.1 VT), because a half of
three emitters on 0.6 VT had read 11.80 %. The slow hot corner's gain that the larger DC drop
costs is bought back by a 350 ohm base feed (584 ohm before) and a 26 pH emitter coil (32 pH), and
the reference ballast is trimmed to keep iq under 7 mA. The price is the transistors' 1 dB point
at tt, which fell from 8.57 to 5.23 dBm (doc/design-notes.md). pa28 holds its blocks and the
wires between them and no source: the det bench places the detector beside the core on meters of
its own.

## Commands

The two commands that do all on a fresh machine:

- `make`: the whole amplifier at typical. It runs the power, sparam, bias, det, loops and model
  benches through `signoff sim` on the extracted core and ends with signoff's table of rows at
  tt, one line a row of at most 120 columns (row, limit, figure, unit, corner, status). It took
  6 minutes on this machine's 8 cores.
- `make test`: what CI runs (`.ci/run` installs what it needs and calls it): the unit tests, the
  layout, then `signoff run` whole on each configuration in `signoff/`. It fails on SIGNOFF FAIL
  or ERROR.

Others, outside CI:

- `make model`: the model alone in Icarus with the typical corner's committed parameters, and its
  OP1dB, OIP3 and Pout at 2 dBm.
- `make sweeps`: the model's full power and two-tone sweeps at tt, ss_hot and ff_cold with
  transistor check points, writing doc/sweeps_tables.md and the sweeps' plots; the findings in
  doc/sweeps.md are written by hand. Its last run was stopped unfinished (doc/sweeps.md).
- `make plots`: the datasheet's plots from the last whole sign-off run in build/signoff/pa.
- `make layout`: the drawn blocks, build/gds/pa_core.gds and build/gds/pa_det.gds, from
  `layout/pa_core.tcl` and `layout/pa_det.tcl` (Magic) and `layout/extblock.py`, and their LEF
  abstracts in build/lef; `make picture` redraws doc/pa_core_layout.png and doc/pa_det_layout.png,
  and `make pins` writes doc/pins.md from the LEF abstracts.
- `make networks`: doc/networks.md, every part of the networks around the drawn blocks, read from
  their cells.
- `make straps`: the strap params of cells/pa28.sp from the drawing's strap parts, and the strap
  tables of doc/layout-notes.md. `make vias` counts the cuts of the current table's paths in the
  GDS, and `make fill-trial` runs the kit's metal filler on a framed copy of it.
- `make crossings`: each block's shortest bench at the crossings of the specification's ranges,
  and the power bench at the five corners; it prints the output's spread at rated drive over all
  nine (doc/crossings.md).
- `make window`: one stepped-drive transient a corner (-10 to +6 dBm available in 1 dB levels,
  about 11 minutes a corner), with the output at which the first HBT reaches 2.0 V of Vce and the
  detector's reading there (doc/window.md).
- `make stress`: the rugged bench (3:1 mismatch at eight phases) and the pd edge under drive at
  ff_cold, from signoff/stress/pa_stress.toml (doc/stress.md).
- `make rugged`: the rugged bench at every corner at 6 dBm available and 2.625 V, five corners at
  once, from signoff/stress/pa_rating.toml (doc/rugged.md).
- `make touchstone`, `make harmonics`, `make pdtiming`, `make dettiming` (all four:
  `make datasheet-runs`): the integrator's runs at every corner from
  signoff/datasheet/pa_datasheet.toml, writing doc/integration-runs.md and
  doc/touchstone/pa28_CORNER.s2p.
- `make loadpull`: the load-pull sweep on the extracted core at tt (about 10 minutes on 4 ngspice
  processes; doc/loadpull.md).

`signoff` is a tool the project needs. It comes with this machine's image, as do ngspice, Magic,
KLayout, Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT; the Python packages are in
requirements.txt. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

The design contains no logic block: pd is a CMOS input driven by the transceiver's level shifter.
The specification's checks on logic (a self-checking bench with a reset test in Icarus, the
OpenROAD flow, a planted fault in logic) therefore do not apply, and signoff reports its logic,
liberty, arcs and reference checks as not applicable. The model's own testbench is self-checking
and fails on any non-finite output.

## Layout of the repository

cells/ (one block a file), layout/ (the drawn blocks' Magic scripts, the GDS fix, the LEF
abstracts and pin table, the strap figures, the via counts, the fill trial and the pictures), benches/ (ngspice decks, their post steps and the
model bench's command), meas/ (waveform, power, twoport, steps, linearity, twotone, loadpull:
Python product code), model/ (the SystemVerilog model, its testbench, the fit and the sweeps),
tests/ (pytest; cases in tests/cases/, planted faults in tests/faults/), signoff/ (configurations,
the locked limits, the pending list, the crossings, stress, rating, window and datasheet-run
configurations), doc/ (datasheet and its plot script, networks and pins tables, integration runs
and Touchstone files, model, sweeps, measurements, design notes, review table, layout, bench and
loop notes, crossings, stress, rugged, window, load-pull).

## Not done

Everything in `signoff/pending`, each with its figure: the transistors' OP1dB (2.74 to 7.42 dBm)
and OIP3 against 10 and 17 dBm, and the model's own, which now follow them; PAE at ss_hot (20.1 %
against the 21 % target); mu above 45 GHz; the stack's share of the swing, the cascode bases' sag
and Vcb at 10 dBm drive; the Vce of the bias block's HBTs in power-down; the common-base Vce range
at rated drive and the output's 3.1 dB spread over the corners; a band of pd between about 0.74
and 1.05 V in which the bias relaxes on and off; the quiescent current at ff_hot (9.12 mA); the
window's detector readings, taken before the detector was drawn; the loops bench's driven steps,
which are not converged in its time step; and the stress rows outside CI.
