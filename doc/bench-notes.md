# Bench notes: failures met, with cause and fix

Every figure here is from ngspice through `signoff sim signoff/pa.toml BENCH --corner CORNER`.
Each note says whether the core was the schematic or its extraction (capacitance only); the
blocks around the core are always schematics.

## Probes under pa28

- Every bench but det places pa28 itself (`Xdut rfin rfout vcc 0 pd det det_ref pa28`), so that
  a change to cells/pa28.sp reaches all of them. The probes below pa28 use the extracted core's own net
  names (xdut.xcore.xu1a_eb, xdut.xcore.xbias_vx), because signoff turns xcore.xu1a.eb into
  xcore.xu1a_eb only below an instance of the drawn cell that the deck itself places. The benches
  that probe the core therefore run on the extraction only (not with `--schematic`). Nodes of
  pa28 that are not ports are read through it too (xdut.core_coll, the collector inside the coll
  strap).

## Power-down

- With pd high the whole amplifier drew 26.6 uA at tt (bias bench on pa28, schematic core). The
  bias divider of pa_det hung from vcc with no switch, and the earlier bias bench ran pa_core
  alone with diodes in place of the detector, so it read 0.06 uA. We put an HV PMOS header
  (w/l 4/0.45, gate on pd) at the divider's top and gave pa_det a pd port. The bias bench now
  reads 0.08 uA at tt, ss_cold and ff_hot (extracted core), before enable and after pd rises
  again.

## Bias bench

- The settling figure was judged from 70 to 149 ns against a final value averaged over 145 to
  149 ns, so the two windows overlapped and the judged one began 60 ns after enable. It is now
  judged from exactly 50 ns after the enable edge (60 to 180 ns) against the mean over 180 to
  200 ns, and in the power-on run from 50 ns after vcc reaches its final value (1.05 to 1.3 us)
  against the mean over 1.3 to 1.4 us.
- The collector feed cannot take a 0 V source without changing pa_outmatch, where the choke is.
  The array's current is read as the branch current of the choke's inner inductor, which equals
  the sum of the cells' collector currents to within the common-base devices' base current
  (3.844 mA against 4 x 0.962 mA at tt, schematic core of the first cut).
- The extracted core's HBTs carry numbers rather than names, so each half cell's share is read
  as the drop across its ballast (eb to emit). That reading is blind to the part of a half cell's
  current deviation that its own ballast's mismatch causes: a low ballast passes more current at
  the same drop. On a scratch copy of the extracted core with a 0 V meter in series with each
  ballast (the same devices in the same order, so the same draws), the currents read 12.37 %
  where the drops read 11.80 % at 21.5 ohm, and 9.67 % where the drops read 9.50 % at 38 ohm
  (tt, 30 samples, sample 26 the worst in each).
- The share row first summed the drops of a cell's two halves while each half had a ballast of
  its own, so it judged pairs that shared no node and hid the worst half (11.80 % against 7.16 %
  read as pairs). It now reads each pa_unit instance, a half cell.
- With the real input network on rfb the array reached 90 % of its current about 17 ns after pd
  fell (tt, schematic core of the first cut), against about 10 ns with the 0.3 pF stand-in. The
  base feed (1.04 kohm) now charges the input match's capacitance as well. Settling at 50 ns is
  0.14 % at tt, 0.24 % at ss_cold and 0.03 % at ff_hot on the extracted core.

## Detector bench

- The transfer curve used ideal 50 uA sinks in place of the core's. It now runs the core,
  enabled and idle, so the sinks are the PTAT mirrors in pa_bias.
- pa28 holds no source, so the bench meters the tap and the detector's supply outside it: it
  places the core and the detector with pa28's wires between them (the tap's 1 fF stub and the
  sinks' 3 fF routes), a 0 V source in the tap's lead and one in the detector's supply, and holds
  the core's RF ports at their DC (coll at vcc, emit at gnd). Against the deck that placed pa28
  with the two meters inside it (tt, extracted): idle current 125.93 and 125.92 uA, tap loss
  0.00255 and 0.00252 dB small-signal and 0.00494 and 0.00488 dB at +10 dBm, det readings within
  0.15 %. The cause of the 1 % in the tap's loss was not traced. A change to pa28's wires must be
  made in this deck too.
- Driving rfout from a 50 ohm source into the idle amplifier left the +10 dBm level 0.37 dB
  short (0.958 V peak for 1 V aimed), because the collector clamps under the reverse drive. An
  ideal source at rfout now sets each level exactly, and the tap's loss is taken from the tap's
  own current.
