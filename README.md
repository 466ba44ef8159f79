# pa28: 28 GHz class-AB power amplifier on IHP SG13G2

pa28 is a single-stage class-AB cascode npn13G2 power amplifier at 28 GHz, hard IP on IHP SG13G2
for the transmit chain of a 5G millimetre-wave transceiver. Its main figure is 8 dBm into 50 ohm
at 2 dBm available drive, at every corner; this first cut is transistors (schematic) only.

## Block diagram

```
                                                                  vcc ── cmim decoupling to gnd
                                                                   │
                                                                  L_C choke (Q15, 450 pH)
                                                                   │
 rfin ── shunt L ── C_blk ── stabiliser ── rfb ─┬─────────┬─ coll ─┴─ C1 ──┬── C2 ──┬── rfout
 50 ohm  └────────── pa_inmatch ─────────┘      │ pa_core │                L_T      │   50 ohm
                                                │         │                 │     pa_det (tap)
 pd ────────────────────────────────────────────┤         │                gnd    det, det_ref
                                                └─ emit ──┘    └──── pa_outmatch ───┘
                                                     │
                                                    L_E (Q15, 45 pH) to gnd

 pa_core = 4 x pa_unit (CE: two npn13G2 Nx=3 on a 65 ohm rppd ballast with 2 pF cmim across it,
           under a CB npn13G2 Nx=6) + pa_bias (PTAT + Vbe/R reference with start-up,
           beta-helper mirror, vcas, pd switches, detector sinks) + decoupling
```

## Results

Schematic, ngspice, every figure from `signoff run signoff/pa.toml` (build/signoff/pa/spec/
values.csv) on this commit; the bias block's 30 mismatch samples at tt. Nothing is extracted yet:
no row is signed off on an extracted layout.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| pout_tt, output power at 2 dBm in (dBm) | >= 8 | 8.23 | | | | | met (schematic) |
| pout (dBm) | >= 8 | 8.23 | 7.39 | 6.29 | 9.61 | 9.08 | missed at ss_cold, ss_hot: pending |
| pae (%) | >= 18 | 18.2 | 15.9 | 11.8 | 23.2 | 20.5 | missed at ss_cold, ss_hot: pending |
| k, least Rollett K 1 to 60 GHz | > 1 | 1.52 | 1.51 | 1.77 | 1.38 | 1.53 | met (schematic) |
| delta, largest \|delta\| 1 to 60 GHz | < 1 | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | met (schematic) |
| s11, worst 27 to 29 GHz (dB) | <= -7 | -15.4 | -15.7 | -15.4 | -15.0 | -14.5 | met (schematic) |
| iq, quiescent supply current (mA) | <= 8 | 4.51 | | | | | met (schematic) |
| settle, bias error from 50 ns after enable (%) | <= 5 | 0.044 | 0.050 | 0.049 | 0.041 | 0.039 | met (schematic) |
| share, worst cell vs array mean, 30 samples (%) | <= 10 | 5.26 | | | | | met (schematic, not extracted) |
| ioff, supply current with pd high (uA), project row | <= 10 | 0.055 | 0.050 | 0.073 | 0.042 | 0.061 | met (schematic) |
| model_pout (dB) | <= 0.5 | | | | | | not built: pending |
| op1db, oip3 (stretch) | >= 10, >= 17 dBm | | | | | | not built |
| Vce peak, common-emitter (V), stretch | <= 2.0 | 1.71 | 1.50 | 1.55 | 1.89 | 1.98 | met |
| Vce peak, common-base (V), stretch | <= 2.0 | 1.85 | 1.76 | 1.62 | 2.12 | 1.95 | missed at ff_cold |
| Vce least, common-emitter (V), stretch | >= 0.4 | 0.61 | 0.54 | 0.63 | 0.58 | 0.68 | met |
| Vce least, common-base (V), stretch | >= 0.4 | 0.41 | 0.52 | 0.59 | 0.26 | 0.29 | missed at ff_cold, ff_hot |

Other figures at tt from the same run: small-signal S21 at 28 GHz 9.75 dB, S22 -19.0 dB, S12 -21.5 dB, power
gain at 2 dBm in 6.23 dB, Pdc 27.8 mW; the detector reads 0.455 V (det - det_ref) at
rated drive. The load-pull (`make loadpull`, schematic, tt, through the real input match) is in
doc/loadpull.md: its optimum is Z_coll = 28.5 + j61.3 ohm (9.0 dBm, 24.5 % PAE); the T-match
is designed to Z_coll = 35.8 + j43.3 ohm, on the same flat part of the surface with a lower-loss
network (doc/design-notes.md).

