# pa28 datasheet

pa28 is a 28 GHz single-stage class-AB power amplifier, hard IP on IHP SG13G2 for the transmit
chain of a 5G millimetre-wave transceiver. It is a cascode of npn13G2 HBTs in four unit cells
with rppd emitter ballast, fed by a PTAT-weighted beta-helper bias with a power-down pin. An
L-match with a stabiliser matches the input and a T-match the output, both to 50 ohm, and an
HBT envelope detector taps the output. It gives at least 8 dBm into 50 ohm at 2 dBm available
drive at every corner of 2.375 to 2.625 V and -20 to 85 C, with its core drawn and extracted.

Every figure below names its source:

- **extracted**: `signoff run signoff/pa.toml` on the sources of commit 08e0d16 (ended SIGNOFF
  PASS), with the drawn core's Magic extraction (capacitance only) and the networks around it as
  schematics;
- **schematic**: `signoff sim signoff/pa.toml BENCH --corner tt --schematic`, the core without
  wire loads;
- **model**: the SystemVerilog model (`model/pa_model.sv`) with its parameters fitted at that
  corner in the same run (doc/model.md).

The plots are written by `doc/plots.py` (`make plots`) from that run's records.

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
```

pa_core holds the four unit cells (six common-emitter npn13G2 Nx=1 on a 21.5 ohm rppd ballast
with 2 pF across it, under six common-base npn13G2 Nx=1), the bias block and the on-core
decoupling. The coils are outside the drawn core.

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
| output power at 2 dBm | 11.28 | 10.55 | 9.52 | 12.42 | 11.87 | 9.52 | 12.42 | dBm | extracted, power |
| transducer gain at 2 dBm | 9.28 | 8.55 | 7.52 | 10.42 | 9.87 | 7.52 | 10.42 | dB | extracted, power |
| PAE at 2 dBm | 29.3 | 27.5 | 22.2 | 33.7 | 30.2 | 22.2 | 33.7 | % | extracted, power |
| supply power at 2 dBm | 40.4 | 35.5 | 33.1 | 47.1 | 45.8 | 33.1 | 47.1 | mW | extracted, power |
| output power at 10 dBm | 13.50 | 12.94 | 12.17 | 14.52 | 13.96 | 12.17 | 14.52 | dBm | extracted, model bench's stepped run |
| gain 1 dB under its -20 dBm value, at output | 4.8 | 2.6 | 3.5 | 5.3 | 6.7 | 2.6 | 6.7 | dBm | extracted, stepped run |
| small-signal S21 | 11.06 | 10.33 | 9.10 | 12.52 | 11.75 | 9.10 | 12.52 | dB | extracted, sparam |
| S11, worst over 27 to 29 GHz | -14.4 | -14.4 | -13.6 | -14.2 | -13.9 | -14.4 | -13.6 | dB | extracted, sparam |
| S22 | -17.6 | -16.6 | -15.6 | -15.5 | -15.6 | -17.6 | -15.5 | dB | extracted, sparam |
| S12 | -24.1 | -23.9 | -24.5 | -24.1 | -24.5 | -24.5 | -23.9 | dB | extracted, sparam |
| Rollett K, least over 1 to 60 GHz | 1.83 | 1.80 | 2.06 | 1.72 | 1.85 | 1.72 | 2.06 | | extracted, sparam |
| \|delta\|, largest over 1 to 60 GHz | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 | | extracted, sparam |
| quiescent supply current | 6.50 | 5.41 | 5.92 | 7.00 | 8.10 | 5.41 | 8.10 | mA | extracted, bias |
| supply current, pd high | 0.08 | 0.08 | 0.10 | 0.06 | 0.08 | 0.06 | 0.10 | uA | extracted, bias |
| bias error 50 ns after enable | 0.13 | 0.23 | 0.15 | 0.07 | 0.03 | 0.03 | 0.23 | % | extracted, bias |
| worst unit cell's share, 30 mismatch samples | 3.82 | | | | | | | % | extracted, bias |
| detector current, idle | 129 | 101 | 132 | 127 | 168 | 101 | 168 | uA | extracted, det |
| output taken by the detector's tap at +10 dBm | 0.008 | 0.009 | 0.009 | 0.007 | 0.007 | 0.007 | 0.009 | dB | extracted, det |
| det - det_ref at 2 dBm drive | 0.667 | 0.601 | 0.497 | 0.817 | 0.722 | 0.497 | 0.817 | V | extracted, power |
| det - det_ref offset, sigma of 30 samples | 3.97 | | | | | | | mV | extracted, det |
| output power at 2 dBm | 11.15 | 10.43 | 9.56 | 12.17 | 11.71 | 9.56 | 12.17 | dBm | model |
| output 1 dB compression point | 10.29 | 9.83 | 9.65 | 10.28 | 10.36 | 9.65 | 10.36 | dBm | model |
| output third-order intercept | 13.9 | 10.9 | 12.9 | 10.7 | 19.2 | 10.7 | 19.2 | dBm | model |
| saturated output power (VSAT) | 14.06 | 13.56 | 12.74 | 15.19 | 14.52 | 12.74 | 15.19 | dBm | model |
| output third-order intercept, read at -20 dBm a tone | 13.4 | | 11.4 | 15.0 | | 11.4 | 15.0 | dBm | extracted, `make sweeps` at 7c130c3 |

The quiescent current's limit (8 mA) holds at typical, where the specification sets it; at ff_hot
it is 8.10 mA. The model's OP1dB is the Rapp curve's. The transistors compress softly from small
signal, and their gain is 1 dB down at the output powers in the sixth row, 3.6 to 7.2 dB lower
(doc/model.md). The model's OIP3 comes from its fitted AM-PM alone. Two-tone transistor runs
(tones 10 MHz apart) give the last row, read where the IM3 rises 2.6 to 2.9 dB per dB, so it is an
estimate; above -12 dBm a tone their IM3 rises only about 1 dB per dB (doc/sweeps.md).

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
the star the power bench's own run at 2 dBm. PAE is greatest near 5 dBm in (33.4 % at tt). At
ff_cold the transistors' phase rises 7 degrees up to -1 dBm and falls 5 degrees again above
it, which the model's saturating curve cannot follow.

## Detector

The detector reads the 28 GHz level at rfout as det - det_ref, each into a 1 pF load. The curve
below is from the whole amplifier, idle, with the level set at rfout.

![Detector transfer curve](ds_det.png)

| level at rfout (dBm) | -10 | -5 | 0 | 5 | 10 |
|---|---|---|---|---|---|
| tt (mV) | 23.0 | 58.2 | 130.1 | 267.1 | 520.8 |
| ss_cold (mV) | 26.0 | 63.2 | 136.8 | 275.6 | 531.2 |
| ss_hot (mV) | 19.8 | 52.4 | 121.7 | 256.1 | 506.7 |
| ff_cold (mV) | 26.2 | 63.5 | 137.3 | 276.2 | 531.7 |
| ff_hot (mV) | 19.8 | 52.3 | 121.6 | 256.0 | 506.6 |

With no RF, det - det_ref has a mean of -0.31 mV and a sigma of 3.97 mV over 30 mismatch
samples at tt, so a -10 dBm reading carries about 17 % of error (one sigma) unless the idle
offset is taken off. Across the samples the -10 dBm reading spans 13.0 to 29.7 mV. The plot
shows tt, ss_hot and ff_cold; the other two corners lie on them (table).

## Load-pull

![Load-pull contours at the collector](loadpull.png)

At tt, 2 dBm available, the core's extracted netlist gives its best PAE within 0.5 dB of the
most output at a tuner setting of 130 - j25 ohm (19.8 + j43.1 ohm at the collector with the
choke), 11.64 dBm into the tuner and 33.2 %. The present output match presents 23.5 + j41.1 ohm
there, for 11.68 dBm and 32.3 % (doc/loadpull.md, `make loadpull`).

## Layout

![pa_core layout](pa_core_layout.png)

pa_core is 179 x 138 um (24,669 um2). It is DRC clean and matches its schematic by LVS
(`signoff run signoff/pa_core.toml`). The coils and the matching networks are placed outside it.

## HBT Vce at 2 dBm drive

Peak and least Vce over the measured periods, worst HBT of each group, in V (extracted, power).
The model's measured range is 0.4 to 2.0 V. The model card's vce_max of 1.6 V is a DC,
open-base figure, while the common-base bases are held at a low impedance here.

| group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common-emitter, peak / least | 1.57 / 0.45 | 1.46 / 0.44 | 1.51 / 0.54 | 1.73 / 0.34 | 1.71 / 0.43 |
| common-base, peak / least | 2.61 / 0.20 | 2.37 / 0.25 | 2.17 / 0.33 | 3.05 / 0.13 | 2.87 / 0.16 |
| bias block, peak / least | 1.68 / 0.39 | 1.70 / 0.29 | 1.59 / 0.44 | 1.80 / 0.32 | 1.86 / 0.25 |
| detector, peak / least | 1.60 / 0.90 | 1.61 / 0.97 | 1.53 / 1.00 | 1.68 / 0.83 | 1.58 / 0.83 |

The common-base devices leave the measured range at every corner, most at ff_cold, where the
gain is highest at the fixed drive. Their figures past it are the model card's extrapolation.

## Not covered

- Noise. ngspice's devices are silent in transient, and no noise figure was simulated.
- Ruggedness into a mismatched load. Every figure is into 50 ohm; no VSWR sweep was run.
- Thermal coupling across the array. Each HBT heats itself only (the kit's self-heating model);
  no coupling between the cells was modelled.
- Memory of the bias network under modulation. The model is memoryless, and no modulated
  transistor run was made.
- K above 60 GHz, where the sweep ends.
- The pads, bond wires and ESD protection, which belong to the chip.
