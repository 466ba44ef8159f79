# The AM-AM/AM-PM model

The model (`model/pa_model.sv`) is a memoryless complex-envelope model of pa28 at 28 GHz. Its
input is the incident wave on 50 ohm, half the source EMF, so the available input power is
|x|^2 / (2 * 50 ohm). Its output is the load voltage on 50 ohm, so Pout = |y|^2 / (2 * 50 ohm).
With A = |x|:

    |y|    = GAIN A / (1 + (GAIN A / VSAT)^(2 P))^(1 / (2 P))       AM-AM, Rapp
    phi(A) = PHI_SAT A^2 / (A^2 + A_PHI^2)                          AM-PM, saturating in power
    y      = (x / A) |y| exp(j phi(A)),  and y = 0 for A = 0

The small-signal phase is taken as zero, so the AM-PM is the phase change from small signal.
The real-number arithmetic is all in the one module `pa_model`, written as continuous
assignments. The parameters come from `pa_model_params.svh`, which `model/fit.py` writes; the
committed copy in model/ holds the typical corner's fit, so that `make model` runs the model on
its own.

| parameter | meaning | unit |
|---|---|---|
| GAIN | small-signal voltage gain, \|y\| / \|x\| | |
| VSAT | saturated output amplitude; Psat = VSAT^2 / (2 * 50 ohm) | V peak |
| P | Rapp smoothness | |
| PHI_SAT | AM-PM at saturation | rad |
| A_PHI | input amplitude at half of PHI_SAT | V peak |

## Where the parameters come from

The `model` bench (`benches/model.py`, a command bench of `signoff/pa.toml`) runs at every
corner on the same netlists as the other benches: the drawn core extracted, the networks as
schematics, 50 ohm source and load, pd driven low through 1 kohm. It makes four ngspice runs at
once: the two below and the two two-tone runs of the transistors (tones 100 MHz apart at -25 and
-20 dBm a tone, their window from 5 ns after the ramp).

- A stepped-drive run of 14 levels from -20 to +10 dBm available, never at the rated 2 dBm
  (the nearest are 1 and 3 dBm). The first level settles for 10 ns and each later one for 2 ns
  after a 0.2 ns ramp, then 10 periods are measured. At tt, separate runs held 15 ns at -20, 0,
  3, 6 and 10 dBm gave the same Pout within 0.006 dB and the same phase within 0.04 degrees.
- A run held at 2 dBm for 15 ns and measured over 20 periods, as the power bench is. This is the
  transistors' own figure at the rated drive.

`model/fit.py` fits the parameters to the stepped run (doc/measurements.md). On the stacked
cascode the transistors' phase rises by a few degrees and then turns back once the common-base
HBTs saturate (on the third cut, at tt +5.2 degrees at 1 dBm, then +1.7 degrees at 10 dBm; at
ff_cold +4.4 and then -10.1 degrees). The saturating AM-PM cannot follow that, so its fit takes the levels up to
the one where the phase has moved back by more than 0.5 degree, and the bench prints how many
(`am_pm_levels`). A stepped run that the trapezoidal rule stops with 'timestep too small' is run
again with gear integration, and the bench says so. Above that level the model's phase keeps rising while the transistors' falls.
With every level the fit at ff_cold ended with PHI_SAT on its bound and was refused. The model
and its
testbench then run in Icarus: a power sweep from -30 to +15 dBm, with 2 dBm as one of its
points, and a two-tone sweep with tones 10 MHz apart. The testbench stops with an error on a
non-finite output, an output above VSAT or a small-signal gain off GAIN. `meas.linearity` reads
the model's output P1dB, its OIP3 and its Pout at 2 dBm. The bench takes about 3 minutes a
corner on an idle machine, most of it the stepped run.

## Results

From `signoff run signoff/pa.toml` on commit db403f4 (extracted core, fourth cut; README). Psat
is the model's VSAT as power. The AM-AM residuals are rms / largest over
the 14 levels, the AM-PM ones over the levels up to the phase's turn.

| corner | GAIN | VSAT (Psat) | P | PHI_SAT (deg) | A_PHI (V) | AM-AM fit (dB) | AM-PM fit (deg) |
|---|---|---|---|---|---|---|---|
| tt | 3.215 (10.14 dB) | 1.819 V (15.20 dBm) | 1.38 | 14.8 | 0.430 | 0.21 / 0.33 | 0.21 / 0.34 (7 levels) |
| ss_cold | 2.842 (9.07 dB) | 1.620 V (14.19 dBm) | 1.57 | 12.9 | 0.300 | 0.25 / 0.45 | 0.26 / 0.49 (8 levels) |
| ss_hot | 2.556 (8.15 dB) | 1.569 V (13.91 dBm) | 1.38 | 8.5 | 0.258 | 0.25 / 0.36 | 0.47 / 0.99 (14 levels) |
| ff_cold | 3.852 (11.71 dB) | 2.191 V (16.81 dBm) | 1.17 | 23.4 | 0.554 | 0.16 / 0.29 | 0.21 / 0.35 (6 levels) |
| ff_hot | 3.695 (11.35 dB) | 2.136 V (16.59 dBm) | 1.06 | 74.1 | 1.976 | 0.15 / 0.23 | 0.09 / 0.15 (6 levels) |

