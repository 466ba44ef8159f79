# pa28 datasheet

pa28 is a 28 GHz single-stage class-AB power amplifier, hard IP on IHP SG13G2 for the transmit
chain of a 5G millimetre-wave transceiver. It is a stacked cascode of npn13G2 HBTs in eight
interleaved half cells with rppd emitter ballast, fed by a PTAT-weighted beta-helper bias, with
the cascode bases on a buffered vcas, and a power-down pin. An
L-match with a stabiliser matches the input and a T-match the output, both to 50 ohm, and an
HBT envelope detector taps the output. It gives at least 8 dBm into 50 ohm at 2 dBm available
drive at every corner of 2.375 to 2.625 V and -20 to 85 C ambient, with its core and its
detector drawn and extracted.

Every figure below names its source:

- **extracted**: `signoff run signoff/pa.toml` on commit bfd09b8 (every binding row met), with
  the Magic extractions of both drawn blocks, pa_core and pa_det (capacitance only), the core's
  straps placed at its ports, and the networks and coils around them as schematics;
- **integration runs**: `make datasheet-runs` and `make rugged` on commit b34cf4e, outside CI
  (doc/integration-runs.md, doc/rugged.md). That core's half cells sat on 21.5 ohm behind a
  584 ohm base feed with a 32 pH emitter coil, where the present ones sit on 38 ohm behind
  350 ohm with 26 pH: its output at rated drive lay 0.06 to 0.25 dB above the present one's, and
  its S21 at 28 GHz 0.3 dB under it at tt, so its Touchstone files, harmonics and timings are
  not the present core's (signoff/pending, `integration_runs`); pa28 then held two 0 V meters,
  which the runs did not read;
- **model**: the SystemVerilog model (`model/pa_model.sv`) with its parameters fitted at that
  corner in the sign-off run (doc/model.md).

The plots are written by `doc/plots.py` (`make plots`) from the sign-off run's records, and the
integration runs' plots by benches/integration_runs.py. Temperatures are ambient. The HBTs heat
themselves by the kit's model, and their junctions run a few kelvin above the ambient (see the
absolute maximum ratings).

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
                                                    L_E (Q15, 26 pH) to gnd
