<!-- Written by model/sweeps.py (make sweeps) with doc/sweeps_*.png; not edited by hand. -->
# Model sweeps against the transistors

The AM-AM and AM-PM model of pa28 is fitted at each corner to a stepped-drive run of the whole amplifier (the model bench). We sweep the model from -20 to +10 dBm available input and in a two-tone test with tones 10 MHz apart, and set it against transistor runs at levels that the fit did not use. The corners are tt, ss_hot (least output) and ff_cold (most gain). The transistor runs use each corner's models, the extracted core (capacitance only) and the schematics of the matching networks, coils and detector, as the model bench does.

## Run

Every figure and number here is from one `make sweeps`, which runs `signoff sim signoff/pa.toml model --corner tt,ss_hot,ff_cold -j 3 --out build/sweeps/model` and then `python3 model/sweeps.py --run build/sweeps/model`.

- commit 7c130c323fe1, with no uncommitted change to the cells, benches, model, measurements, layout or sign-off configuration
- ngspice-45, one thread a process, 4 check-point runs at once
- 3.8 minutes for the model run and 26.0 minutes for the transistor check points

## Check points

- One tone at -8, 2, 7 dBm available, a run each, held 15 ns and then measured over 20 periods as the model bench's rated run is (`meas.steps`).
- Two tones at 28.000 and 28.010 GHz with equal available power from 50 ohm, -20, -12, -4 dBm a tone (`benches/model_twotone.sp`). After 15 ns the tones and the IM3 products at 27.990 and 28.020 GHz are read as phasors over one 100 ns window, which holds whole cycles of all four, by the trapezoid rule on ngspice's time stamps.
- Every run uses reltol=1e-4 and trtol=1 with a step of at most a hundredth of a period, as the power bench does.
- AM-PM is the output phase against the phase at the fit's lowest level (-20 dBm), for the transistors and the model alike, because the fit refers it there.
- The model's IM3 and tone are the stronger product and the weaker tone, as `meas.linearity` reads them. Its OP1dB and OIP3 are that module's figures.

## Model parameters

| corner | GAIN | VSAT (V) | P | PHI_SAT (rad) | A_PHI (V) | OP1dB (dBm) | OIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 3.3763 | 1.5950 | 1.4513 | 0.1608 | 0.1855 | 10.29 | 13.88 |
| ss_hot | 2.6669 | 1.3706 | 1.6316 | 0.2075 | 0.2396 | 9.65 | 12.95 |
| ff_cold | 4.0327 | 1.8185 | 1.2349 | 0.0906 | 0.0805 | 10.28 | 10.70 |

## Check points against the model

The transistors' OP1dB is read from the fitted stepped run, 1 dB under its gain at -20 dBm. Their OIP3 is read at -20 dBm a tone, as tone + (tone - IM3) / 2.

### tt

| check point | figure | model | transistors | model - transistors |
|---|---|---|---|---|
| one tone, -8 dBm | Pout (dBm) | 2.50 | 2.35 | +0.15 |
|  | gain (dB) | 10.51 | 10.35 | +0.15 |
|  | AM-PM (deg) | 2.6 | 1.6 | +1.0 |
| one tone, 2 dBm | Pout (dBm) | 11.15 | 11.28 | -0.13 |
|  | gain (dB) | 9.15 | 9.28 | -0.13 |
|  | AM-PM (deg) | 7.3 | 7.3 | +0.0 |
| one tone, 7 dBm | Pout (dBm) | 13.25 | 13.17 | +0.08 |
|  | gain (dB) | 6.25 | 6.17 | +0.08 |
|  | AM-PM (deg) | 8.4 | 8.7 | -0.3 |
| two tones, -20 dBm a tone | weaker tone out (dBm) | -9.44 | -9.09 | -0.35 |
|  | stronger IM3 out (dBm) | -57.2 | -54.0 | -3.2 |
| two tones, -12 dBm a tone | weaker tone out (dBm) | -1.52 | -1.72 | +0.20 |
|  | stronger IM3 out (dBm) | -38.0 | -32.1 | -5.9 |
| two tones, -4 dBm a tone | weaker tone out (dBm) | 5.55 | 5.47 | +0.08 |
|  | stronger IM3 out (dBm) | -20.6 | -24.7 | +4.2 |
| OP1dB | output (dBm) | 10.29 | 4.76 | |
| OIP3 | output (dBm) | 13.88 | 13.39 | |