| corner | Pout at 2 dBm, transistors (dBm) | model (dBm) | model_pout (dB, limit 0.5) | OP1dB, model (dBm) | OP1dB, transistors (dBm) | OIP3, model (dBm) | OIP3, transistors (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 11.02 | 11.13 | 0.11 | 11.09 | 8.52 | 18.7 | 15.2 |
| ss_cold | 10.26 | 10.30 | 0.04 | 10.90 | 6.33 | 15.1 | 13.2 |
| ss_hot | 9.16 | 9.32 | 0.16 | 9.81 | 6.19 | 14.7 | 13.7 |
| ff_cold | 12.35 | 12.37 | 0.02 | 11.44 | 9.42 | 20.4 | 16.6 |
| ff_hot | 11.65 | 11.82 | 0.17 | 10.34 | 8.86 | 21.8 | 18.1 |

The locked row `model_pout` is met at every corner, with 0.17 dB the largest error. The model's
OP1dB lies 1.5 to 4.6 dB above the transistors', because the Rapp curve saturates harder than the
stack compresses; the gap is largest at the slow corners, where the 32 pH emitter coil left the
transistors' gain falling early. The transistors' OIP3 is read from tones 100 MHz apart at -25 dBm a tone.
Earlier cuts' tables are in the history of this file.

## What the model does not follow

- **Soft compression (second cut).** The third cut removed most of it (the ballast halved and
  the cascode base held): the transistors' 1 dB point rose from 4.8 to 9.4 dBm at tt, and the
  Rapp fit now leaves 0.14 to 0.24 dB rms. On the second cut the transistors' gain fell slowly
  from small signal (0.4 dB by
  -10 dBm in at tt) and then saturates hard above about 4 dBm in. We take the slow part for the
  class-AB self-bias that the first cut measured (DC Vbe 125 mV lower under drive); it was not
  separated by a run on the second cut. In the same stepped runs the gain is 1 dB
  under its -20 dBm value at 4.8 dBm output at tt (2.6 at ss_cold, 3.5 at ss_hot, 5.3 at
  ff_cold, 6.7 at ff_hot). One Rapp curve cannot hold both, so the fit trades the two ends and
  leaves 0.3 dB rms. The model's small-signal gain lies 0.3 to 0.6 dB under the transistors'
  at -20 dBm, and its OP1dB lies 3.6 to 7.2 dB above the transistors' own 1 dB point. The model's
  OP1dB is therefore the Rapp curve's figure and not the amplifier's; the OP1dB stretch row
  would miss by far more on the transistors.
- **OIP3.** With P above 1, the Rapp curve adds no third-order term, so the model's small-signal
  IM3 comes from its AM-PM alone, through PHI_SAT / A_PHI^2. The stepped drive fixes the phase
  curve's size but leaves its knee loosely bound, and the fit stops at the phase's turn (6 to 8
  levels, 14 at ss_hot). The model's OIP3 therefore lies 1.1 to 3.7 dB above the transistors'
  two-tone figure (14.7 against 13.7 dBm at ss_hot, 20.4 against 16.6 dBm at ff_cold). On the
  second cut the same fit ended with A_PHI at 0.08 V at ff_cold and put the model's OIP3 10.7 dBm
  there, under the transistors'; the table above is the present fit. The transistors' IM3
  flattens above -12 dBm a tone, which the model does not (doc/sweeps.md, second cut).
- **Memory.** The model has none. The bias loops settle in nanoseconds, so two tones 10 MHz
  apart see a bias that follows the envelope, which the model does not hold.

## Planted fault

The fault `tests/faults/outmatch_c2_tenth.patch` draws the T-match's series capacitor a tenth
of its size. Run as `signoff sim signoff/pa.toml model power --corner tt` on a patched copy of
commit 8e6c59e (second cut), it gave:

| figure | design | with the fault |
|---|---|---|
| Pout at 2 dBm, transistors (power bench) | 11.28 dBm | -3.81 dBm |
| VSAT (Psat), model | 1.595 V (14.06 dBm) | 0.242 V (-2.3 dBm) |
| OP1dB, model | 10.29 dBm | -7.49 dBm |
| model_pout | 0.13 dB | 0.78 dB |

In the sign-off run the fault is caught by `pout_tt`, and its effect reaches every figure of
the model.
