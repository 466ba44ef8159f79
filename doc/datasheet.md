# pa28 datasheet

pa28 is a 28 GHz single-stage class-AB power amplifier, hard IP on IHP SG13G2 for the transmit
chain of a 5G millimetre-wave transceiver. It is a stacked cascode of npn13G2 HBTs in eight
interleaved half cells with rppd emitter ballast, fed by a PTAT-weighted beta-helper bias, with
the cascode bases on a buffered vcas, and a power-down pin. An
L-match with a stabiliser matches the input and a T-match the output, both to 50 ohm, and an
HBT envelope detector taps the output. It gives at least 8 dBm into 50 ohm at 2 dBm available
drive at every corner of 2.375 to 2.625 V and -20 to 85 C, with its core drawn and extracted.

Every figure below names its source:

- **extracted**: `signoff run signoff/pa.toml` in `.ci/run` on a clean clone of commit 9377cbe
  (SIGNOFF OPEN, every binding row met), with the drawn core's Magic extraction (capacitance
  only), its straps placed at its ports, and the networks around it as schematics;
- **schematic**: `signoff sim signoff/pa.toml BENCH --corner tt --schematic`, the core without
  wire loads;
- **model**: the SystemVerilog model (`model/pa_model.sv`) with its parameters fitted at that
  corner in the same run (doc/model.md).

The plots are written by `doc/plots.py` (`make plots`) from that run's records.

## Block diagram

```
                                                                  vcc ── 3 pF cmim to gnd
                                                                   │
                                                                  L_C choke (Q15, 210 pH)
                                                                   │
 rfin ── shunt L ── C_blk ── stabiliser ── rfb ─┬─────────┬─ coll ─┴─ C1 ──┬── C2 ──┬── rfout
 50 ohm  └────────── pa_inmatch ─────────┘      │ pa_core │                L_T      │   50 ohm
                                                │ (drawn) │                 │     pa_det (tap)
 pd ────────────────────────────────────────────┤         │                gnd    det, det_ref
                                                └─ emit ──┘    └──── pa_outmatch ───┘
                                                     │
                                                    L_E (Q15, 45 pH) to gnd
```

pa_core holds the eight half cells (three common-emitter npn13G2 Nx=1 on a 21.5 ohm rppd ballast
with 1 pF across it, under three common-base npn13G2 Nx=1 whose bases sit on a 2 kohm, 20 fF RC
from vcas), the bias block with its flipped-follower vcas buffer, and the on-core decoupling.
pa_inmatch ends in a 4.3 ohm base stopper. The coils are outside the drawn core.

## Pins

| pin | direction | function |
|---|---|---|
| rfin | input | RF input, 50 ohm, 2 dBm available rated, DC blocked |
| rfout | output | RF output into 50 ohm, DC blocked |
| vcc | supply | 2.375 to 2.625 V |
| gnd | supply | ground, also the emitter coil's return |
| pd | input | power-down, CMOS in the vcc domain, active high; the amplifier is on with pd low |
| det | output | envelope detector output, into a 1 pF ADC input |
| det_ref | output | the detector's idle replica, into a 1 pF ADC input; read det - det_ref |

## Operating conditions

| condition | least | typical | largest | unit |
|---|---|---|---|---|
| supply vcc | 2.375 | 2.5 | 2.625 | V |
| temperature | -20 | 27 | 85 | C |
| frequency | | 28 | | GHz |
| source and load | | 50 | | ohm |
| available input power, rated | | 2 | | dBm |
| available input power, characterised | -20 | | 10 | dBm |
| pd low, high | 0 | | vcc | V |

The corners are tt (2.5 V, 27 C), ss_cold (2.375 V, -20 C), ss_hot (2.375 V, 85 C), ff_cold
(2.625 V, -20 C) and ff_hot (2.625 V, 85 C). The slow corners take the kit's wcs models of the
resistors, capacitors and HBTs, and the fast corners its bcs models.

## Electrical characteristics