### ss_hot

| check point | figure | model | transistors | model - transistors |
|---|---|---|---|---|
| one tone, -8 dBm | Pout (dBm) | 0.49 | 0.42 | +0.07 |
|  | gain (dB) | 8.49 | 8.42 | +0.07 |
|  | AM-PM (deg) | 2.4 | 1.7 | +0.6 |
| one tone, 2 dBm | Pout (dBm) | 9.56 | 9.52 | +0.04 |
|  | gain (dB) | 7.56 | 7.52 | +0.04 |
|  | AM-PM (deg) | 8.5 | 8.7 | -0.2 |
| one tone, 7 dBm | Pout (dBm) | 11.94 | 11.93 | +0.01 |
|  | gain (dB) | 4.94 | 4.93 | +0.01 |
|  | AM-PM (deg) | 10.5 | 10.7 | -0.3 |
| two tones, -20 dBm a tone | weaker tone out (dBm) | -11.48 | -11.06 | -0.43 |
|  | stronger IM3 out (dBm) | -61.1 | -55.9 | -5.2 |
| two tones, -12 dBm a tone | weaker tone out (dBm) | -3.52 | -3.64 | +0.12 |
|  | stronger IM3 out (dBm) | -40.3 | -34.7 | -5.7 |
| two tones, -4 dBm a tone | weaker tone out (dBm) | 3.86 | 3.65 | +0.21 |
|  | stronger IM3 out (dBm) | -24.0 | -26.2 | +2.2 |
| OP1dB | output (dBm) | 9.65 | 3.51 | |
| OIP3 | output (dBm) | 12.95 | 11.35 | |

### ff_cold

| check point | figure | model | transistors | model - transistors |
|---|---|---|---|---|
| one tone, -8 dBm | Pout (dBm) | 3.96 | 3.75 | +0.22 |
|  | gain (dB) | 11.96 | 11.75 | +0.22 |
|  | AM-PM (deg) | 3.0 | 1.7 | +1.3 |
| one tone, 2 dBm | Pout (dBm) | 12.17 | 12.42 | -0.25 |
|  | gain (dB) | 10.17 | 10.42 | -0.25 |
|  | AM-PM (deg) | 4.3 | 4.9 | -0.6 |
| one tone, 7 dBm | Pout (dBm) | 14.20 | 14.10 | +0.10 |
|  | gain (dB) | 7.20 | 7.10 | +0.10 |
|  | AM-PM (deg) | 4.4 | 3.3 | +1.1 |
| two tones, -20 dBm a tone | weaker tone out (dBm) | -7.91 | -7.62 | -0.28 |
|  | stronger IM3 out (dBm) | -50.3 | -52.8 | +2.4 |
| two tones, -12 dBm a tone | weaker tone out (dBm) | -0.07 | -0.33 | +0.26 |
|  | stronger IM3 out (dBm) | -38.1 | -29.6 | -8.5 |
| two tones, -4 dBm a tone | weaker tone out (dBm) | 6.67 | 6.68 | -0.02 |
|  | stronger IM3 out (dBm) | -17.9 | -22.4 | +4.5 |
| OP1dB | output (dBm) | 10.28 | 5.26 | |
| OIP3 | output (dBm) | 10.70 | 14.96 | |

## Figures

The lines are the model in Icarus, the open circles the transistors' stepped run that the model is fitted to, and the filled markers the check points. Every transistor point is from the extracted core with schematic networks.

![Output power and gain](sweeps_power.png)

![AM-PM](sweeps_ampm.png)

![Two tones](sweeps_twotone.png)

## What agrees