- With 20 ns a level, the mean of det - det_ref over the last 5 ns read about 1.5 % below its
  final value at +10 dBm (the detector's filter settles with a time constant of about 4 ns).
  Each level now lasts 25 ns, and the mean over its last 5 ns lies within 0.3 % of the final
  value.
- In the transient, the tap's real power at -10 dBm (0.1 % of the level's) was smaller than the
  error of integrating its reactive power on the time grid, and it came out negative. The
  small-signal tap loss is now taken from an ac run at 28 GHz; the transient gives it only at
  +10 dBm, where rectification makes it larger.
- The transfer curve's step is set by ngspice's error control rather than by its 3 ps limit. At
  tt a 4.5 ps limit took 44,076 time points against 45,243 and the same 82 s, while det_mv_m5
  moved by 0.85 %, so the limit stays at 3 ps.

## Two tones in the model bench

- With a step of a 100th of a period the transistors' IM3 at -25 dBm a tone was not converged.
  The two-tone run at tt (extracted core, the bench's own run folder copied and run by hand with
  only `drive_steps` changed) read the stronger IM3 product at -69.29 dBm with a 100th, -70.31
  dBm with a 200th and -70.09 dBm with a 400th of a period. The tones moved by under 0.01 dB.
  Halving the step from a 200th moves the IM3 by 0.22 dB (and OIP3 by 0.11 dB), so the bench runs
  at a 200th. The IM3 lies 55 dB under the tones there, which is why it needs a finer step than
  the power bench.
- A window of one beat period (10 ns) holds 279.5 cycles of each tone, so the second harmonics
  and the products near 56 GHz do not fall on whole cycles and leak into the IM3 bins. The window
  is two beat periods (20 ns), where every product of the two tones does.
- At tt the IM3 rose 3.09 dB/dB from -25 to -20 dBm a tone (3.04 at a 100th of a period), inside
  the 2.5 to 3.5 dB/dB that the measurement accepts.