At 28 GHz, 2 dBm available input where a drive is given, source and load 50 ohm. Least and
largest are over the five corners.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot | least | largest | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| output power at 2 dBm | 10.19 | 9.54 | 8.48 | 11.41 | 10.72 | 8.48 | 11.41 | dBm | extracted, power |
| transducer gain at 2 dBm | 8.19 | 7.54 | 6.48 | 9.41 | 8.72 | 6.48 | 9.41 | dB | extracted, power |
| PAE at 2 dBm | 26.3 | 25.3 | 19.6 | 31.2 | 26.1 | 19.6 | 31.2 | % | extracted, power |
| supply power at 2 dBm | 33.8 | 29.4 | 27.9 | 39.3 | 39.2 | 27.9 | 39.3 | mW | extracted, power |
| output power at 10 dBm | 14.42 | 13.71 | 13.06 | 15.71 | 15.15 | 13.06 | 15.71 | dBm | extracted, model bench's stepped run |
| output 1 dB compression point | 9.40 | 8.06 | 8.85 | 8.67 | 9.20 | 8.06 | 9.40 | dBm | extracted, stepped run |
| output third-order intercept, -25 dBm a tone, tones 100 MHz apart | 15.3 | 13.1 | 13.3 | 16.7 | 17.8 | 13.1 | 17.8 | dBm | extracted, model bench's two-tone runs |
| small-signal S21 | 9.35 | 8.65 | 7.48 | 10.73 | 10.10 | 7.48 | 10.73 | dB | extracted, sparam |
| S11, worst over 27 to 29 GHz | -22.5 | -19.4 | -17.7 | -31.0 | -28.8 | -31.0 | -17.7 | dB | extracted, sparam |
| S22 | -9.7 | -9.6 | -9.1 | -9.9 | -9.6 | -9.9 | -9.1 | dB | extracted, sparam |
| S12 | -24.0 | -23.9 | -24.6 | -23.6 | -24.0 | -24.6 | -23.6 | dB | extracted, sparam |
| Rollett K, least over 1 to 60 GHz | 1.64 | 1.79 | 1.95 | 1.24 | 1.33 | 1.24 | 1.95 | | extracted, sparam |
| \|delta\|, largest over 1 to 60 GHz | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | | extracted, sparam |
| mu, least over 1 to 60 GHz | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 | | extracted, sparam |
| quiescent supply current | 6.25 | 5.17 | 5.68 | 6.69 | 7.98 | 5.17 | 7.98 | mA | extracted, bias |
| supply current, pd high | 1.94 | 1.53 | 2.33 | 1.57 | 1.47 | 1.47 | 2.33 | uA | extracted, bias |
| bias error 50 ns after enable | 0.20 | 0.29 | 0.12 | 0.16 | 0.02 | 0.02 | 0.29 | % | extracted, bias |
| worst cell's share, 30 mismatch samples | 6.52 | | | | | | | % | extracted, bias |
| vcas, idle | 2.10 | 2.00 | 2.08 | 2.14 | 2.25 | 2.00 | 2.25 | V | extracted, bias |
| vcas shift from idle at 10 dBm in | 34 | 34 | 88 | 12 | 53 | 12 | 88 | mV | extracted, drive10 |
| detector current, idle | 125 | 97 | 125 | 125 | 168 | 97 | 168 | uA | extracted, det |
| output taken by the detector's tap at +10 dBm | 0.008 | 0.009 | 0.010 | 0.007 | 0.007 | 0.007 | 0.010 | dB | extracted, det |
| det - det_ref at 2 dBm drive | 0.540 | 0.493 | 0.405 | 0.662 | 0.578 | 0.405 | 0.662 | V | extracted, power |
| det - det_ref offset, sigma of 30 samples | 3.69 | | | | | | | mV | extracted, det |
| output power at 2 dBm | 10.28 | 9.60 | 8.63 | 11.40 | 10.87 | 8.63 | 11.40 | dBm | model |
| output 1 dB compression point | 11.15 | 10.88 | 10.48 | 11.09 | 10.60 | 10.48 | 11.15 | dBm | model |
| output third-order intercept | 17.9 | 14.3 | 13.2 | 20.0 | 20.9 | 13.2 | 20.9 | dBm | model |
| saturated output power (VSAT) | 15.65 | 14.73 | 14.23 | 17.56 | 17.05 | 14.23 | 17.56 | dBm | model |

The transistors' output 1 dB compression point stays 0.6 to 1.9 dB under the 10 dBm that the
project aims at, and their OIP3 under 17 dBm except at ff_hot (signoff/pending). The model's
OP1dB is the Rapp curve's and lies 1.4 to 2.8 dB above the transistors'. Its AM-PM is fitted up
to the level where the transistors' phase turns back (doc/model.md), so its OIP3 is the fitted
curve's. mu stays at 1.002 at 1 GHz, where the output port sees only the series arm of the
T-match and is nearly lossless.

## Small-signal response

![S21 from 1 to 60 GHz](ds_s21.png)

![S11 and S22](ds_s11_s22.png)

![Rollett K and |delta|](ds_stability.png)