- With one tone the model's Pout and gain lie within 0.25 dB of the transistors' at all 9 check points (largest at ff_cold, 2 dBm), inside the 0.5 dB that the model_pout row allows at 2 dBm.
- The check run at 2 dBm repeats the model bench's rated run (the same deck and drive) and reads its Pout to within 0.001 dB at every corner.
- At tt the model's AM-PM is off by up to 1.0 degrees (at -8 dBm), where the transistors' AM-PM reaches 8.7 degrees.
- At ss_hot the model's AM-PM is off by up to 0.6 degrees (at -8 dBm), where the transistors' AM-PM reaches 10.7 degrees.
- The transistors' lower and upper IM3 products differ by 0.24 dB at most, so the memory in the amplifier that the model leaves out makes little asymmetry at 10 MHz spacing.

## What does not

- At ff_cold the model's AM-PM is off by up to 1.3 degrees (at -8 dBm), where the transistors' AM-PM reaches 4.9 degrees.
- At ff_cold the transistors' AM-PM in the fitted stepped run peaks at 6.9 degrees at -1 dBm and falls to 1.5 degrees at 10 dBm. The model's AM-PM can only rise towards PHI_SAT, so the fit passes between the two.
- At -20 dBm a tone the model's tones come out 0.28 to 0.43 dB under the transistors'. The transistors' gain falls slowly from small signal and then holds before it compresses, which a Rapp curve cannot follow, so the fit sets GAIN under the small-signal gain.
- The model's OP1dB (tt 10.3, ss_hot 9.6, ff_cold 10.3 dBm) is not the transistors'. In the fitted stepped run the gain is 1 dB under its value at -20 dBm already at tt 4.8, ss_hot 3.5, ff_cold 5.3 dBm out. The model counts its compression from its own GAIN, which lies under the transistors' small-signal gain, so the op1db row read from the model overstates the amplifier's compression point.
- The model's IM3 differs from the transistors' by -8.5 to +4.5 dB over the two-tone check points (worst at ff_cold, -12 dBm a tone).
- The transistors' IM3 rises 2.74 then 0.92 dB/dB at tt, 2.65 then 1.05 dB/dB at ss_hot, 2.90 then 0.90 dB/dB at ff_cold, from -20 to -12 and from -12 to -4 dBm a tone. It nearly stops rising in the upper step, over the drive where the transistors' gain holds flat before it compresses, and the model has no such turn.
- At -20 dBm a tone the model's IM3 comes from its AM-PM term. Its equations give tt -57.2, ss_hot -61.1, ff_cold -50.4 dBm of IM3 with AM-PM alone and tt -80.2, ss_hot -91.7, ff_cold -69.2 dBm with the Rapp curve alone. The Rapp curve's lowest distortion is of order 2P + 1 (3.5 to 4.3 here), not 3, so the model's OIP3 is the intercept of its AM-PM term alone.
- The model's OIP3 against the transistors' at -20 dBm a tone is tt 13.9 against 13.4 dBm, ss_hot 12.9 against 11.4 dBm, ff_cold 10.7 against 15.0 dBm. The model's figure is read where its IM3 rises 3 dB/dB (tt -40 to -20, ss_hot -40 to -18, ff_cold -40 to -28 dBm a tone). The transistors' figure is read at -20 dBm a tone alone, where their IM3 rises 2.65 to 2.90 dB/dB to the next level, so it is an estimate. Both miss the 17 dBm of the oip3 row.

## Numeric floor

A run with the lower tone alone at -20 dBm (tt) reads at most -115.9 dBm in the bins of the upper tone and of both IM3 products, 60 dB under the least IM3 of the check points (-55.9 dBm). The same bins read on the source EMF, which is exact at every time stamp, hold only the error of integrating on the uneven grid. Referred to the tones, that error lies at least 65 dB under the output's IM3 in every two-tone run.

The two-tone run at -20 dBm a tone (tt) was repeated with half the step. The tones moved by 0.011 dB and the IM3 products by 0.52 dB, so we read the transistors' IM3 to about 0.5 dB.

## Failed runs

None. All 20 transistor runs finished and were measured, and the model run gave parameters and sweeps at tt, ss_hot, ff_cold.
