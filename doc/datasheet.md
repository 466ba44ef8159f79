# pa28 datasheet

pa28 is a 28 GHz single-stage class-AB power amplifier, hard IP on IHP SG13G2 for the transmit
chain of a 5G millimetre-wave transceiver. It is a stacked cascode of npn13G2 HBTs in eight
interleaved half cells with rppd emitter ballast, fed by a PTAT-weighted beta-helper bias, with
the cascode bases on a buffered vcas, and a power-down pin. An
L-match with a stabiliser matches the input and a T-match the output, both to 50 ohm, and an
HBT envelope detector taps the output. It gives at least 8 dBm into 50 ohm at 2 dBm available
drive at every corner of 2.375 to 2.625 V and -20 to 85 C, with its core drawn and extracted.

Every figure below names its source:

- **extracted**: `signoff run signoff/pa.toml` on commit db403f4 (every binding row met; the
  README names the clean-clone run of the same circuit), with the drawn core's Magic extraction (capacitance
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
                                                    L_E (Q15, 32 pH) to gnd
```

pa_core holds the eight half cells (three common-emitter npn13G2 Nx=1 on a 21.5 ohm rppd ballast
with 1 pF across it, under three common-base npn13G2 Nx=1 whose bases sit on a 2 kohm, 20 fF RC
from vcas), the bias block with its flipped-follower vcas buffer, and the on-core decoupling.
pa_inmatch ends in a 4.3 ohm base stopper. pa_outmatch carries a damping branch on rfout (75 ohm
in series with a 2 nH and 16 fF tank that is open at 28 GHz). The detector's followers are four
Nx=1 instances each, behind an 8 fF tap. The coils are outside the drawn core.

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
| output power at 2 dBm | 11.02 | 10.26 | 9.15 | 12.35 | 11.65 | 9.15 | 12.35 | dBm | extracted, power |
| transducer gain at 2 dBm | 9.02 | 8.26 | 7.16 | 10.35 | 9.65 | 7.16 | 10.35 | dB | extracted, power |
| PAE at 2 dBm | 28.1 | 26.9 | 20.8 | 33.6 | 28.1 | 20.8 | 33.6 | % | extracted, power |
| supply power at 2 dBm | 39.3 | 33.6 | 31.9 | 46.4 | 46.4 | 31.9 | 46.4 | mW | extracted, power |
| output power at 10 dBm | 14.41 | 13.59 | 12.89 | 15.81 | 15.25 | 12.89 | 15.81 | dBm | extracted, model bench's stepped run |
| output 1 dB compression point | 8.52 | 6.33 | 6.19 | 9.42 | 8.86 | 6.19 | 9.42 | dBm | extracted, stepped run |
| output third-order intercept, -25 dBm a tone, tones 100 MHz apart | 15.2 | 13.2 | 13.7 | 16.6 | 18.1 | 13.2 | 18.1 | dBm | extracted, model bench's two-tone runs |
| small-signal S21 | 10.50 | 9.57 | 8.55 | 11.99 | 11.50 | 8.55 | 11.99 | dB | extracted, sparam |
| S11, worst over 27 to 29 GHz | -16.7 | -15.1 | -14.3 | -20.7 | -19.3 | -20.7 | -14.3 | dB | extracted, sparam |
| S22 | -10.7 | -10.3 | -9.6 | -11.4 | -11.0 | -11.4 | -9.6 | dB | extracted, sparam |
| S12 | -25.3 | -25.4 | -25.9 | -25.0 | -25.2 | -25.9 | -25.0 | dB | extracted, sparam |
| Rollett K, least over 1 to 60 GHz | 1.63 | 1.81 | 1.94 | 1.43 | 1.46 | 1.43 | 1.94 | | extracted, sparam |
| \|delta\|, largest over 1 to 60 GHz | 0.733 | 0.738 | 0.735 | 0.731 | 0.728 | 0.728 | 0.738 | | extracted, sparam |
| mu, least over 1 to 60 GHz | 1.031 | 1.038 | 1.041 | 1.021 | 1.023 | 1.021 | 1.041 | | extracted, sparam |
| quiescent supply current | 6.80 | 5.41 | 6.33 | 7.05 | 9.15 | 5.41 | 9.15 | mA | extracted, bias |
| supply current, pd high | 2.08 | 1.80 | 2.82 | 1.70 | 1.64 | 1.64 | 2.82 | uA | extracted, bias |
| bias error 50 ns after enable | 0.13 | 0.29 | 0.70 | 0.17 | 0.05 | 0.05 | 0.70 | % | extracted, bias |
| worst cell's share, 30 mismatch samples | 7.16 | | | | | | | % | extracted, bias |
| vcas, idle | 2.11 | 2.00 | 2.09 | 2.15 | 2.28 | 2.00 | 2.28 | V | extracted, bias |
| vcas shift from idle at 10 dBm in | 14 | 6 | 34 | 30 | 65 | 6 | 65 | mV | extracted, drive10 |
| detector current, idle | 126 | 97 | 126 | 126 | 173 | 97 | 173 | uA | extracted, det |
| output taken by the detector's tap at +10 dBm | 0.004 | 0.005 | 0.005 | 0.003 | 0.003 | 0.003 | 0.005 | dB | extracted, det |
| det - det_ref at 2 dBm drive | 0.261 | 0.232 | 0.182 | 0.341 | 0.289 | 0.182 | 0.341 | V | extracted, power |
| det - det_ref offset, sigma of 30 samples | 2.88 | | | | | | | mV | extracted, det_idle |
| output power at 2 dBm | 11.13 | 10.30 | 9.32 | 12.37 | 11.82 | 9.32 | 12.37 | dBm | model |
| output 1 dB compression point | 11.09 | 10.90 | 9.81 | 11.44 | 10.34 | 9.81 | 11.44 | dBm | model |
| output third-order intercept | 18.7 | 15.1 | 14.7 | 20.4 | 21.8 | 14.7 | 21.8 | dBm | model |
| saturated output power (VSAT) | 15.20 | 14.19 | 13.91 | 16.81 | 16.59 | 13.91 | 16.81 | dBm | model |

The transistors' output 1 dB compression point stays 0.6 to 3.8 dB under the 10 dBm that the
project aims at, lowest at the slow corners, where the 32 pH emitter coil that gives 9 dBm at the
rated drive lets the gain fall early. Their OIP3 stays under 17 dBm except at ff_hot
(signoff/pending). The model's OP1dB is the Rapp curve's and lies 1.5 to 4.6 dB above the
transistors'. Its AM-PM is fitted up to the level where the transistors' phase turns back
(doc/model.md), so its OIP3 is the fitted curve's. mu is least at 56 to 60 GHz, where the output
port reflects 0.95 to 0.96 behind the T-match's series arm; the damping branch holds it above
1.05 from 1 to 40 GHz.

## Highest output inside the model's range

The common-base HBTs reach the top of the npn13G2 model's measured range (2.0 V of Vce) first.
The output at which the first of them does so is the highest output that the transceiver's power
control should hold, through the detector's reading there (extracted, `make window`,
doc/window.md):

| corner | Pout at 2.0 V (dBm) | available drive (dBm) | det - det_ref there (V) |
|---|---|---|---|
| tt | 7.68 | -1.85 | 0.159 |
| ss_cold | 7.41 | -1.07 | 0.154 |
| ss_hot | 9.00 | 1.80 | 0.179 |
| ff_cold | 6.08 | -5.13 | 0.135 |
| ff_hot | 8.55 | -2.02 | 0.178 |

At the rated 2 dBm drive every corner but ss_hot is past it. A power control that holds
det - det_ref at 0.135 V keeps ff_cold at its crossing (6.08 dBm), and the other corners, which
read more at their own crossings, inside the range.

## Small-signal response

![S21 from 1 to 60 GHz](ds_s21.png)

![S11 and S22](ds_s11_s22.png)

![Rollett K and |delta|](ds_stability.png)

K is least at 56 to 60 GHz at every corner. |delta| is largest (0.74) near 11 GHz; the output's
damping branch took it from 0.985 at 1 GHz, where both ports used to reflect almost fully.

## Large-signal response

![Output power and gain against input power](ds_pout.png)

![PAE against input power](ds_pae.png)

![AM-PM against input power](ds_ampm.png)

The points are the transistors in the model bench's stepped-drive run, the lines the model, and
the star the power bench's own run at 2 dBm. The transistors' phase rises a few degrees and
turns back once the common-base HBTs saturate, which the model's saturating curve follows only
up to the turn.

## Detector

The detector reads the 28 GHz level at rfout as det - det_ref, each into a 1 pF load. The curve
below is from the whole amplifier, idle, with the level set at rfout.

![Detector transfer curve](ds_det.png)

| level at rfout (dBm) | -10 | -5 | 0 | 5 | 10 |
|---|---|---|---|---|---|
| tt (mV) | 6.3 | 18.1 | 46.6 | 106.3 | 221.5 |
| ss_cold (mV) | 7.1 | 20.0 | 49.7 | 109.8 | 224.6 |
| ss_hot (mV) | 5.1 | 15.2 | 40.9 | 97.2 | 208.4 |
| ff_cold (mV) | 7.6 | 21.2 | 52.4 | 115.0 | 234.2 |
| ff_hot (mV) | 5.4 | 16.0 | 42.9 | 101.4 | 216.6 |

The tap is 8 fF, so that no follower's junction sees more than 0.5 V of reverse Vbe at 10 dBm
drive (0.40 V at ff_cold and ff_hot). With no RF, det - det_ref has a sigma of 2.88 mV over 30
mismatch samples at tt (det_idle bench), against 6.3 mV read at -10 dBm: the transceiver must
take the idle offset off before it reads the lowest levels. The plot shows tt, ss_hot and
ff_cold; the other two corners lie on them (table).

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

pa_core covers 41,936 um2, with Magic's fill-exclusion layer drawn over the array, the RF
straps and the capacitors, so the kit's filler places no metal fill there. It is DRC clean and matches its schematic by LVS
(`signoff run signoff/pa_core.toml`). The coils and the matching networks are placed outside it.
rfb and emit leave at the bottom edge near the centre, coll at the top edge (doc/layout-notes.md).

## HBT Vce at 2 dBm drive

Peak and least Vce over the measured periods, worst HBT of each group, in V (extracted, power).
The model's measured range is 0.4 to 2.0 V. The model card's vce_max of 1.6 V is a DC,
open-base figure, while the common-base bases are held by their own RC here.

| group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common-emitter, peak / least | 1.57 / 0.63 | 1.41 / 0.56 | 1.58 / 0.75 | 1.69 / 0.55 | 1.79 / 0.73 |
| common-base, peak / least | 2.45 / 0.17 | 2.33 / 0.21 | 2.02 / 0.22 | 2.82 / 0.14 | 2.52 / 0.14 |
| bias block, peak / least | 1.69 / 0.54 | 1.69 / 0.30 | 1.60 / 0.46 | 1.79 / 0.64 | 1.87 / 0.69 |
| detector, peak / least | 1.56 / 1.27 | 1.58 / 1.31 | 1.48 / 1.27 | 1.65 / 1.27 | 1.54 / 1.21 |

The common-emitter devices now stay inside the measured range at every corner. The common-base
devices still leave it, most at ff_cold, where the gain is highest at the fixed drive; their
figures past it are the model card's extrapolation.

## Not covered

- Noise. ngspice's devices are silent in transient, and no noise figure was simulated.
- A ruggedness rating. `make stress` runs a 3:1 mismatch at eight phases at ff_cold only
  on the third cut (doc/stress.md: the common-base Vcb reached 2.88 V against 2.5 V); it was not
  run again on this cut, and every other figure is into 50 ohm. The output at which the first HBT
  reaches 2.0 V at each corner is in doc/window.md.
- Thermal coupling across the array. Each HBT heats itself only (the kit's self-heating model);
  no coupling between the cells was modelled.
- Memory of the bias network under modulation. The model is memoryless, and no modulated
  transistor run was made.
- K above 60 GHz, where the sweep ends.
- The pads, bond wires and ESD protection, which belong to the chip.