- The two-tone runs settled 15 ns before their window and took most of the bench's time. The
  window now starts 5 ns after the ramp begins. Both settings were run through `signoff sim` on
  the extracted core (the old one as the bench's run of 80bc03b):

  | figure | tt, 15 ns | tt, 5 ns | ss_cold, 15 ns | ss_cold, 5 ns |
  |---|---|---|---|---|
  | oip3_tr_dbm | 15.296 | 15.273 | 13.051 | 13.034 |
  | im3_slope_tr | 3.006 | 2.994 | 3.005 | 2.998 |
  | IM3 at -25 dBm, stronger product (dBm) | -77.679 | -77.632 | -75.315 | -75.281 |
  | lower tone at -25 dBm (dBm) | -15.649 | -15.649 | -16.355 | -16.356 |

  At tt a window from 8 ns (the bench's run folder copied and run by hand) read 15.283 dBm, so
  the reading still creeps up by about 0.01 dB per 3 ns of settling. The residual at 5 ns is a
  fifth of the 0.11 dB that halving the step moves OIP3. The stepped and rated runs are
  unchanged, and so are the model's own figures.
- The stepped run's first level was also tried at 3 ns instead of 10 ns, since its gain at -20 dBm
  lies within 0.001 dB of the 10 ns value from 1 ns on. At ss_cold the trapezoidal run then
  stopped with "timestep too small" at the 10 dBm level (a common-base HBT of xu4a) and fell back
  to gear, which took longer than the time saved, so the first level keeps its 10 ns.

## Loops bench

- A step of a 25th of a period in the driven run, against a 50th, raised the mirror loop's
  overshoot at tt from 10.1 % to 11.2 % and the vcas step from 34.5 to 42.3 mV, so the driven
  run stays at a 50th. Its 20 ns wait and the three windows are kept as they were, because the
  creep at 12 ns (ff_cold) and the PTAT loop's 2.5 to 3.1 ns time constant leave no margin to
  cut. The bench takes about 2 minutes a corner, almost all of it the driven run.

## Half cells and detector under drive

- The power and drive10 benches print each half cell's peak-to-peak Vce over the measured
  periods, common-base (the core's coll port less mid) and common-emitter (mid less eb), and
  vce_ratio, the largest ratio of the two in one half cell. At tt (extracted core) the ratio is
  2.38 at 2 dBm and 2.40 at 10 dBm: the common-base HBT swings 2.13 V and 3.16 V peak to peak
  against 0.91 V and 1.32 V.
- At 10 dBm the cascode bases' DC falls by 273 mV at tt, against 35 mV at vcas, because the
  common-base HBTs' base current flows through each half cell's 2 kohm. drive10 prints it as
  cb_sag_mv beside vcas_sag_mv.
- The detector followers' largest reverse Vbe (det_vbe_rev_v) reads 0.43 V at 2 dBm and 1.28 V
  at 10 dBm at tt, the latter past the 1.0 V BVebo. It is Xqd's, whose base takes the tap's
  swing while its emitter is held by the 100 fF hold capacitor.

## Stress benches

- The units' nets are written in the decks as prefixes of their extracted names
  (`xdut.xcore.xu1a_`), and ngspice joins `$u$mid` into one name. Each deck lists every HBT once
  and derives all its figures from that list.
- A mismatched load with a series capacitor leaves rfout without a DC path, so a 1 Mohm resistor
  holds it at ground. It takes 0.005 % of the power at 150 ohm.
- pd_edge keeps only the nets of the HBT list, because 100 ns of RF with every node kept would
  not fit in memory. Its step is a 25th of a period.

## Failures met on the half cells
- The bias bench read a cell spread of 98 %. Cause: the sum of each cell's two ballast drops
  started from `vector(4)`, which holds 0 to 3 and not zeros. Fix: `vector(4)*0`; 7.3 % at tt.
- The stress benches probed xcore.xbias.m, a node of the old vcas string, and lost every figure.
  Fix: the HBT lists name the vx sinks instead, once in each deck.
- The sign-off run of ae8df85 could not apply the planted Rr fault: the patch had been written
  while Rr was 1.502 um long, before its trim to 1.41 um, and its context no longer matched.
  Fix: the patch written again from the trimmed line (bfd09b8), checked by the bias bench on a
  patched copy (iq 28.5 mA at tt) before the next run.

## Time a corner

Wall time of `signoff sim signoff/pa.toml BENCH --corner CORNER -j 1` on this machine, extracted
core, while other jobs shared its 8 cores, and for the model bench ngspice's own time of each run
(`rusage` in each log). Before is the benches of 80bc03b, after is this cut's; the deck change that
places pa28 moves no time.

| bench | corner | before | after |
|---|---|---|---|
| power | tt | 83 s | 80 s |
| sparam | tt | 3 s | 3 s |
| bias | tt | 6 s a run (31 runs with its mismatch samples) | 6 s a run, 172 s for all 31 one at a time |
| det | tt | 111 s a run (35 runs in a sign-off) | 85 s a run, the same deck (82 s of it the transient) |
| loops | tt, ff_cold | 106 s, 117 s (3 s of it the rest run) | 128 s at tt |
| drive10 | tt | 109 s | 140 s (busier machine, same work) |
| model | tt | 299 s; ngspice 99 s rated, 256 s stepped, 295 s and 288 s two-tone | 237 s; ngspice 89 s, 232 s, 205 s and 197 s |
| model | ss_cold | 307 s; ngspice 108 s, 260 s, 302 s, 283 s | two-tone runs 287 s and 280 s beside other jobs |
| pd_edge | ff_cold | 447 s in `make stress` beside CI | 495 s |
| rugged | ff_cold | 1442 s in `make stress` beside CI | 733 s |

A two-tone run now takes 140,211 time points instead of 196,211, so the model bench's slowest run
is the stepped one (129,572 points). Earlier figures: drive10 76 s and 107 s at tt and ff_cold on
the four-cell core; rugged 9.3 and 9.8 min alone; pd_edge 17.8 and 18.2 min at tt and ff_cold with
400 ns after the edge; the model bench 10.4 min with its runs one after another
(`PA28_MODEL_JOBS=1`).

`signoff run` queues every run of every row and runs as many at once as it has cores (`-j`, all 8
by default), one core each. The model bench counts as one run, but starts four ngspice processes,
so while its five corners run the machine carries up to 23 ngspice processes on 8 cores. The
sign-off's time is therefore set by its total ngspice time over 8 cores rather than by any one
bench. From the times above that total is about 10,500 s before and 9,400 s after: the model
bench 940 s and 720 s a corner, the det bench's 30 mismatch samples about 3,300 s, the other
benches about 440 s a corner. A sign-off that took 1530 s before should take about 1370 s now.
Each det sample runs the whole transfer curve, although its row judges only the idle offset and
the curves serve the datasheet's detector plot. A bench for that row that stops after the idle
offset would save about 3,000 s and bring the sign-off near 16 minutes.

## Detector followers

- With each follower four instances, the det bench summed their currents in a `foreach` over the
  instance names, and ngspice read `$q.qnpn13g2` as one variable name, so every run lost
  det_current and det_tap_loss. Fix: the eight device currents are written out in one `let`.


## Integration runs

- The pd_timing deck read the supply as `let vdd_v = vdd` in its control section, where the
  netlist's parameters are not vectors, so ngspice printed "Error: RHS "vdd" invalid" and the run
  would have been void. Fix: `.csparam vdd_v={vdd}`.
- The harmonics bench first held every level 4 ns. From 2 dBm on, the supply current dips after
  each step and creeps back up for several nanoseconds (tt, extracted core): at 10 dBm it read
  24.00 mA 1.5 ns after the step and 24.81 mA at 4 ns, still rising by 0.38 mA a nanosecond. Fix:
  2 dBm is held 6 ns and 5 and 10 dBm 10 ns, and each level's change over its last nanosecond is
  printed beside its current (icc_drift_ma).
- A DC sweep of pd was not used for its threshold, because a failed operating point turns silently
  into a transient one. The pd_timing bench ramps pd over 5 us each way instead. At tt the two
  ramps cross half the enabled current 28.6 mV apart (0.828 V falling, 0.856 V rising), about
  what a 20 ns lag gives at 0.5 mV/ns, so their mean is taken as the threshold.
- The harmonics bench's step was checked at tt on a copy of its run folder (commit 23bdeab,
  extracted core), run by hand with only -20, 2 and 10 dBm, held as in the bench, at a hundredth
  and a two-hundredth of a period:

  | level | step | Pout (dBm) | H2 (dBc) | H3 (dBc) | supply current (mA) |
  |---|---|---|---|---|---|
  | -20 dBm | 1/100 | -9.539 | -42.65 | -62.44 | 6.855 |
  | -20 dBm | 1/200 | -9.534 | -42.67 | -62.08 | 6.859 |
  | 2 dBm | 1/100 | 11.045 | -29.16 | -25.90 | 15.706 |
  | 2 dBm | 1/200 | 11.064 | -28.94 | -26.37 | 15.716 |
  | 10 dBm | 1/100 | 14.434 | -20.66 | -20.46 | 25.532 |
  | 10 dBm | 1/200 | 13.928 | -24.03 | -20.97 | 22.748 |

  Up to 2 dBm halving the step moves the harmonics by under 0.5 dB and the current by 0.01 mA.
  At 10 dBm it moves Pout by 0.51 dB, H2 by 3.4 dB and the current by 2.8 mA, so the 10 dBm
  figures are not converged at a hundredth of a period. The two-hundredth run took 315 s for
  27 ns, so the whole bench at that step would take about 12 minutes a corner, past the 10
  minutes that these runs are held to. It stays at a hundredth, and its 10 dBm row is marked.
- On the pd_timing bench's slow ramps the supply current does not pass its threshold smoothly. At
  every corner (extracted core) it cycles between about 0.2 and 3 to 5 mA, with a period of 25
  to 35 ns, while pd lies between about 0.74 and 1.05 V (tt: 0.83 to 1.01 V, ff_cold: 0.74 to
  0.98 V), on both ramps. The bench prints the largest step back of the current against the
  ramp's direction and the range of pd where it exceeds 10 % of the enabled current. A driver
  with 100 ps edges crosses that range in picoseconds; a pd held inside it, such as a level
  shifter's output while its own supply rises, would leave the amplifier pulsing.
- The det_timing run at ss_hot took 738 s, past the 10 minutes a corner that these runs are held
  to, with ngspice's transient at 733 s for 167,505 time points against 331 s for 163,740 at tt.
  The machine was running other jobs beside it, so the deck's own work was about that of the
  other corners. It was not run again.
- In `make datasheet-runs` on b34cf4e the det_timing run at ss_hot stopped at the bench's
  20-minute limit, with about ten other ngspice runs on the machine. Run again alone
  (`make ds/det_timing/ss_hot`) it took 1035 s. The limit is now 40 minutes.
- `make stress` on b34cf4e: the rugged run at ff_cold passed signoff's 30-minute limit with about
  ten other ngspice runs on the machine, and doc/stress.md then listed pd_edge alone, because the
  table printed only the rows that had a value. Fix: a row with no value is printed as not
  measured, the rugged bench may take 60 minutes, and the run on ccc74e2 finished in 1473 s.
- The tables of `make crossings`, `make rugged` and `make stress` named the commit at the time
  they were written, so a table written after a later commit named that one (580739f-dirty for
  runs of b34cf4e). Fix: each target records `git describe` when its runs begin, and the tables
  read it.

