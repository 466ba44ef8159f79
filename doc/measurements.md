# Measurements

The measurement code (`meas.waveform`, `meas.power`, `meas.twoport`, `meas.steps`,
`meas.linearity`, `meas.twotone` and `meas/loadpull.py`) turns ngspice and Icarus records into the amplifier's
figures. It integrates over the real time stamps of
ngspice's uneven grid, and it refuses any record that it cannot trust instead of returning a
number from it.

## Records

Every record is written by ngspice's `wrdata`, one line a point in plain columns. Without
`set wr_singlescale` each vector comes with its own copy of the scale (time or frequency), and
with it the scale comes once, first. A complex vector takes two columns (real, imaginary). With
`set wr_vecnames` the first line holds the names, and a complex vector's name is written twice.
The reader is told how many vectors to expect and whether they are complex, and it finds the
layout from the column count. Repeated scale columns must agree.

| layout | real vectors | complex vectors |
|---|---|---|
| scale per vector | 2 n | 3 n |
| single scale | n + 1 | 2 n + 1 |

| record | vectors, in this order |
|---|---|
| power | v(rfout), the load's current (positive into the load), v(vcc), i(vcc source) |
| S-parameters | s_1_1, s_2_1, s_1_2, s_2_2 |
| load-pull point | v(coll), v(rl), i(vsense), v(vcc), i(vcc) |

An S-parameter record written with its names must name exactly these four in this order, so
that a record of other vectors is never read as S. A frequency sweep may be written rising or
falling and is sorted. A time record must rise.

## Integrals over real time

ngspice bunches its time steps where the currents change fast, at the current peaks, so a plain
mean or DFT over the samples gives those points too much weight. On the synthetic record of the
test `test_pdc_on_uneven_grid_is_a_time_mean`, whose grid is dense at the peaks of the supply
current, the plain mean of v(vcc) i(vcc) reads 33.1 mW where the time mean is 25.0 mW. We
therefore integrate by the trapezoid rule on the real time stamps, over a
window of whole periods whose ends are interpolated onto the grid.

The window is the last N whole periods of the fundamental f0 before the run's stop time, and N
must be at least 10. A harmonic h of a signal y is taken as the phasor

    Y = (2 / Tw) * integral over the window of y(t) exp(-j 2 pi h f0 t) dt

so that y(t) is about Re(Y exp(j 2 pi h f0 t)).

## Power figures

| figure | definition |
|---|---|
| Pout | 0.5 Re(V1 conj(I1)), the load's fundamental voltage and current |
| Pin | Vemf^2 / (8 * 50 ohm), the available power of the source (0.796 V peak is 2 dBm) |
| Pdc | time mean of v(vcc) * (-i(vcc)) over the window |
| PAE | (Pout - Pin) / Pdc, in percent |
| gain | 10 log10(Pout / Pin), the transducer gain from the available power |

ngspice's i(V) flows from the source's + terminal through the source, so it is negative while
the supply delivers power. A record in which the supply sinks power overall (Pdc <= 0), or in
which the load returns fundamental power (Pout <= 0, a load current of the wrong sign), is
refused.

## Two-port figures

| figure | definition |
|---|---|
| delta | S11 S22 - S12 S21 |
| K | (1 - \|S11\|^2 - \|S22\|^2 + \|delta\|^2) / (2 \|S12 S21\|), Rollett |
| mu | (1 - \|S11\|^2) / (\|S22 - delta conj(S11)\| + \|S12 S21\|), load side |
| mu2 | (1 - \|S22\|^2) / (\|S11 - delta conj(S22)\| + \|S12 S21\|), source side |
| MAG | \|S21 / S12\| (K - sqrt(K^2 - 1)) where K >= 1, else MSG = \|S21 / S12\| |

k_min, delta_max and mu_min are taken over the sweep's points inside the stability band (1 to
60 GHz). s11_max_db is taken over the points inside the S11 band (27 to 29 GHz) and its two
edges, interpolated. S in dB and MAG are taken at f0, with S interpolated linearly (real and
imaginary parts) between the two nearest points. The sweep must cover both bands, and around
each band edge the two nearest points may lie no further apart than the band is wide, because a
sweep cut short or too coarse would hide a K dip.

