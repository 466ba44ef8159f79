# Bias loop stability

The bias block holds three loops that can ring: the beta-helper mirror, whose dominant pole is Cc
on nr; the PTAT core, a positive-feedback loop through the HV-PMOS mirror (pg) and the 1:8 pair
(nb); and the vcas node, whose resistor-diode-resistor string and 70 fF decoupling feed the
common-base bases. We judge each one by a small current step in the `loops` bench, enabled without
drive and at 2 dBm available (28 GHz, 50 ohm source and load), because ngspice has no small-signal
analysis about a driven periodic state.

| loop | step | read at | window |
|---|---|---|---|
| vcas | 10 uA drawn from vcas, 50 uA under drive | vcas | 3 ns |
| mirror | 5 uA into nr | vb | 5 ns |
| ptat | 1 uA into nb | pg | 10 ns |

Each response is taken as a one-period moving average, so the carrier drops out. The figure is the
overshoot beyond the mean of the window's last nanosecond, in percent of the step. We hold 23 %,
which a two-pole loop shows at 45 degrees of phase margin; the design aims at 60 degrees (9.5 %).
The driven run settles for 20 ns first.

## Results

Overshoot in percent on the extracted core of the second cut (capacitance only) with the other
blocks from their schematics, from `signoff run signoff/pa.toml`. The bench took 70 to 90 s a
corner on the shared machine.

| corner | mirror rest | mirror driven | ptat rest | ptat driven | vcas rest | vcas driven |
|---|---|---|---|---|---|---|
| tt | 5.1 | 4.0 | 1.3 | 1.3 | 0.2 | 0.2 |
| ss_cold | 4.7 | 3.9 | 1.4 | 1.4 | 0.5 | 0.3 |
| ss_hot | 4.1 | 3.4 | 1.5 | 1.5 | 0.6 | 0.5 |
| ff_cold | 5.9 | 6.1 | 1.1 | 1.1 | 0.1 | 0.1 |
| ff_hot | 5.6 | 4.2 | 1.1 | 1.1 | 0.1 | 0.1 |

On the first cut the extracted core gave 1.4 to 4.7 % for the mirror and at most 1.2 % for the
other loops; its schematic, with estimated wire loads, was within 1.5 points of that. Every loop is
well damped at every corner, with or without drive, and no compensation capacitor was changed.

- The mirror's overshoot is not ringing. vb peaks about 0.6 ns after the step and then falls
  without undershoot over 1.5 to 10 ns, as Qr heats and the base feed's RC (now 350 ohm into the input
  match) charges. On the second cut it reads 3.4 to 6.1 % under drive.
- The ptat figure is the residue of a response still settling at the window's end. On the
  schematic the PTAT core's closed-loop time constant is 2.5 ns (ff_cold) to 3.1 ns (ss_hot) at
  rest, under the 5 ns budget, and about 2.9 ns at ff_cold on the extracted core. The open loop's
  first pole is near 65 MHz (2.5 ns), not the 1 ns estimated for pg in pa_bias, and the positive
  loop gain of 0.34 then slows the closed loop.
- vcas at rest is a plain RC node. Under drive its average wanders by up to 0.6 mV within a run,
  and its level before the step moved by 9 mV between a hundredth and a two-hundredth of a period
  (schematic, ff_cold). The wander sets the scatter of its figure.
- On the extracted core the average of pg rises by 47 mV under drive at ff_cold (1.420 V at rest,
  1.468 V after 12 ns of drive, still creeping 0.13 mV/ns), against 1.6 mV on the schematic. The
  vcas track, which carries about half the collector swing, lies beside the nb track (6.5 fF) and
  the nr track (3.0 fF). vb moves as on the schematic (902.5 against 901.8 mV under drive), so the
  array's bias is not yet disturbed, but nb should not run beside vcas. The layout now keeps nb
  and nr away from vcas (0.07 and 0.29 fF; Layout notes: pa_core, Results), and with the current sizes pg's
  average moves by 0.8 mV under drive at ff_cold on the extracted core.

## Checks of the method

- An AC loop-gain run at rest (ngspice, schematic, all five corners), with the mirror broken at
  Qh's base by a series source in a copy of pa_bias, gave 86.2 to 87.0 degrees of phase margin at
  1.3 to 2.0 GHz. The PTAT loop's gain is 0.34 (-9.4 dB) at DC and only falls from there, so it never
  reaches 1.
- With a capacitor added on vb at tt, the AC phase margin and the step's overshoot at rest kept to
  the two-pole relation within 3 points: 0.2 pF gave 58 degrees and 13.5 %, 0.4 pF 45 degrees and
  26 %, 0.7 pF 36 degrees and 37 %, 1.2 pF 29 degrees and 46 %. The mirror itself is nearly
  insensitive to Cc (84 degrees with 6 fF at tt), but vb is not: its route must stay well under 0.2 pF (10 fF
  extracted).
- Halving and quartering the step under drive at ff_cold moved the driven figures by less than
  2 points (mirror 5.9, 6.4 and 5.7 %, vcas 1.6, 0.0 and 1.4 %).

## Failures met

- A one-period average built from an ideal delay line and an integrator in the netlist stopped the
  driven transient with "timestep too small" in the CTAT branch's Qb at 2.9 ns. Cause: five delay
  lines multiplied the breakpoints, nearly five times the points a nanosecond of the plain run. Fix: the
  average is taken after the run, over 50 samples of the linearised record.
- With 5 and 6 ns windows, vcas under drive read 3.7 % at ff_cold. Cause: the window's last
  nanosecond fell on a 0.6 mV wander of the average, a residue of the 0.5 V carrier on vcas and not
  a loop mode (at a hundredth of a period the same case read 0.0 %). Kept as scatter: it stays
  under 2 points with the present windows, against a bar of 23 %.
- After the second cut, the driven vcas figure read 1147 % at ff_cold (extracted core). Cause: the
  step came at 12 ns, while vcas was still creeping by about 3 mV towards its driven level, and
  the 10 uA step moved it by only 0.3 mV in that window. Fix: the driven steps wait 20 ns, the
  driven vcas step is 50 uA, and the bench runs at the power bench's tolerances (reltol 1e-4,
  trtol 1). At ff_cold it then read 0.07 % for a 36 mV step.
- The driven steps at ff_hot are not converged in the bench's step. With the step limit at 0.98 of
  a fiftieth of a period the driven vcas step read 10.3 % against 21.3 %, and the driven mirror
  step 14.8 % against 8.2 % (f9850ea, extracted; 10.6 and 14.9 % against 20.2 and 8.2 % on
  7d14792). Removing two 0 V sources from pa28, an exact short, moved the vcas figure from 20.2 to
  21.3 %. Cause: not traced; halving and quartering the step at ff_cold had moved the driven
  figures by under 2 points. Not mended: every reading stays under the 23 % rows, and the rows'
  figures stand as undecided in signoff/pending (`loops_drive_step`).
