Design review
=============

The plan was reviewed by reading before any circuit was drawn, and the first cut was reviewed again
from its netlists and benches. Each failing case is listed with its severity, the fix (or the
reason for none) and the test or run that covers it. Figures marked *extracted* come from
``signoff run signoff/pa.toml`` on the drawn core, capacitance only, with the blocks around the
core as schematics; *schematic* figures name their run.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An unbypassed emitter ballast of about 16 ohm for the array dropped 0.6 V at the class-AB
       current peak, and the coil model kept wL/Q as its DC resistance: 8.0 dBm and 17 to 19 %
       PAE at ss_cold.
     - high
     - A cap_cmim across each cell's ballast (2 pF, 43 ps with 21.5 ohm); coil_q15 has the
       metal's DC resistance and a loss resistor for Q = 15.
     - power bench, five corners, extracted: Pout 9.5 dBm and PAE 22 % at ss_hot, the worst.
   * - R2
     - The common-base HBT, its base a hard RF ground, took the whole swing: 3.1 V peak Vce at
       ff_hot, beyond the model's measured 0.4 to 2.0 V.
     - high
     - vcas decoupled loosely (100 fF) so the bases follow part of the swing; the power bench
       prints the peak and least Vce of every HBT role; stretch rows at 2.0 V and 0.4 V.
     - power bench, five corners, extracted. Open (pending ``vce_range``): the common-base Vce
       peaks at 2.2 V (ss_hot) to 3.0 V (ff_cold), because holding the slow corners' power
       overdrives the fast ones.
   * - R3
     - Sharing was budgeted as a 3.5 % sigma, but the row takes the worst of 30 samples x N
       cells; 11 to 53 % of seed sets would fail.
     - high
     - Each cell's common-emitter side is six Nx=1 instances (4.1 % area sigma), 1.2 VT of
       ballast; cell sigma about 1.9 %.
     - bias bench, 30 samples at tt, extracted: worst cell 3.8 %.
   * - R4
     - twoport's one symmetric test could not catch swapped ports, dropped squares or a cut sweep.
     - medium
     - Refusal of uncovered bands and non-finite values; an uneven non-reciprocal case worked by
       hand.
     - tests/test_twoport.py: the attenuator in ngspice, the hand case in both orders and with
       ports swapped, the 40 GHz cut refused.
   * - R5
     - Plain sums on ngspice's uneven grid, the supply's sign and Pin were not pinned down.
     - medium
     - Trapezoid integration over real time; Pdc with -i(vcc); Pin = Vemf^2 / (8 x 50 ohm).
     - tests/test_power.py on a waveform ngspice produced, Pin and Pout in both orders, the sign
       checked, and an uneven grid where a plain mean of samples reads 20 % high.
   * - R6
     - Start-up was shown only by releasing pd, whose charge injection can start a loop with a
       broken start-up.
     - medium
     - A second run ramps vcc from zero over 1 us with pd low; settle is the worse run.
     - bias bench, five corners, extracted. The start-up device turned out not to be needed
       (the PTAT loop starts from leakage), so the bias fault took another slip (see C-F).
   * - R7
     - ``.sp`` at a zero-current operating point would pass K and delta without meaning.
     - medium
     - The start-up acts at DC; the sparam post step voids a run whose supply current lies
       outside 2.5 to 10 mA.
     - sparam bench, five corners, extracted: 5.4 to 8.1 mA.
   * - R8
     - pa_inmatch took a vb that the core did not bring out; the bases floated.
     - high
     - The base bias is fed inside the core onto rfb through rppd.
     - the netlist; LVS of pa_core; power bench.
   * - R9
     - A 10 ns pole misses 5 % at 50 ns (5 % of current is 5 mV of base voltage).
     - medium
     - Every pole between pd and the array current sized under 5 ns at typical.
     - bias bench, five corners, extracted, judged from exactly 50 ns after enable; pa_core's
       own settle row at tt, ss_cold and ff_hot.
   * - R10
     - K was budgeted at typical, but the row binds at ff_cold, about 0.93 before extraction.
     - high
     - L_E 45 pH, the stabiliser and the output match sized at ff_cold on the extracted core.
     - sparam bench, extracted: K 1.72 at ff_cold. Open (pending ``delta_target``): |delta| is
       0.985 from 1 to 4 GHz against the 0.9 target (row < 1 met).
   * - R11
     - Driven transients one level after another would cost 20 to 40 minutes of CI.
     - medium
     - 15 ns of settling at converged tolerances; faults aimed at the short bias bench.
     - .ci/run prints the time of each step (README).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - 2-1
     - An amplifier whose pd does nothing passed every row.
     - high
     - The bias bench prints the supply current with pd high, before enable and after pd rises
       again; project row ``ioff`` at 10 uA.
     - bias bench, five corners, extracted: 0.08 uA at tt.
   * - C1
     - Pout moved +0.12 to +0.17 dB with each halving of the power bench's step and its
       20-period windows wandered by 0.08 dB.
     - high
     - Cause found in the simulator's Newton tolerance, whose error adds up with the number of
       steps (design notes). The bench runs at reltol 1e-4 and trtol 1, a hundredth of a period,
       15 ns of settling.
     - Convergence runs in the design notes: halving the step moved Pout by under 0.01 dB, and
       20-period windows from 10 to 45 ns agreed within 0.002 dB at ss_hot.
   * - C2
     - Gain-limited at the slow corners: 6.29 dBm and 11.8 % at ss_hot.
     - high
     - Ballast 65 to 21.5 ohm on six instances a side, reference 170 to 255 uA and PTAT-weighted,
       base feed 1.04 kohm to 584 ohm, vcas decoupling 70 to 100 fF, stabiliser bypass 0.8 pF,
       output match for the extracted collector.
     - power bench, five corners, extracted: at least 9.5 dBm and 22 % (ss_hot).
   * - C3
     - tt with passives bcs and hbt wcs gave 7.27 dBm and 14.3 %; slow and cold at 2.625 V
       gave 7.51 dBm.
     - high
     - As C2.
     - ``make crossings`` (doc/crossings.md), extracted: 10.2 dBm and 24 % at the first, 10.7 dBm
       at the second; every binding row met at the four crossings.
   * - C4
     - With pd high the whole pa28 drew 22 to 30 uA: pa_det's divider had no switch, and the bias
       bench's stand-ins hid it.
     - high
     - An HV PMOS header on pd at the divider's top; the bias bench runs the whole pa28.
     - bias bench, five corners, extracted: ``ioff`` 0.08 uA at tt.
   * - C5
     - Settling was taken from 70 ns, 60 ns after enable, against a final value inside the window.
     - medium
     - From exactly 50 ns after enable (and after the supply reaches its final value) against
       a final value from a later window.
     - bias bench, five corners, extracted: 0.13 % at tt.
   * - C6
     - Vce was printed for unit cell 1 only; bias and detector HBTs were never reported.
     - medium
     - The power bench prints the worst peak and least Vce of the common-emitter, common-base,
       bias and detector groups over all four cells.
     - power bench, five corners, extracted (README's Vce table).
   * - C7
     - The detector curve used ideal 50 uA sinks in an undeclared bench; offset sigma 3.4 mV
       against 23 mV at -10 dBm.
     - medium
     - Bench ``det`` on the whole pa28 through the core's own sinks, with a 30-sample stretch row
       on the offset.
     - det bench, five corners, and its mismatch run at tt.
   * - C8
     - Tests let a plain sample mean for Pdc pass, matched refusals on the tmp folder's name, and
       skipped the load-pull test without ngspice.
     - low
     - An uneven-grid case with a varying supply current; refusals matched on their message with
       the record's path taken out first; the test fails without ngspice, and the kit is found only
       through PDK_ROOT. With a plain sample mean put into supply_power in a scratch copy, the
       uneven-grid test failed (33.1 mW against 25.0 mW) and no other did.
     - tests/test_power.py, tests/test_waveform.py, tests/test_twoport.py,
       tests/test_loadpull.py; pytest with ngspice taken off PATH fails.
   * - C9
     - Stale figures in comments; L_E set in two places.
     - low
     - Comments of the changed cells rewritten for the second cut; L_E is
       ``l_emit`` in cells/pa28.sp, read by the benches and by the load-pull.
     - reading; tests/test_loadpull.py reads L_E from the top cell.

Findings while drawing and checking the core
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The extracted collector carried 45 fF against the 15 fF estimated; at tt the amplifier
       fell from 8.17 to 7.74 dBm.
     - high
     - Lighter collector strap and stacks (36 fF); the output match resized to the extracted
       collector.
     - power bench, five corners, extracted.
   * - L2
     - vcas coupled 6.5 fF into nb and 3 fF into nr; under drive at ff_cold pg crept by 47 mV.
     - medium
     - vcas rerouted and nr shielded: 0.07 fF and 0.29 fF.
     - loops bench, five corners, extracted.
   * - C-F
     - Cutting the start-up device moves no row, so it cannot be the planted bias fault.
     - low
     - The fault is the reference ballast Rr drawn with w and l exchanged, in the schematic and
       the layout alike.
     - ``[[fault]]`` in signoff/pa.toml, caught by ``iq`` (24 mA against 8).

Findings while building the model
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - On a known model whose 3 dB/dB region runs to -15 dBm a tone, the OIP3 taken as the mean
       over the whole region read 0.12 dB above the hand value.
     - low
     - The intercept is read at the region's lowest three levels.
     - tests/test_model.py, tests/test_linearity.py (a cubic with a fifth-order term).
   * - M2
     - A stepped drive held 2 ns a level could leave the bias and self-heating unsettled, so the
       fit would take a different amplifier than the rated run.
     - medium
     - Checked before use: separate runs held 15 ns at -20, 0, 3, 6 and 10 dBm agree with the
       stepped run within 0.006 dB and 0.04 degrees (tt, extracted).
     - scratch runs of benches/model_steps.sp, written in doc/model.md.
   * - M3
     - The Rapp curve cannot follow the array's soft compression: its OP1dB lies 3.6 to 7.2 dB
       above the transistors' own 1 dB point.
     - medium
     - None in the model's form. The op1db row is printed as the model's, and the transistors'
       1 dB points stand beside it in doc/model.md, the datasheet and signoff/pending.
     - model bench, five corners; doc/sweeps.md.
   * - M4
     - A Rapp P under 1 (0.49 in a trial fit on the schematic core) leaves no 3 dB/dB region,
       so the OIP3 cannot be read.
     - medium
     - The reading is refused and the bench fails, never guessed. The extracted core fits P of
       1.23 to 1.63 at the five corners.
     - tests/test_linearity.py (a fifth-order-only law is refused); model bench, five corners.
   * - M5
     - The planted circuit fault had to reach the model's figures as well as a row.
     - low
     - pa_outmatch's series capacitor a tenth of its size: Pout at 2 dBm -3.8 dBm, the model's
       Psat 14.1 to -2.3 dBm and OP1dB 10.3 to -7.5 dBm at tt.
     - ``[[fault]]`` in signoff/pa.toml, caught by ``pout_tt``; doc/model.md.