## Stepped drive

The model bench drives the whole amplifier with a 28 GHz source whose EMF is stepped from level
to level with 0.2 ns ramps. A schedule file (`level_dbm t0_s t1_s`) gives each level's available
power and its measurement window, a whole number of periods and at least 10 of them, and the
record holds time, v(emf), v(rfout), v(vcc) and i(vvcc) under exactly those names. For each
window `meas.steps` takes the phasors of the EMF and of the load voltage.

| figure | definition |
|---|---|
| Pav | \|Vemf\|^2 / (8 * 50 ohm), checked against the scheduled level within 0.05 dB |
| Pout | \|Vout\|^2 / (2 * 50 ohm), the load being 50 ohm |
| phase | arg(Vout / Vemf), unwrapped over the levels in rising order |
| Pdc | time mean of v(vcc) * (-i(vvcc)) over the window |

The levels may come in any order, and the rows are returned in rising level. A window that
misses its level (a schedule shifted into the ramps), overlaps another or repeats a level is
refused, as is a record with other vectors or one that ends before its last window.

## Fit of the model

`model/fit.py` fits the Rapp AM-AM (GAIN, VSAT, P) by least squares on Pout in dB, and the AM-PM
(PHI_SAT, A_PHI) on the phase referred to the lowest level. It refuses a level within 0.5 dB of
the rated drive, fewer than 6 levels, levels that reach less than 10 dB below or 3 dB above the
rated drive, and a fit that does not converge: a solver failure, a non-finite parameter, a
parameter within 1e-4 (in log units) of its bound, or a Jacobian whose smallest singular value
is under 1e-6 of its largest, since the data then leave a parameter open.

## Linearity of the model

The model's testbench sweeps the available input from -30 to +15 dBm in 0.25 dB steps, so 2 dBm
is one of its points, and runs two tones 10 MHz apart from -40 to +5 dBm a tone, with 256
samples over one beat period. `meas.linearity` reads both records.

| figure | definition |
|---|---|
| small-signal gain | mean gain of the 5 lowest sweep points, whose spread must stay within 0.05 dB |
| OP1dB | output power where the gain has fallen 1 dB below it, interpolated |
| Pout at rated drive | the sweep's point at exactly 2 dBm |
| tone and IM3 power | DFT bins at +-df/2 and +-3 df/2; the weaker tone and the stronger IM3 side |
| OIP3 | Pfund + (Pfund - PIM3) / 2, averaged over the lowest three levels of the small-signal region |

The small-signal region starts at the lowest level whose IM3 stands 40 dB above the numeric
floor (the rms of the bins above order N/2, and never under 1e-15 of the tone). It runs while
IM3 rises 3 dB per dB of tone power within 0.25 dB/dB from level to level, and it must hold at
least three levels. A sweep without 1 dB of compression, a record without the rated point and a
two-tone record without such a region are refused, never read by a guess. Both records end in a
line `end`, so that a record cut at a line's end is refused too.

## Linearity of the transistors

The model bench reads the amplifier's own compression point and intercept from transistor runs
of the whole pa28 at the bench's corner, beside the model's figures.

| figure | definition |
|---|---|
| op1db_tr_dbm | output power where the stepped run's gain has fallen 1 dB under its gain at the lowest level (-20 dBm), interpolated linearly in available power |
| oip3_tr_dbm | Pfund + (Pfund - PIM3) / 2 at -25 dBm available a tone, Pfund the weaker tone and PIM3 the stronger IM3 product |
| im3_slope_tr | rise of the stronger IM3 product from -25 to -20 dBm a tone, in dB per dB of available power |

The compression point is refused when the gain moves more than 0.25 dB between the two lowest
levels (no small-signal reference), when it never falls 1 dB, and with fewer than three levels.