K is least near 12.5 GHz at every corner but ff_hot, where it is least at 60 GHz, the sweep's
end. |delta| is largest (0.985) at 1 GHz, where both ports reflect almost fully.

## Large-signal response

![Output power and gain against input power](ds_pout.png)

![PAE against input power](ds_pae.png)

![AM-PM against input power](ds_ampm.png)

The points are the transistors in the model bench's stepped-drive run, the lines the model, and
the star the power bench's own run at 2 dBm. At ff_cold the transistors' phase rises 4.4 degrees
up to 0 dBm and falls to -10 degrees at 10 dBm, which the model's saturating curve follows only
up to the turn.

## Detector

The detector reads the 28 GHz level at rfout as det - det_ref, each into a 1 pF load. The curve
below is from the whole amplifier, idle, with the level set at rfout.

![Detector transfer curve](ds_det.png)

| level at rfout (dBm) | -10 | -5 | 0 | 5 | 10 |
|---|---|---|---|---|---|
| tt (mV) | 23.2 | 58.6 | 130.7 | 268.2 | 522.3 |
| ss_cold (mV) | 26.3 | 63.6 | 137.5 | 276.6 | 532.3 |
| ss_hot (mV) | 20.1 | 53.0 | 122.5 | 257.4 | 509.8 |
| ff_cold (mV) | 26.4 | 63.8 | 137.8 | 277.0 | 533.8 |
| ff_hot (mV) | 19.9 | 52.5 | 121.9 | 256.6 | 507.0 |

With no RF, det - det_ref has a sigma of 3.69 mV over 30 mismatch samples at tt, so a -10 dBm
reading carries about 16 % of error (one sigma) unless the idle offset is taken off. The plot
shows tt, ss_hot and ff_cold; the other two corners lie on them (table).

## Load-pull

![Load-pull contours at the collector](loadpull.png)

This sweep was run on the second cut's core (before the half cells, straps and stiff cascode
base) and was not repeated; the present output match was sized by a match calculation for 95 ohm
at the new core's collector (design notes). At tt, 2 dBm available, that core's extracted netlist
gave its best PAE within 0.5 dB of the
most output at a tuner setting of 130 - j25 ohm (19.8 + j43.1 ohm at the collector with the
choke), 11.64 dBm into the tuner and 33.2 %. The present output match presents 23.5 + j41.1 ohm
there, for 11.68 dBm and 32.3 % (doc/loadpull.md, `make loadpull`).

## Layout

![pa_core layout](pa_core_layout.png)

pa_core covers 45,577 um2. It is DRC clean and matches its schematic by LVS
(`signoff run signoff/pa_core.toml`). The coils and the matching networks are placed outside it.
rfb and emit leave at the bottom edge near the centre, coll at the top edge (doc/layout-notes.md).

## HBT Vce at 2 dBm drive

Peak and least Vce over the measured periods, worst HBT of each group, in V (extracted, power).
The model's measured range is 0.4 to 2.0 V. The model card's vce_max of 1.6 V is a DC,
open-base figure, while the common-base bases are held by their own RC here.

| group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common-emitter, peak / least | 1.62 / 0.71 | 1.43 / 0.62 | 1.54 / 0.81 | 1.72 / 0.63 | 1.83 / 0.81 |
| common-base, peak / least | 2.31 / 0.18 | 2.23 / 0.22 | 1.92 / 0.23 | 2.66 / 0.15 | 2.36 / 0.15 |
| bias block, peak / least | 1.71 / 0.54 | 1.69 / 0.30 | 1.62 / 0.46 | 1.81 / 0.64 | 1.89 / 0.68 |
| detector, peak / least | 1.60 / 1.03 | 1.61 / 1.09 | 1.52 / 1.09 | 1.68 / 0.99 | 1.58 / 0.98 |

The common-emitter devices now stay inside the measured range at every corner. The common-base
devices still leave it, most at ff_cold, where the gain is highest at the fixed drive; their
figures past it are the model card's extrapolation.

## Not covered

- Noise. ngspice's devices are silent in transient, and no noise figure was simulated.
- A ruggedness rating. `make stress` runs a 3:1 mismatch at eight phases at ff_cold only
  (doc/stress.md: the common-base Vcb reaches 2.88 V against 2.5 V); every other figure is into
  50 ohm.
- Thermal coupling across the array. Each HBT heats itself only (the kit's self-heating model);
  no coupling between the cells was modelled.
- Memory of the bias network under modulation. The model is memoryless, and no modulated
  transistor run was made.
- K above 60 GHz, where the sweep ends.
- The pads, bond wires and ESD protection, which belong to the chip.
