# The AM-AM/AM-PM model

The model (`model/pa_model.sv`) is a memoryless complex-envelope model of pa28 at 28 GHz. Its
input is the incident wave on 50 ohm, half the source EMF, so the available input power is
|x|^2 / (2 * 50 ohm). Its output is the load voltage on 50 ohm, so Pout = |y|^2 / (2 * 50 ohm).
With A = |x|:

    u      = A (1 - DROOP A^2 / (A^2 + A_DROOP^2))                  drive after the droop
    c      = 1 - (1 + (GAIN u / VSAT)^(2 P))^(-1 / (2 P))            compression of the Rapp curve
    |y|    = GAIN u (1 - c)                                          AM-AM
    phi(A) = PHI_SOFT A^2 / (A^2 + A_SOFT^2) + PHI_SAT c             AM-PM
    y      = (x / A) |y| exp(j phi(A)),  and y = 0 for A = 0

The AM-AM is Rapp's solid-state amplifier curve, GAIN u / (1 + (GAIN u / VSAT)^(2P))^(1/(2P)),
from C. Rapp, "Effects of HPA-nonlinearity on 4-DPSK/OFDM-signal for a digital sound
broadcasting system", Proceedings of the Second European Conference on Satellite Communications
(1991), in its model of the solid-state amplifier. The droop and the first AM-PM term both use the
rational shape in A^2 of Saleh's AM/PM law, alpha r^2 / (1 + beta r^2), from A. A. M. Saleh,
"Frequency-independent and frequency-dependent nonlinear models of TWT amplifiers", IEEE
Transactions on Communications (1981), in its frequency-independent model. The composition is
ours. The drive passes through a Saleh-shaped droop before the Rapp curve, and a second phase
term follows the Rapp curve's own compression c.

We chose it because the transistors compress in two steps that one Rapp curve cannot hold. The
gain falls about 1 dB from -20 to 0 dBm available and then holds (the class-AB self-bias), and the
common-base HBT saturates hard above about 4 dBm. DROOP and A_DROOP take the first step, and P and
VSAT the second. The phase also moves in two steps. It rises by 5 to 7 degrees up to about 0 dBm
and then turns back as the common-base HBT saturates, by 37 degrees at ff_cold. A phase term tied
to c turns back exactly where the Rapp curve compresses, so one more parameter (PHI_SAT) follows
the turn at every corner. Two free Saleh terms fitted the phase no better and ran to two knees of
equal size with opposite phases, which the fit refuses. The model keeps |y| under VSAT, is zero
at zero input, and its small-signal distortion is of third order (the droop and PHI_SOFT). The
Rapp curve and the term in c add nothing below order 2P + 1.

The small-signal phase is taken as zero, so the AM-PM is the phase change from small signal. The
parameters come from `pa_model_params.svh`, which `model/fit.py` writes. The committed copy in
model/ holds the tt fit of the model bench run below, so that `make model` runs the model on its
own.

| parameter | meaning | unit |
|---|---|---|
| GAIN | small-signal voltage gain, \|y\| / \|x\| | |
| VSAT | saturated output amplitude; Psat = VSAT^2 / (2 * 50 ohm) | V peak |
| P | Rapp smoothness | |
| DROOP | fraction by which the drive droops at large A | |
| A_DROOP | input amplitude at half of DROOP | V peak |
| PHI_SOFT | AM-PM of the Saleh term | rad |
| A_SOFT | input amplitude at half of PHI_SOFT | V peak |
| PHI_SAT | AM-PM added when the Rapp curve is fully compressed (c = 1) | rad |

## Where the parameters come from

The `model` bench (`benches/model.py`, a command bench of `signoff/pa.toml`) runs at every
corner on the same netlists as the other benches: the drawn core extracted, the networks as
schematics, 50 ohm source and load, pd driven low through 1 kohm. It runs four ngspice jobs, at
most `PA28_MODEL_JOBS` at once (4 by default).

- A stepped-drive run of 14 levels from -20 to +10 dBm available, never at the rated 2 dBm
  (the nearest are 1 and 3 dBm). The first level settles for 10 ns and each later one for 2 ns
  after a 0.2 ns ramp, then 10 periods are measured. At tt, separate runs held 15 ns at -20, 0,
  3, 6 and 10 dBm gave the same Pout within 0.006 dB and the same phase within 0.04 degrees.
