# pa28: 28 GHz class-AB power amplifier on IHP SG13G2

pa28 is a single-stage class-AB cascode npn13G2 power amplifier at 28 GHz, hard IP on IHP SG13G2
for the transmit chain of a 5G millimetre-wave transceiver. It delivers at least 8 dBm into 50 ohm
at 2 dBm available drive at every corner of 2.375 to 2.625 V and -20 to 85 C, with its core drawn
and extracted. The core (unit array, cascode, bias) is laid out in Magic; the matching networks,
whose coils are lumped Q = 15 models, stay outside it.

## Block diagram

```
                                                                  vcc ── 3 pF cmim to gnd
                                                                   │
                                                                  L_C choke (Q15, 276 pH)
                                                                   │
 rfin ── shunt L ── C_blk ── stabiliser ── rfb ─┬─────────┬─ coll ─┴─ C1 ──┬── C2 ──┬── rfout
 50 ohm  └────────── pa_inmatch ─────────┘      │ pa_core │                L_T      │   50 ohm
                                                │ (drawn) │                 │     pa_det (tap)
 pd ────────────────────────────────────────────┤         │                gnd    det, det_ref
                                                └─ emit ──┘    └──── pa_outmatch ───┘
                                                     │
                                                    L_E (Q15, 45 pH) to gnd

 pa_core = 4 x pa_unit (six npn13G2 Nx=1 on a 21.5 ohm rppd ballast with 2 pF across it, under six
           npn13G2 Nx=1 common-base devices) + pa_bias (PTAT and Vbe/R reference with start-up,
           beta-helper mirror, vcas, pd switches, detector sinks) + decoupling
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

Every figure below is from `signoff run signoff/pa.toml` on this design: the core is its Magic
extraction (capacitance only, `build/gds/pa_core.gds`), the blocks around it are schematics. The
schematic column is `signoff sim signoff/pa.toml BENCH --corner tt --schematic`, the core without
any wire load. The output match is sized for the extracted collector, so the schematic alone
reads lower.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | schematic, tt | status |
|---|---|---|---|---|---|---|---|---|
| pout_tt, pout: output power at 2 dBm in (dBm) | >= 8 | 11.28 | 10.55 | 9.52 | 12.42 | 11.87 | 9.71 | met |
| pae (%) | >= 18 | 29.3 | 27.5 | 22.2 | 33.7 | 30.2 | 20.2 | met |
| k, least Rollett K, 1 to 60 GHz | > 1 | 1.83 | 1.80 | 2.06 | 1.72 | 1.85 | 1.40 | met |
| delta, largest \|delta\|, 1 to 60 GHz | < 1 | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | met |
| s11, worst 27 to 29 GHz (dB) | <= -7 | -14.4 | -14.4 | -13.6 | -14.2 | -13.9 | -12.4 | met |
| iq, quiescent supply current (mA) | <= 8 | 6.50 | | | | | 6.48 | met |
| settle, bias error from 50 ns after enable (%) | <= 5 | 0.13 | 0.23 | 0.15 | 0.07 | 0.03 | 0.08 | met |
| share, worst cell of 30 samples (%) | <= 10 | 3.82 | | | | | | met |
| ioff, supply current with pd high (uA), project row | <= 10 | 0.08 | 0.08 | 0.10 | 0.06 | 0.08 | 0.05 | met |
| loop overshoot, worst of the three bias loops at rest and driven (%), project rows | <= 23 | 5.1 | 4.7 | 4.1 | 6.1 | 5.6 | | met |
| det_offset, sigma of det - det_ref, 30 samples (mV), stretch | <= 4.6 | 3.97 | | | | | | met |
| model_pout (dB) | <= 0.5 | | | | | | | not built: pending |
| op1db, oip3 (dBm), stretch | >= 10, >= 17 | | | | | | | not built |

`signoff run signoff/pa_core.toml` on the drawn core alone ends SIGNOFF PASS: DRC clean, LVS
matched, area 24,669 um2 (179 x 138 um), and the locked settle row met at tt, ss_cold and ff_hot.

Other figures of the same run at tt: S21 at 28 GHz 11.1 dB, S22 -17.6 dB, S12 -24.1 dB, power gain
at 2 dBm in 9.3 dB, Pdc 40.4 mW; the detector reads 0.667 V (det - det_ref) at rated drive. At
every crossing of the specification's ranges every binding row holds on the extracted core
(doc/crossings.md, `make crossings`).

### Vce of each HBT group at 2 dBm drive (V)

Peak and least over the measured periods, worst HBT of each group, same run. The model's measured
range is 0.4 to 2.0 V; the model card's vce_max of 1.6 V is a DC, open-base figure, while the
common-base bases here are held at a low impedance. The common-base peaks past 2.0 V and the
troughs under 0.4 V are open (`signoff/pending`).

| group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common-emitter, peak / least | 1.57 / 0.45 | 1.46 / 0.44 | 1.51 / 0.54 | 1.73 / 0.34 | 1.71 / 0.43 |
| common-base, peak / least | 2.61 / 0.20 | 2.37 / 0.25 | 2.17 / 0.33 | 3.05 / 0.13 | 2.87 / 0.16 |
| bias block, peak / least | 1.68 / 0.40 | 1.70 / 0.29 | 1.59 / 0.44 | 1.80 / 0.32 | 1.86 / 0.26 |
| detector, peak / least | 1.60 / 0.90 | 1.61 / 0.97 | 1.53 / 1.00 | 1.68 / 0.83 | 1.58 / 0.83 |

### Time on this machine (8 cores)

`signoff sim signoff/pa.toml power --corner tt` takes about 80 s on the extracted core with the
machine otherwise loaded. The whole of `.ci/run` on a clean clone with an empty HOME took 458 s,
of which `signoff run signoff/pa.toml` took 438 s and `signoff run signoff/pa_core.toml` 9 s
(targets: under 2 minutes a corner for the power bench, under 30 minutes in all).

## Changes from the published design

The starting point is a published narrowband class-AB design (a 28 GHz single-stage MMIC power
amplifier for 5G handsets, an undergraduate thesis in Portuguese, chapters 2 and 3).

| published | here | reason |
|---|---|---|
| MOS device | npn13G2 (VBIC, self-heating on), each emitter its own Nx=1 instance | the kit's MOS are too slow at 28 GHz; Nx=1 is the kit's drawn device, and six instances average six area draws |
| one device, 2.7 V | stacked cascode of npn13G2 on 2.5 V | BVceo near 1.6 V: the common-base bases sit on a loosely decoupled vcas (100 fF) and follow part of the swing |
| source inductor | emitter degeneration: a 45 pH Q=15 coil from the array's common emitter to ground; rppd ballast per unit cell, bypassed at RF by cap_cmim | the coil for stability, as the source inductor was; the ballast for DC current sharing only |
| bias from the load line, ideal feeds | PTAT-weighted reference (150 uA PTAT, 105 uA Vbe/R) into a beta-helper mirror, Q=15 choke and cap_cmim decoupling | real parts; the PTAT weight holds the array's gm at ss_hot |
| ideal L and C | coil model `coil_q15` (metal DC resistance, loss resistor for Q=15 at 28 GHz) outside the drawn core; cap_cmim, rppd | the kit has no coil model for ngspice |
| load-pull in a commercial simulator | load-pull in ngspice transient (`meas/loadpull.py`), then the output match resized on the extracted core | open flow; the drawn collector carries 36 fF |
| plain input match | L-match with a stabiliser (series rppd bypassed by 0.8 pF, shunt rppd-cmim) | K > 1 from 1 to 60 GHz at ff_cold, where gain is highest |
| two-capacitor T-match | T-match whose collector-side capacitor (2 pF) is mostly a DC block | the choke and the shunt coil resonate the extracted collector at the lowest loss |

The second cut, against the first: unit ballast 65 to 21.5 ohm on six Nx=1 instances a side,
reference 170 to 255 uA and PTAT-weighted, base feed 1.04 kohm to 584 ohm, vcas decoupling 70 to
100 fF, output match and choke for the extracted collector, stabiliser bypass 0.55 to 0.8 pF, a pd
switch on the detector's divider. The reasons and the attempts behind each are in
doc/design-notes.md, the review findings in doc/design_review.rst.

## Commands

- `make`: runs the whole amplifier at typical (power, sparam, bias and det benches) and prints its
  figures.
- `make test`: what CI runs (`.ci/run` installs what it needs and calls it): the measurements'
  tests, the layout, then `signoff run` whole on each configuration in `signoff/`; it fails on
  SIGNOFF FAIL.
- `make layout`: the drawn core, build/gds/pa_core.gds, from `layout/pa_core.tcl` (Magic) and
  `layout/extblock.py`; `make picture` redraws doc/pa_core_layout.png from it.
- `make crossings`: each block's shortest bench at the crossings of the specification's ranges,
  outside CI (doc/crossings.md).
- `make loadpull`: the load-pull sweep (about 6 minutes); doc/loadpull.md is the first cut's.

`signoff` is a tool the project needs (on this machine's image, with ngspice, Magic, KLayout and
the IHP SG13G2 kit under $PDK_ROOT). Its last line is the verdict, and only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

## Layout of the repository

cells/ (one block a file), layout/ (the core's Magic script, its GDS fix and picture), benches/
(ngspice decks and their post steps), meas/ (waveform, power, twoport, loadpull: Python product
code), tests/ (pytest; cases in tests/cases/, planted faults in tests/faults/), signoff/
(configurations, the locked limits, the pending list, the crossings), doc/ (design notes, review
table, layout, bench and loop notes, crossings, load-pull).

## Not done yet

Everything in `signoff/pending`: the model and its bench, the circuit fault that moves a model
figure, the datasheet, the common-base Vce range at the fast corners, the bias block's Qd under
drive, and |delta| against its 0.9 target.