```

pa_core holds the eight half cells (three common-emitter npn13G2 Nx=1 on a 38 ohm rppd ballast
with 1 pF across it, under three common-base npn13G2 Nx=1 whose bases sit on a 2 kohm, 20 fF RC
from vcas), the bias block with its flipped-follower vcas buffer, and the on-core decoupling.
pa_inmatch ends in a 4.3 ohm base stopper. pa_outmatch carries a damping branch on rfout (75 ohm
in series with a 2 nH and 16 fF tank that is open at 28 GHz). The detector's followers are four
Nx=1 instances each, behind a 12.6 fF tap, and pa_det is drawn as a block of its own. The coils,
the matching networks and the emitter coil are outside the drawn blocks (doc/networks.md).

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

The drawn blocks' pins, with their layers and positions from the LEF abstracts that `make layout`
writes, are in doc/pins.md (`make pins`). pa_core is 255.7 x 164.0 um and pa_det 81.45 x 66.63 um.
The integrator joins them with the networks of doc/networks.md. pa_det's sense pin faces the output
line, and its idet and idet_ref pins meet pa_core's of the same names.

## Networks around the drawn blocks

The input match, the output match, the choke and the emitter coil are schematics in cells/ and
are built by the integrator next to the drawn blocks. doc/networks.md lists every part (value, Q
at 28 GHz and DC resistance of each coil, the kit device of each capacitor and resistor, and the
nodes between which it sits), generated from the cells by `make networks`. The coils are the
project's lumped model, Q = 15 at 28 GHz with the metal's DC resistance (about 1 ohm a nH), because
the kit has no coil model for ngspice. A coil of lower Q costs output and PAE, most at ss_hot.

| part | value | between | note |
|---|---|---|---|
| input shunt coil | 320 pH | rfin and gnd | ahead of the 1 pF DC block |
| emitter coil | 26 pH | the core's emit strap and gnd | sets the gain at ss_hot and K at ff_cold |
| choke | 210 pH | the collector and vcc, with 3 pF to gnd at vcc | 0.21 ohm at DC |
| T-match | 2 pF, 541 pH to gnd, 292 fF | the collector to rfout | |
| damping branch | 75 ohm in series with 2 nH and 16 fF to gnd | rfout | open at 28 GHz |

## Operating conditions

| condition | least | typical | largest | unit |
|---|---|---|---|---|
| supply vcc | 2.375 | 2.5 | 2.625 | V |
| ambient temperature | -20 | 27 | 85 | C |
| frequency | | 28 | | GHz |
| source and load | | 50 | | ohm |
| available input power, rated | | 2 | | dBm |
| available input power, characterised | -20 | | 10 | dBm |
| pd low, high | 0 | | vcc | V |

The corners are tt (2.5 V, 27 C), ss_cold (2.375 V, -20 C), ss_hot (2.375 V, 85 C), ff_cold
(2.625 V, -20 C) and ff_hot (2.625 V, 85 C). The slow corners take the kit's wcs models of the
resistors, capacitors and HBTs, and the fast corners its bcs models.

## Absolute maximum ratings

Stresses beyond these may damage the amplifier. Each limit is the condition of a named run in
which every HBT stayed under the breakdown minima of npn13G2 (BVcbo 3.8 V, BVebo 1.0 V, process
specification, section 3.1). Operation at these limits is not implied: the electrical
characteristics hold inside the operating conditions above.

| parameter | limit | run that backs it (extracted) |
|---|---|---|
| supply vcc | 2.625 V | `make rugged` at 2.625 V at every corner (doc/rugged.md) |
| available RF input, 50 ohm load | 10 dBm | drive10 bench, every corner: Vcb at most 3.00 V, reverse Vbe of the detector's followers at most 0.44 V |
| available RF input into a 3:1 mismatch, any phase | 6 dBm | `make rugged`, every corner at 2.625 V: Vcb at most 3.33 V, reverse Vbe at most 0.56 V |
| load VSWR at rated drive | 3:1, any phase | `make rugged` at 6 dBm, and `make stress` at 2 dBm at ff_cold (doc/stress.md) |
| pd | 0 to vcc | bias bench, every corner, pd at 0 and at vcc: reverse Vbe at most 0.15 V with pd high |
| junction temperature | 105 C | the metal current-density figures of the process specification hold for 11 years at 105 C (doc/layout-notes.md, current margins) |
| ESD | the chip's | pa28 holds no ESD protection: rfin, rfout, pd, det and det_ref need the chip's pad protection |

In the mismatch runs (`make rugged` on b34cf4e, before the present ballast, feed and coil) the
common-base HBTs see up to 4.12 V of Vce, past BVceo's 1.4 V, which is
an open-base figure. Their bases are held by 20 fF and a 2 kohm feed, so Vcb sets the avalanche,
and it stays under BVcbo's minimum with 0.47 V to spare at the worst corner and phase.

The junction's rise above the ambient is an estimate. At ff_hot and rated drive the power bench
gives 45.4 mW from the supply for 14.1 mW out and 1.6 mW in, so the 48 HBTs dissipate at most
33 mW between them, 0.69 mW each. With the kit's thermal resistance for an Nx=1 device (11.4 kK/W)
each runs about 8 K above the ambient, 93 C at 85 C. Thermal coupling between devices was not
modelled. The kit's own cell holds its emitter current at 1.3 times the column's peak against the
current-density table, under the 1.5 times the layout aims at (signoff/pending, `current_margin`).

## Electrical characteristics

At 28 GHz, 2 dBm available input where a drive is given, source and load 50 ohm. Least and
largest are over the five corners.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot | least | largest | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| output power at 2 dBm | 10.79 | 9.96 | 9.05 | 12.11 | 11.48 | 9.05 | 12.11 | dBm | extracted, power |
| transducer gain at 2 dBm | 8.79 | 7.96 | 7.05 | 10.11 | 9.48 | 7.05 | 10.11 | dB | extracted, power |
| PAE at 2 dBm | 27.2 | 25.5 | 20.1 | 32.8 | 27.5 | 20.1 | 32.8 | % | extracted, power |
| supply power at 2 dBm | 38.3 | 32.6 | 32.1 | 44.8 | 45.4 | 32.1 | 45.4 | mW | extracted, power |
| output power at 10 dBm | 14.20 | 13.32 | 12.79 | 15.40 | 15.04 | 12.79 | 15.40 | dBm | extracted, model bench's stepped run |
| output 1 dB compression point, transistors | 5.23 | 2.74 | 4.01 | 5.82 | 7.42 | 2.74 | 7.42 | dBm | extracted, stepped run |
| output 1 dB compression point, model beside them | 4.84 | 1.98 | 3.76 | 5.42 | 7.25 | 1.98 | 7.25 | dBm | model |
| output third-order intercept, transistors, -25 dBm a tone, tones 100 MHz apart | 14.5 | 12.1 | 13.2 | 15.5 | 17.4 | 12.1 | 17.4 | dBm | extracted, two-tone runs |
| output third-order intercept, model beside them | 11.8 | 9.0 | 11.3 | 12.0 | 15.7 | 9.0 | 15.7 | dBm | model |
| output power at 2 dBm, model | 10.88 | 9.94 | 9.11 | 12.17 | 11.61 | 9.11 | 12.17 | dBm | model |
| saturated output power (VSAT), model | 14.31 | 13.34 | 12.83 | 15.66 | 15.17 | 12.83 | 15.66 | dBm | model |
| model error over -20 to +10 dBm, AM-AM | 0.055 | 0.071 | 0.057 | 0.068 | 0.045 | 0.045 | 0.071 | dB | model against extracted |
| model error over -20 to +10 dBm, AM-PM | 0.86 | 0.91 | 0.66 | 1.09 | 0.80 | 0.66 | 1.09 | degrees | model against extracted |
| small-signal S21 | 10.78 | 9.82 | 8.90 | 12.32 | 11.79 | 8.90 | 12.32 | dB | extracted, sparam |
| S11, worst over 27 to 29 GHz | -14.3 | -13.4 | -12.8 | -16.7 | -15.9 | -16.7 | -12.8 | dB | extracted, sparam |
| S22 | -10.9 | -10.3 | -9.7 | -11.9 | -11.4 | -11.9 | -9.7 | dB | extracted, sparam |
| S12 | -26.1 | -26.2 | -26.6 | -25.8 | -26.1 | -26.6 | -25.8 | dB | extracted, sparam |
| Rollett K, least over 1 to 60 GHz | 1.72 | 1.92 | 2.07 | 1.51 | 1.55 | 1.51 | 2.07 |  | extracted, sparam |
| \|delta\|, largest over 1 to 60 GHz | 0.735 | 0.740 | 0.736 | 0.734 | 0.731 | 0.731 | 0.740 |  | extracted, sparam |
| mu, least over 1 to 60 GHz | 1.031 | 1.038 | 1.041 | 1.023 | 1.024 | 1.023 | 1.041 |  | extracted, sparam |
| quiescent supply current | 6.95 | 5.58 | 6.74 | 7.05 | 9.12 | 5.58 | 9.12 | mA | extracted, bias |
| supply current, pd high | 2.11 | 1.82 | 3.22 | 1.72 | 2.22 | 1.72 | 3.22 | uA | extracted, bias |
| bias error 50 ns after enable | 0.11 | 0.18 | 0.82 | 0.15 | 0.01 | 0.01 | 0.82 | % | extracted, bias |
| worst half cell's share, 30 mismatch samples | 9.50 |  |  |  |  |  |  | % | extracted, bias |
| vcas, idle | 2.11 | 2.00 | 2.09 | 2.15 | 2.28 | 2.00 | 2.28 | V | extracted, bias |
| vcas shift from idle at 10 dBm in | 16 | 6 | 33 | 33 | 66 | 6 | 66 | mV | extracted, drive10 |
| detector current, idle | 126 | 97 | 126 | 126 | 173 | 97 | 173 | uA | extracted, det |
| output taken by the detector's tap at +10 dBm | 0.005 | 0.006 | 0.007 | 0.004 | 0.004 | 0.004 | 0.007 | dB | extracted, det |
| det - det_ref at 2 dBm drive | 0.274 | 0.246 | 0.201 | 0.344 | 0.296 | 0.201 | 0.344 | V | extracted, power |
| det - det_ref offset, sigma of 30 samples | 3.48 |  |  |  |  |  |  | mV | extracted, det_idle |

The transistors' output 1 dB compression point stays 2.6 to 7.3 dB under the 10 dBm that the
project aims at, lowest at ss_cold (2.74 dBm). The half cells' 38 ohm ballast, which holds each
half cell's share of the current, pulls the array towards class B as its DC drop grows with the
drive, so the gain falls gradually from about -10 dBm of drive. Their OIP3 stays under 17 dBm except at ff_hot
(signoff/pending). The model follows the transistors within 0.08 dB and 1.1 degrees over every
stepped level. Its OP1dB, read from its own sweep against its gain at -30 dBm, lies 0.2 to 0.8 dB
under the transistors' because the gain is nearly flat near the 1 dB point, and its OIP3 lies 1.7
to 3.5 dB under theirs because its droop starts softer at small signal (doc/model.md). mu is least
at 56 to 60 GHz, where the output port reflects 0.95 to 0.96 behind the T-match's series arm; the
damping branch holds it above 1.05 from 1 to 40 GHz. The quiescent current at ff_hot (9.12 mA)
passes the 8 mA that the row sets at typical (signoff/pending, `iq_corners`).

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

At the rated 2 dBm drive every corner but ss_hot is past it. On that run a power control that
held det - det_ref at 0.135 V kept ff_cold at its crossing (6.08 dBm), and the other corners,
which read more at their own crossings, inside the range. The run was made on 2f126c0, before the
detector was drawn and its tap grown, and before the half cells' 38 ohm ballast, 350 ohm feed and
26 pH coil: neither column is the present core's, and the set point must be taken again from a
new `make window` (signoff/pending, `window_det`).

## Small-signal response

![S21 from 1 to 60 GHz](ds_s21.png)

![S11 and S22](ds_s11_s22.png)

![Rollett K and |delta|](ds_stability.png)

K is least at 56 to 60 GHz at every corner. |delta| is largest (0.74) near 11 GHz; the output's
damping branch took it from 0.985 at 1 GHz, where both ports used to reflect almost fully. These
plots show tt, ss_hot and ff_cold. ss_cold lies between tt and ss_hot and ff_hot between tt and
ff_cold on every curve, as the table above gives at 28 GHz.

The S-parameters at every corner are in doc/touchstone/pa28_CORNER.s2p (Touchstone v1, real and
imaginary parts, 50 ohm, 1 to 60 GHz in 0.25 GHz steps), each with a comment line naming its run
(`make touchstone`, integration runs). S21 peaks below the band, at 23.75 to 24.5 GHz, so that 28 GHz lies
at the upper edge of the -1 dB band: just inside it at the fast corners and up to 0.5 GHz past it
at tt and the slow corners (doc/integration-runs.md).

| corner | peak S21 (dB at GHz) | -1 dB band (GHz) | -3 dB band (GHz) | least mu (at GHz) |
|---|---|---|---|---|
| tt | 11.49 at 24.25 | 20.28 to 27.98 | 17.29 to 31.33 | 1.030 (58.5) |
| ss_cold | 10.77 at 23.75 | 19.87 to 27.56 | 16.85 to 30.86 | 1.037 (57.75) |
| ss_hot | 9.80 at 23.75 | 19.97 to 27.47 | 16.97 to 30.68 | 1.041 (57.25) |
| ff_cold | 12.77 at 24.50 | 20.68 to 28.49 | 17.70 to 31.92 | 1.021 (60.0) |
| ff_hot | 12.31 at 24.50 | 20.71 to 28.40 | 17.75 to 31.79 | 1.023 (60.0) |

![S21 at every corner](ds_ts_s21.png)

![mu at every corner](ds_ts_mu.png)

## Large-signal response

![Output power and gain against input power](ds_pout.png)

![PAE against input power](ds_pae.png)

![AM-PM against input power](ds_ampm.png)

The points are the transistors in the model bench's stepped-drive run, the lines the model, and
the star the power bench's own run at 2 dBm. The transistors' phase rises a few degrees and turns
back once the common-base HBTs saturate, and the model's second phase term follows the turn. The
plots show tt, ss_hot and ff_cold. For Pout, gain and PAE ss_cold lies between tt and ss_hot, and
ff_hot between tt and ff_cold. The AM-PM of the other two corners lies outside: referred to
-20 dBm, ss_cold rises most (7.1 degrees at 1 dBm) and ends at 3.5 degrees at 10 dBm, and ff_hot
rises least (1.4 degrees) and ends at -1.8 degrees, between tt's 1.6 and ff_cold's -10.1.

### Harmonics and supply current

At 2 dBm available the second harmonic at rfout is -26.7 to -30.2 dBc and the third -23.0 to -28.4 dBc over the
corners, and the supply current 13.4 to 17.7 mA (`make harmonics`, doc/integration-runs.md, which tables
every level from -20 to +10 dBm). The 10 dBm figures there are not converged in the bench's time
step (signoff/pending, `harmonics_10dbm`).

![Harmonics and supply current against drive](ds_harmonics.png)

## Power-down

pd high turns every branch off, and the amplifier is on with pd low. pd drives MOS gates only: its
input current is under 1 pA, high and low (`make pdtiming`, doc/integration-runs.md).

| parameter | least | largest | unit |
|---|---|---|---|
| threshold, mean of the falling and rising ramps | 0.763 (ff_cold) | 0.921 (ss_hot) | V |
| threshold, rising less falling | 4.5 | 50.8 | mV |
| input current, pd high or low | | under 1 | pA |
| supply current, pd high, idle | 0.04 | 0.15 | uA |
| on time, pd's 50 % to the supply current within 10 %, idle | 22.0 | 37.0 | ns |
| on time, to the output within 1 dB, 2 dBm drive | 19.0 | 30.4 | ns |
| off time, to the supply current within 10 %, idle | 2.1 | 6.8 | ns |
| off time, to the output within 1 dB, 2 dBm drive | 1.8 | 4.0 | ns |
| output 40 ns after pd rises, 2 dBm drive | -25.8 | -25.3 | dBm |

The threshold is read on 5 us ramps of pd, down and up. While pd lies between about 0.74 and 1.05 V, the
bias relaxes on and off every 25 to 35 ns, so pd must cross that band in a clean edge. The
transceiver's level shifter drives it full swing (0 to vcc) with edges of a few nanoseconds or
less, and must not hold it between the rails (signoff/pending, `pd_band`).

![Supply current against pd](ds_pd_threshold.png)

## Detector

The detector reads the 28 GHz level at rfout as det - det_ref, each into a 1 pF load. The curve
below is from the drawn detector beside the idle core, whose sinks bias it, with the level set at
rfout (det bench).

![Detector transfer curve](ds_det.png)

| level at rfout (dBm) | -10 | -5 | 0 | 5 | 10 |
|---|---|---|---|---|---|
| tt (mV) | 7.3 | 20.7 | 52.3 | 117.1 | 240.6 |
| ss_cold (mV) | 8.6 | 23.7 | 57.3 | 124.0 | 249.9 |
| ss_hot (mV) | 6.2 | 18.1 | 47.8 | 110.9 | 233.2 |
| ff_cold (mV) | 8.4 | 23.1 | 56.3 | 121.9 | 245.6 |
| ff_hot (mV) | 6.0 | 17.6 | 46.5 | 108.3 | 228.4 |

The tap is 12.6 fF, so that the followers' bases see about a third of the output swing and no
follower's junction sees more than 0.5 V of reverse Vbe at 10 dBm drive (0.41 V at ff_hot and
0.38 V at ff_cold). With no RF, det - det_ref has a sigma of 3.48 mV over 30 mismatch samples at tt
(det_idle bench), against 7.3 mV read at -10 dBm: the transceiver must take the idle offset off
before it reads the lowest levels. The plot shows tt, ss_hot and ff_cold. ff_hot reads a little
under ss_hot, and ss_cold a little over ff_cold (table).

| parameter | least | largest | unit |
|---|---|---|---|
| det - det_ref at 2 dBm drive | 209 (ss_hot) | 357 (ff_cold) | mV |
| delay, RF on to 10 % | 0.59 | 0.71 | ns |
| rise time, 10 to 90 % | 6.7 | 9.1 | ns |
| delay, RF off to 90 % | 1.09 | 1.68 | ns |
| fall time, 90 to 10 % | 8.4 | 12.6 | ns |
| output impedance at det, DC | 2.23 | 2.89 | kohm |
| output impedance at det, 10 MHz | 2.23 at -3.3 degrees | 2.85 at -6.0 degrees | kohm |

The rise follows the 2 kohm and 1.5 pF output filter. The fall starts as the hold capacitor's
discharge by the emitter sink and ends in the same exponential, so it takes longer than the rise
(`make dettiming`, doc/integration-runs.md). The output impedance is that of the filter's 2 kohm
behind the follower, and the ADC's input must not load it with more than its 1 pF.

![det - det_ref on an RF step](ds_det_step.png)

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
straps and the capacitors, so the kit's filler places no metal fill there. It is DRC clean and
matches its schematic by LVS (`signoff run signoff/pa_core.toml`). rfb and emit leave at the
bottom edge near the centre, coll at the top edge (doc/layout-notes.md).

![pa_det layout](pa_det_layout.png)

pa_det covers 5,427 um2. Its eight followers stand in one row, detector and replica interleaved
about a common centre, and its tap at the edge that faces the output line. It is DRC clean and
matches its schematic by LVS (`signoff run signoff/pa_det.toml`). Both blocks' LEF abstracts are
written by `make layout` and checked by signoff, and their pins are tabled in doc/pins.md.

## HBT Vce at 2 dBm drive

Peak and least Vce over the measured periods, worst HBT of each group, in V (extracted, power).
The model's measured range is 0.4 to 2.0 V. The model card's vce_max of 1.6 V is a DC,
open-base figure, while the common-base bases are held by their own RC here.

| group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| common-emitter, peak / least | 1.57 / 0.64 | 1.42 / 0.56 | 1.58 / 0.75 | 1.68 / 0.55 | 1.78 / 0.73 |
| common-base, peak / least | 2.45 / 0.17 | 2.34 / 0.21 | 2.02 / 0.21 | 2.82 / 0.14 | 2.53 / 0.14 |
| bias block, peak / least | 1.69 / 0.54 | 1.69 / 0.30 | 1.60 / 0.46 | 1.79 / 0.64 | 1.87 / 0.69 |
| detector, peak / least | 1.57 / 1.25 | 1.58 / 1.29 | 1.48 / 1.24 | 1.65 / 1.25 | 1.54 / 1.20 |

The common-emitter devices now stay inside the measured range at every corner. The common-base
devices still leave it, most at ff_cold, where the gain is highest at the fixed drive; their
figures past it are the model card's extrapolation.

## Not covered

- Noise. ngspice's devices are silent in transient, and no noise figure was simulated.
- Performance into a mismatch. The mismatch runs (doc/rugged.md, doc/stress.md) read the HBTs'
  stress only; every other figure is into 50 ohm.
- Thermal coupling across the array. Each HBT heats itself only (the kit's self-heating model);
  no coupling between the cells was modelled.
- Memory of the bias network under modulation. The model is memoryless, and no modulated
  transistor run was made.
- K above 60 GHz, where the sweep ends.
- The pads, bond wires and ESD protection, which belong to the chip.