- A run held at 2 dBm for 15 ns and measured over 20 periods, as the power bench is. This is the
  transistors' own figure at the rated drive.
- Two two-tone runs, tones 100 MHz apart at -25 and -20 dBm a tone, read from 5 ns after the ramp.

`model/fit.py` fits the AM-AM parameters to the output power in dB at all 14 levels, then the
three AM-PM parameters to the phase at all 14 levels, both referred to the lowest level's, with
c taken from the AM-AM fit. Each fit starts from the best knee on a grid and is refused if it
ends on a bound, does not converge or leaves a parameter undetermined. A design whose gain does
not droop is therefore refused (DROOP on its lower bound). A stepped run that the trapezoidal
rule stops with 'timestep too small' is run again with gear integration, and the bench says so.

The model and its testbench then run in Icarus: a power sweep from -30 to +15 dBm with 2 dBm as
one of its points, a two-tone sweep with tones 10 MHz apart, and the model at the stepped run's
own measured levels. The testbench stops with an error on a non-finite output, an output above
VSAT or a small-signal gain off GAIN. The bench then prints, at each level, the model's Pout
against the transistors' and the model's AM-PM against theirs. The largest differences are the
figures `am_am_err_db` and `am_pm_err_deg` of the rows `model_am_am` (0.3 dB) and `model_am_pm`
(2 degrees). `meas.linearity` reads the model's OP1dB (referred to its gain at -30 dBm), OIP3 and
Pout at 2 dBm. The bench also reads the model's OP1dB at the stepped levels by the same rule as
the transistors' (`op1db_steps_dbm`, referred to -20 dBm). The new figures come from the runs
the bench already made, and the Icarus steps take about a second. With three ngspice jobs at
once on a shared machine the bench took 6.1 minutes at tt, 7.5 at ff_cold and 17 at ss_hot,
where the load stood at 11 to 12 on 8 cores.

## Results

Parameters and errors from the model bench in the sign-off run of bfd09b8 (`signoff run
signoff/pa.toml`, both drawn blocks extracted). The fit is `model/fit.py`'s, and the model's
figures are from the model in Icarus. The model's first figures, from the offline fit of the stepped
records of 696f31a and the model bench on 42b2df3 (tt, ss_hot, ff_cold), were taken before the
detector was drawn. They differ from the sign-off run of b34cf4e by up to 0.5 dB in OIP3 and
0.12 dB in OP1dB, the transistors' own included, because the drawn detector and its larger tap
load the output otherwise. The present core's half cells sit on 38 ohm of ballast (21.5 ohm in
that run), whose DC drop pulls the array towards class B as the drive grows, behind a 350 ohm
feed and a 26 pH coil: the transistors' OP1dB fell 1.4 to 3.9 dB and their OIP3 0.4 to 1.3 dB
against the sign-off run of f9850ea, while the model's errors stayed within the same bounds.

