# Measurements

The measurement code (`meas.waveform`, `meas.power`, `meas.twoport` and `meas/loadpull.py`)
turns ngspice records into the amplifier's figures. It integrates over the real time stamps of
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
| S-parameters | s_1_1, s_2_1, s_1_2, s_2_2 (any order when the names are written) |
| load-pull point | v(coll), v(rl), i(vsense), v(vcc), i(vcc) |

A frequency sweep may be written rising or falling and is sorted. A time record must rise.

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

## Load-pull

The load-pull bench drives the core through the real input match and presents Z = R + jX at the
fundamental to the collector (`coll`). Its elements are ideal, since the tuner belongs to the
bench and not to the product.

- The fundamental load is a 100 pF DC block in series with one inductor or capacitor and R.
- A second 100 pF block feeds a tank of 10 pH and 3.23 pF, resonant at f0, which shorts the
  harmonics.
- The supply comes through a 0.5 nH coil_q15 choke, the first cut's.

The impedance that the output match must present at `coll` is therefore Z_coll = (R + jX) in
parallel with the choke. The source is 2 dBm available from 50 ohm, ramped over 0.5 ns. After
25 ns of settling, 20 whole periods are measured with the power figures above, and a point
whose record holds fewer than 20 samples a period is refused. The optimum is the point of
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

## Command lines

| command | prints |
|---|---|
| `python3 -m meas.power FILE --f0 28e9 --vemf 0.796 --tstop T --periods 20` | pout_dbm, pae_pct, gain_db, pdc_mw, pin_dbm |
| `python3 -m meas.twoport FILE --band 1e9 60e9 --s11-band 27e9 29e9 --f0 28e9` | k_min, k_min_freq, delta_max, mu_min, s11_max_db, s21_db, s22_db, s12_db, mag_db |
| `python3 meas/loadpull.py` (through `make loadpull`) | the optimum, and doc/loadpull.md with its plot |

Each figure is printed as `name = number`. The benches' post steps print theirs the same way.
The power bench's post step reads f0, the stop time and the source EMF from the deck's own
printout (f0_hz, tstop_s, vemf_v). The S-parameter bench's post step voids the run when the
operating point's supply current lies outside 2.5 to 10 mA, because an amplifier without bias
shows K >> 1 and |delta| < 1 with no meaning.