The two-tone runs (`benches/model_im3.sp`) drive tones at 27.95 and 28.05 GHz of equal available
power from 50 ohm, one run a level, ramped over 0.5 ns. After 15 ns the tones and the IM3
products at 27.85 and 28.15 GHz are read as phasors over 20 ns, two beat periods, which hold 559
and 561 cycles of the tones, so that every mixing product falls on a whole number of cycles and
no bin leaks into another. A schedule file (`level_dbm f_low_hz f_high_hz t0_s t1_s`) gives the
level and the window, and `meas.twotone` checks each tone's available power against it within
0.05 dB. The step is at most a 200th of a 28 GHz period. A level's available power is the mean
of its two tones' measured available powers.

The intercept is read at the lowest level, and only when the IM3 slope from the lowest level to
the highest lies within 2.5 to 3.5 dB/dB. Otherwise the levels are not in the third-order
region, and the bench exits non-zero with the message that the IM3 slope lies outside 2.5 to 3.5
dB per dB. A record that is missing, cut short or garbled, with other vectors, a window that
does not hold whole cycles of both tones or fewer than 20 samples a period, is refused as in the
table below.

## HBT stress

The stress benches read every HBT of the amplifier against its terminals: the common-emitter
and common-base devices of each unit, the bias block's HBTs (the detector sinks among them) and
the detector's two followers. Each deck lists every HBT once, as its group, collector, base and
emitter, and derives every figure from that list.

| bench | condition | window |
|---|---|---|
| drive10 | 10 dBm available from 50 ohm into 50 ohm | 20 whole periods after 15 ns |
| rugged | 2 dBm available into \|gamma\| = 0.5 at 0, 45, ... 315 degrees | 20 whole periods after 15 ns, each phase |
| bias | pd high, no drive | 2 to 9.9 ns before enable, and from pd's rise at 200 ns to 300 ns |
| pd_edge | pd raised at 10 ns under 2 dBm available, 50 ohm in and out | from the edge to 100 ns after it |

Each mismatched load is a series R with an L or a C that gives Z = 50 (1 + gamma) / (1 - gamma)
exactly at 28 GHz. The harmonics see that R with the element's own reactance.

| figure | definition |
|---|---|
| vce_pk, vcb_pk of a group | largest Vce or Vcb of any HBT of the group (ce, cb, bias, det) over the window |
| vcb_pk_v | the largest of the four groups' vcb_pk |
| vce_pp_ce_v, vce_pp_cb_v | largest peak-to-peak Vce of one unit's common-emitter or common-base device |
| swing_ratio | vce_pp_cb_v / vce_pp_ce_v, the share of the swing that the stack's upper HBT takes |
| vcas_sag_mv | \|DC mean of vcas over the driven window - its idle value\|; idle is the mean over 15 to 20 ns of a run without drive |
| vcas_shift_mv | the same difference with its sign (drive10) |
| ibase_array_ua | DC emitter-coil current less DC choke current: the base current of both HBT groups of the array together (rugged) |
| pd_vbe_rev_v | largest Ve - Vb of any HBT over the window, and 0 where every junction is forward-biased |
| pd_vce_v | largest Vce of any HBT over the window |

The rugged bench prints the worst of its eight phases for every figure, and a line for each phase
with its load. The bias and pd_edge benches also name the HBT, by its collector, base and emitter
nets, that sets each power-down figure. pd_edge steps at most a 25th of a period, so its peaks
read at most 0.8 % of the swing low. Until each unit feeds its cascode bases through a resistor
of its own, the cascode bases' current cannot be told from the common-emitter bases', so the
rugged bench reads the two together.

## Load-pull

The load-pull bench drives the drawn core's extracted netlist (capacitance only) through the
real input match and presents Z = R + jX at the fundamental to the collector (`coll`). Its elements are ideal, since the tuner belongs to the
bench and not to the product.

- The fundamental load is a 100 pF DC block in series with one inductor or capacitor and R.
- A second 100 pF block feeds a tank of 10 pH and 3.23 pF, resonant at f0, which shorts the
  harmonics.