| corner | GAIN | VSAT (Psat) | P | DROOP | A_DROOP (V) | PHI_SOFT (deg) | A_SOFT (V) | PHI_SAT (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.479 (10.83 dB) | 1.642 V (14.31 dBm) | 2.34 | 0.200 | 0.164 | 8.1 | 0.222 | -15.5 |
| ss_cold | 3.124 (9.89 dB) | 1.469 V (13.34 dBm) | 2.73 | 0.203 | 0.131 | 10.5 | 0.226 | -17.2 |
| ss_hot | 2.794 (8.92 dB) | 1.386 V (12.83 dBm) | 3.15 | 0.226 | 0.203 | 8.7 | 0.276 | -3.2 |
| ff_cold | 4.168 (12.40 dB) | 1.918 V (15.66 dBm) | 1.74 | 0.178 | 0.131 | 10.5 | 0.218 | -37.3 |
| ff_hot | 3.893 (11.81 dB) | 1.814 V (15.17 dBm) | 2.71 | 0.318 | 0.293 | 2.8 | 0.166 | -12.4 |

The model against the transistors at the 14 stepped levels, rms / largest, and at the rated drive:

| corner | AM-AM (dB, row 0.3) | AM-PM (deg, row 2) | Pout at 2 dBm, transistors (dBm) | model (dBm) | model_pout (dB) |
|---|---|---|---|---|---|
| tt | 0.029 / 0.055 | 0.57 / 0.86 | 10.79 | 10.88 | 0.09 |
| ss_cold | 0.042 / 0.071 | 0.50 / 0.91 | 9.96 | 9.94 | 0.02 |
| ss_hot | 0.023 / 0.057 | 0.37 / 0.66 | 9.05 | 9.11 | 0.06 |
| ff_cold | 0.041 / 0.068 | 0.64 / 1.09 | 12.11 | 12.17 | 0.06 |
| ff_hot | 0.019 / 0.046 | 0.51 / 0.80 | 11.48 | 11.61 | 0.13 |

The previous Rapp model left 0.23 to 0.45 dB of AM-AM at worst and followed the phase only up
to its turn. The AM-AM error now stays under 0.08 dB and the AM-PM error under 1.1 degrees at
every level and corner.

| corner | OP1dB, model (dBm) | model at the stepped levels (dBm) | transistors (dBm) | OIP3, model (dBm) | transistors (dBm) |
|---|---|---|---|---|---|
| tt | 4.84 | 5.25 | 5.23 | 11.8 | 14.5 |
| ss_cold | 1.98 | 2.65 | 2.74 | 9.0 | 12.1 |
| ss_hot | 3.76 | 4.02 | 4.01 | 11.3 | 13.2 |
| ff_cold | 5.42 | 5.99 | 5.82 | 12.0 | 15.5 |
| ff_hot | 7.25 | 7.33 | 7.42 | 15.7 | 17.4 |

The model's OP1dB read at the stepped levels lies within 0.2 dB of the transistors'. Read from
its own sweep, it lies 0.2 to 0.8 dB lower, because the droop has already taken part of the gain
at -20 dBm and the gain falls slowly around the 1 dB point. From -6 to -3 dBm at tt the
transistors' gain falls 0.38 dB, so a 0.05 dB shift of the reference moves the crossing by about
0.4 dB of drive. The
old model's OP1dB lay 1.5 to 4.6 dB above the transistors', because its GAIN lay under their
small-signal gain.

## What the model does not follow

- **OIP3.** The model's OIP3 lies 1.7 to 3.5 dB under the transistors'. Its small-signal IM3
  comes from the droop and PHI_SOFT, whose A^2 shape sets a third-order term from the stepped
  levels, the lowest of which is -20 dBm. The transistors make less IM3 at small signal than that
  term. In two-tone check runs with tones 10 MHz apart (doc/sweeps.md) the model's IM3 lies
  4.3 dB above the transistors' at -20 dBm a tone and within 0.5 dB at -12 dBm a tone at tt. The
  transistors' IM3 at 10 and at 100 MHz spacing differs by 0.4 dB (tt) and 0.5 dB (ss_hot) at
  -20 dBm a tone, so we take the gap for the droop's onset, which rises faster than A^2, rather
  than for memory. The old model's OIP3 lay 1.1 to 3.7 dB above the transistors', set by a phase
  curve fitted only up to its turn.
- **Memory.** The model has none. The bias loops settle in nanoseconds, so two tones 10 MHz
  apart see a bias that follows the envelope, which the model does not hold.
- **Above 10 dBm.** The fit ends at the highest stepped level. Beyond it |y| tends to VSAT and the
  phase to PHI_SOFT + PHI_SAT, which no transistor run has checked.

## Planted fault

The fault `tests/faults/outmatch_c2_tenth.patch` draws the T-match's series capacitor a tenth
of its size. Run as `signoff sim signoff/pa.toml model power --corner tt` on a patched copy of
commit 8e6c59e (second cut, the previous Rapp model), it gave:

| figure | design | with the fault |
|---|---|---|
| Pout at 2 dBm, transistors (power bench) | 11.28 dBm | -3.81 dBm |
| VSAT (Psat), model | 1.595 V (14.06 dBm) | 0.242 V (-2.3 dBm) |
| OP1dB, model | 10.29 dBm | -7.49 dBm |
| model_pout | 0.13 dB | 0.78 dB |

In the sign-off run the fault is caught by `pout_tt`, and its effect reaches every figure of
the model. It was not run again with the present model.