The core is drawn (doc/layout-notes.md) and `signoff/pa.toml` now simulates its extraction; the
table above is from the schematic and was not rerun since. At tt the extracted core gives 7.74 dBm
and 15.2 % PAE (`signoff sim signoff/pa.toml power --corner tt`), against 8.17 dBm and 18.0 % on
the schematic without wire-load estimates: the output match needs retuning to the extracted
collector (45 fF against the 15 fF estimated).

Time on this machine (8 cores): `signoff sim signoff/pa.toml power --corner tt` took 28 s; the
whole of `.ci/run` on a clean clone with an empty HOME took 46 s (targets: under 2 minutes a
corner and under 30 minutes).

## Changes from the published design

The starting point is a published narrowband class-AB design (a 28 GHz single-stage MMIC power
amplifier for 5G handsets, an undergraduate thesis in Portuguese, chapters 2 and 3).

| published | here | reason |
|---|---|---|
| MOS device | npn13G2 (VBIC, self-heating on) | the kit's MOS are too slow at 28 GHz |
| one device, 2.7 V | stacked cascode of two npn13G2 on 2.5 V | BVceo near 1.6 V: the common-base device's base follows about 40 % of the swing (70 fF on vcas), so that each HBT stays near the model's measured Vce range |
| source inductor | emitter degeneration: a 45 pH Q=15 coil from the array's common emitter to ground; rppd ballast per unit cell, bypassed at RF by cap_cmim | the coil for stability, as the source inductor was; the ballast for DC current sharing only, so that it costs no swing at the current peak |
| ideal DC feeds | Q=15 choke and cap_cmim decoupling | real parts |
| ideal L and C | coil model `coil_q15` (metal DC resistance, loss resistor for Q=15 at 28 GHz) outside the drawn core; cap_cmim, rppd | the kit has no coil model for ngspice |
| load-pull in a commercial simulator | load-pull sweep in ngspice transient, `meas/loadpull.py` | open flow |
| plain input match | L-match with a stabiliser (series rppd bypassed by cmim, shunt rppd-cmim) | K > 1 from 1 to 60 GHz at ff_cold, where gain is highest |

## Ports (`cells/pa28.sp`)

| port | what |
|---|---|
| rfin | RF input, 50 ohm, 2 dBm rated |
| rfout | RF output, 50 ohm |
| vcc | supply, 2.375 to 2.625 V |
| gnd | ground |
| pd | power-down, CMOS in the vcc domain, active high (from the transceiver's level shifter) |
| det, det_ref | envelope detector output and its idle replica, each into a 1 pF ADC input |

## Commands

- `make`: runs the whole amplifier at typical (power, sparam, bias and det benches) and prints
  its figures.
- `make test`: what CI runs (`.ci/run` installs what it needs and calls it): the measurements'
  tests, then `signoff run` whole on each configuration in `signoff/`; it fails on SIGNOFF FAIL.
- `make loadpull`: the load-pull sweep (about 6 minutes).
- `make layout`: the drawn core, build/gds/pa_core.gds, from `layout/pa_core.tcl` (Magic) and
  `layout/extblock.py`; `make picture` redraws doc/pa_core_layout.png from it.

`signoff` is a tool the project needs (on this machine's image, with ngspice and the IHP SG13G2
kit under $PDK_ROOT). Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

## Layout of the repository

cells/ (one block a file), layout/ (the core's Magic script and its GDS fix), benches/ (ngspice
decks and their post steps), meas/ (waveform,
power, twoport, loadpull: Python product code), tests/ (pytest; cases in tests/cases/),
signoff/ (configuration, the locked limits, the pending list), doc/ (design notes, review
table, load-pull).

## Not done yet

Everything in `signoff/pending`: power and PAE at the slow corners, the model and its bench,
the planted circuit faults, the datasheet, and the corner crossings run
outside CI. The detector's offset between its two sides (4.8 mV sigma, det bench, 30
samples at tt, extracted core) is large against its -10 dBm reading (22.9 mV); not yet addressed.
