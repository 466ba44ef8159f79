# Model sweeps against the transistors

The model bench fits the AM-AM/AM-PM model at each corner to a stepped-drive run of the whole
amplifier (doc/model.md). `make sweeps` sets the fitted model against transistor runs at levels
that the fit does not use, at tt, ss_hot (least output) and ff_cold (most gain). The transistor
runs use each corner's models, the extracted core (capacitance only) and the schematics of the
matching networks, coils and detector, as the model bench does.

`make sweeps` runs the model bench at the three corners, then `model/sweeps.py`, which runs the
check points and writes the tables to doc/sweeps_tables.md and the plots to doc/sweeps_*.png. The
findings below are written by hand from those tables.

## Check points

- One tone at -8, 2 and 7 dBm available, a run each, held 15 ns and then measured over 20
  periods as the model bench's rated run is (`meas.steps`).
- Two tones at 28.000 and 28.010 GHz with equal available power from 50 ohm, at -20, -12 and
  -4 dBm a tone (`benches/model_twotone.sp`). After 15 ns the tones and the IM3 products at
  27.990 and 28.020 GHz are read as phasors over one 100 ns window, which holds whole cycles of
  all four, by the trapezoid rule on ngspice's time stamps.
- A run with the lower tone alone and a run with half the time step, both at -20 dBm a tone at
  tt, for the numeric floor.
- Every run uses reltol=1e-4 and trtol=1 with a step of at most a hundredth of a period, as the
  power bench does.
- AM-PM is the output phase against the phase at the fit's lowest level (-20 dBm), for the
  transistors and the model alike, because the fit refers it there.

## Check points of the present model

The check points were started for the present model on commit 01e9e35 (fourth cut), from the
model bench runs of doc/model.md at tt, ss_hot and ff_cold, with 3 runs at once on a shared
machine. The run was stopped after 44 minutes, before its tables were written, so only the
two-tone runs that had finished were read, by hand with the script's own measurement. A two-tone
run took 11 minutes at tt and 22 at ss_hot.

| corner | a tone (dBm) | weaker tone, model (dBm) | transistors (dBm) | stronger IM3, model (dBm) | transistors (dBm) |
|---|---|---|---|---|---|
| tt | -20 | -9.61 | -9.61 | -54.2 | -58.5 |
| tt | -12 | -2.03 | -2.02 | -36.8 | -36.3 |
| tt | -4 | 5.31 | 5.26 | -26.7 | -25.0 |
| ss_hot | -20 | -11.55 | -11.55 | -57.8 | -60.5 |
| ss_hot | -12 | -3.95 | -3.96 | -38.5 | -38.4 |

- The tones agree within 0.05 dB at every level.
- The model's IM3 lies 4.3 dB (tt) and 2.7 dB (ss_hot) above the transistors' at -20 dBm a tone,
  and within 0.5 dB at -12 dBm a tone. The transistors' IM3 rises 2.8 dB/dB from -20 to -12 dBm a
  tone at tt and the model's 2.2 dB/dB, so the droop's A^2 onset is too soft at small signal.
- The transistors' lower and upper IM3 products differ by 0.04 dB at most up to -12 dBm a tone
  and by 0.81 dB at -4 dBm a tone (tt).
- The tt run at -20 dBm a tone repeated with half the step moved the tones by 0.006 dB and the
  IM3 by 0.21 dB.
- The one-tone check points, the ff_cold and ss_hot -4 dBm two-tone runs and the one-tone floor
  run were not made.

## Findings

The last `make sweeps` ran on commit 7c130c3 (second cut), with the previous model: a single Rapp
curve and a saturating AM-PM fitted up to the level where the phase turns back. Its tables were
part of this file then and are in its history, and the plots doc/sweeps_*.png are still
that run's, with the previous model. The findings that describe the transistors or the
bench still hold for that cut. Those that describe the model are marked with what the present
model changes. The present model's errors at the fitted levels are in doc/model.md.

What still holds (second cut, 7c130c3):

- The check run at 2 dBm repeats the model bench's rated run (the same deck and drive) and read
  its Pout to within 0.001 dB at every corner.
- The transistors' lower and upper IM3 products differ by 0.24 dB at most, so the memory that the
  model leaves out makes little asymmetry at 10 MHz spacing.
- The transistors' IM3 rises 2.74 then 0.92 dB/dB at tt, 2.65 then 1.05 dB/dB at ss_hot and 2.90
  then 0.90 dB/dB at ff_cold, from -20 to -12 and from -12 to -4 dBm a tone. It nearly stops
  rising in the upper step. Neither model has such a turn.
- A run with the lower tone alone at -20 dBm (tt) read at most -115.9 dBm in the bins of the
  upper tone and of both IM3 products, 60 dB under the least IM3 of the check points. The
  two-tone run at -20 dBm a tone repeated with half the step moved the tones by 0.011 dB and the
  IM3 by 0.52 dB, so we read the transistors' IM3 to about 0.5 dB.

What the present model changes:

- With one tone the old model lay within 0.25 dB of the transistors' Pout at all 9 check points,
  and up to 1.3 degrees off in AM-PM, worst at -8 dBm. At the fitted levels of the fourth cut the
  present model lies within 0.08 dB and 1.6 degrees (doc/model.md). Its one-tone check points
  have not been run.
- At -20 dBm a tone the old model's tones came out 0.28 to 0.43 dB under the transistors', because
  one Rapp curve set GAIN under the small-signal gain. The present model's DROOP term holds the
  small-signal gain, and at -20 dBm its Pout lies within 0.03 dB of the transistors'.
- The old model's AM-PM could only rise towards its saturation value, so at ff_cold it passed
  between the transistors' peak (6.9 degrees at -1 dBm) and their fall (1.5 degrees at 10 dBm).
  The present model's PHI_SAT term follows the fall at every stepped level.
- The old model's IM3 at -20 dBm a tone came from its AM-PM term alone, because the Rapp curve's
  lowest distortion is of order 2P + 1. In the present model the droop sets most of the
  small-signal IM3, and its OIP3 lies 2.5 to 4.3 dB under the transistors' two-tone figure at
  100 MHz spacing on the fourth cut (doc/model.md), where the old model's lay 1.1 to 3.7 dB above.
- The old model's OP1dB was the Rapp curve's, 5.0 to 6.1 dB above the transistors' on the second cut.
  The present model's OP1dB read at the stepped levels lies within 0.25 dB of the transistors'.