- The supply comes through the choke of pa_outmatch (a coil_q15, 276 pH), whose value is read
  from its `Xch` line, so that it is set in one place.

The impedance that the output match must present at `coll` is therefore Z_coll = (R + jX) in
parallel with the choke. The source is 2 dBm available from 50 ohm, ramped over 0.5 ns. The
transient runs as the power bench does (reltol 1e-4, trtol 1, a step of at most a hundredth of a
period). After 15 ns of settling, the last 20 of 21 periods are measured with the power figures
above, and a point whose record holds fewer than 20 samples a period is refused. One more point
is run at the tuner setting that equals the present output match, read from an AC run of
pa_outmatch into 50 ohm. The optimum is the point of
highest PAE among those within 0.5 dB of the most output power.

## Refusals

Every refusal is a `RecordError` (a ValueError) whose message starts with the record's path
and, for a line fault, its line number. A command line prints it on stderr and no figure.
`meas.power` and `meas.twoport` then exit with status 2, and the load-pull with a non-zero
status.

| fault | message contains |
|---|---|
| file missing | no such record |
| file without data lines | empty record |
| a token that is not a number | garbled line (not numbers) |
| a line with a different column count, as in a record cut while being written | garbled line |
| a column count that fits no layout of the expected vectors | N columns, but n real vector(s) take |
| a header naming other vectors, or the same in another order | expected 'name name ...' |
| repeated scale columns that differ | not one wrdata record |
| scale not monotonic | scale not monotonic |
| NaN or infinity | non-finite value |
| time record ending before the run's stop | truncated record |
| fewer than 10 periods asked for | at least 10 whole periods |
| window starting before the record | whole periods are needed |
| supply sinking power | sinks power |
| load returning power | into the load |
| sweep not reaching a band's edges | does not cover the ... band |
| sweep too coarse at a band's edge | too coarse at the ... band's edge |
| a frequency written twice | appears twice |
| IM3 slope outside 2.5 to 3.5 dB/dB | the IM3 slope lies outside 2.5 to 3.5 dB per dB |
| two-tone window not whole cycles of both tones | not a whole number |
| tone off its scheduled level by more than 0.05 dB | scheduled |
| two-tone window with fewer than 20 samples a period of the upper tone | fewer than 20 a period |
| load-pull record with fewer than 20 points a period | too coarse |
| single-tone sweep of fewer than 7 points | at least 7 are needed |
| two-tone level with fewer samples than its header gives | truncated level |

## Command lines

| command | prints |
|---|---|
| `python3 -m meas.power FILE --f0 28e9 --vemf 0.796 --tstop T --periods 20` | pout_dbm, pae_pct, gain_db, pdc_mw, pin_dbm |
| `python3 -m meas.twoport FILE --band 1e9 60e9 --s11-band 27e9 29e9 --f0 28e9` | k_min, k_min_freq, delta_max, mu_min, s11_max_db, s21_db, s22_db, s12_db, mag_db |
| `python3 meas/loadpull.py` (through `make loadpull`) | the optimum, and doc/loadpull.md with its plot |
| `python3 model/fit.py --record R --schedule S --corner C --rated 2 --params P --table T` | GAIN, VSAT, P, PHI_SAT, A_PHI, am_am_rms_db, am_am_max_db, am_pm_rms_deg, am_pm_max_deg |
| `python3 -m meas.linearity --sweep F --twotone F --rated 2` | op1db_dbm, oip3_dbm, pout_rated_dbm, and the IM3 region in words |
| `python3 -m meas.twotone DIR DIR` (run folders holding twotone.txt and twotone.sched) | oip3_tr_dbm, im3_slope_tr, and each level's tones and IM3 in words |

Each figure is printed as `name = number`. The benches' post steps print theirs the same way.
The power bench's post step reads f0, the stop time and the source EMF from the deck's own
printout (f0_hz, tstop_s, vemf_v). The S-parameter bench's post step voids the run when the
operating point's supply current lies outside 2.5 to 10 mA, because an amplifier without bias
shows K >> 1 and |delta| < 1 with no meaning.
