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
     - First cut: six Nx=1 instances a cell on 1.2 VT of ballast (worst cell 3.8 %). Now eight
       half cells of three on 1.1 VT (I18).
     - bias bench, 30 samples at tt, extracted: worst half cell 9.50 %.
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

Review of the built design
--------------------------

Read from the signed-off netlists, layout script and benches, with runs of the project's decks in
scratch copies (extracted core). Figures marked *sign-off* come from ``signoff run
signoff/pa.toml`` on the sources named in the README, on the drawn core's extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Gain 1 dB down at 4.9 dBm out (tt), 1.7 dB compressed at 2 dBm, OIP3 13.4 dBm: the
       ballast's DC drop grew from 31 to 83 mV under drive, the feed added the rest, and vcas
       sagged 0.29 V at 6 dBm.
     - high
     - vcas from a flipped follower that sources and sinks, per-half-cell cascode-base RC. The
       ballast, halved to 0.6 VT on the third cut, is back at 1.1 VT for the share row (I18), and
       its self-bias with it: OP1dB 5.23 dBm at tt. The feed is 350 ohm; 50 ohm made it worse
       because the helper follower cannot sink.
     - model bench, five corners (``op1db_tr``, ``oip3_tr``), sign-off; open where missed
       (signoff/pending).
   * - D2
     - Common-base Vce 0.13 to 3.05 V at ff_cold in 50 ohm, past BVceo and the card's 0.4 to
       2.0 V.
     - high
     - The bases follow part of the swing through a 20 fF cap a half cell; stiff vcas. The
       remaining excess is the gain spread between corners (design notes, load line).
     - power bench Vce rows and drive10, five corners; rugged at ff_cold. Open (``vce_range``,
       ``vcb_pk_drive10``, ``vcb_pk_rugged``).
   * - D3
     - vcas from a 2.1 kohm string sagged and its diode cut off every cycle at ff_cold.
     - high
     - The string is gone; a flipped follower (Mf, Mu, eight Nx=1 sinks) drives vcas, 20 ohm at
       DC. Mu at 20 um ran out near 1 mA under 10 dBm drive and is 60 um.
     - drive10 (``vcas_sag``) five corners, rugged (``vcas_sag_rugged``), loops bench (the
       buffer's step overshoot 0.8 to 3 % at tt).
   * - D4
     - pd raised with RF on left 1.49 V of reverse Vbe on the detector followers.
     - high
     - NMOS pull-downs on idet and idet_ref with pd. Idle in power-down the worst reverse Vbe
       is now 0.15 V (tt).
     - bias bench ``pd_vbe_rev``; pd_edge at ff_cold (``pd_edge_vbe_rev``: 0.60 V, open, the
       RF still on the follower's base as it falls).
   * - D5
     - In power-down the common-emitter HBTs sat at 2.2 to 2.34 V of Vce with vcas at vcc.
     - medium
     - Two long PMOS diodes hold vcas at 1.4 to 1.55 V in power-down. The stack now stays
       under 2 V, but the bias block's own HBTs (Qb, Qh, Q2, the sinks) hold vcc across
       collector and emitter with their bases at ground.
     - bias bench ``pd_vce`` (2.50 V, open).
   * - D6
     - rfb, emit and coll were taken at the straps' ends, unit 4's emitter return about 50 pH
       longer than unit 1's, and the extraction saw no inductance.
     - high
     - Equal-branch trees from the reference column; each strap's common lead and branches by
       the strip formula (layout/straps.py) as series L and R at the ports in pa28 and the
       benches.
     - layout notes (strap table); power, sparam and bias benches carry the straps.
   * - D7
     - Each unit was six contiguous columns.
     - medium
     - Half cells interleaved about the reference column (u1a u2a u3a u4a, reference, u4b u3b
       u2b u1b).
     - layout; bias bench ``share`` (7.3 %, 30 samples, sign-off).
   * - D8
     - One TopVia1 a collector at 1.7 mA peak against 1.4 mA; no fill exclusion.
     - medium
     - Vias and straps for 2.5 mA a column at 1.5 times margin, except four paths inside the
       kit's cells (layout notes). The no-fill layers are drawn in a tape-out view only,
       because Magic's extraction takes them as shields.
     - layout notes, current table; pending ``fill_exclusion``.
   * - D9
     - mu 1.0016 at 6.5 GHz while K was 1.83.
     - medium
     - Project row ``mu`` at 1.05. Attempts in the design notes; not met.
     - sparam bench, five corners (pending ``mu``).
   * - D10
     - The model's OP1dB stood 5.4 dB above the transistors'.
     - medium
     - The transistors' OP1dB and OIP3 are printed beside the model's; the model's refit is
       later work.
     - model bench, five corners.
   * - D11
     - The datasheet lacked ratings, the external networks, pin positions and timing.
     - medium
     - Later work.
     - pending ``datasheet_integrator``.
   * - D12
     - A short last two-tone level crashed inside numpy; f0 and vemf set twice in power.sp.
     - low
     - Later work.
     - pending ``model_repairs``.
   * - D13
     - vb carries part of the drive and its track ran between nr and nb.
     - low
     - Not changed; vb's coupling to nr and nb is 12.5 fF each in the new extraction.
     - loops bench (mirror step overshoot at most 16 % under drive).

Review of the safe-and-linear plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Two HBTs allow a 4.0 V collector peak; with a 3.4 dB spread of S21 no load line fits both
       ss_hot's power and ff_cold's window.
     - high
     - Load line and stack height worked out in the design notes: with the measured 2.75 dB
       spread neither two nor three HBTs hold the window, 9 dBm and 21 % at ss_hot together.
     - ``make crossings`` prints the spread; pending ``gain_spread``.
   * - P2
     - Tuning before the straps are known is done twice.
     - medium
     - The straps were drawn and placed in the benches first.
     - layout notes.
   * - P3
     - No level qualifies for "OIP3 where the IM3 rises 3 dB per dB".
     - medium
     - OIP3 at -25 dBm a tone, slope to -20 dBm within 2.5 to 3.5 dB/dB or the bench refuses;
       a 200th of a period, where halving moved the IM3 0.22 dB.
     - model bench; tests/test_twotone.py.
   * - P4
     - Two-tone levels, a pd edge with drive and the rugged bench add about 17 minutes to CI.
     - medium
     - Tones 100 MHz apart, pd_edge and rugged at ff_cold alone, pd_edge over 100 ns after the
       edge.
     - README, CI time.
   * - P5
     - vcas held to 50 mV in one part and 100 mV in another on the same run.
     - low
     - One definition: the DC mean of the bias block's vcas over whole periods, idle against
       driven; 50 mV at 10 dBm into 50 ohm, 100 mV under the 3:1 mismatch.
     - drive10 and rugged benches.

Review of the stiff cascode base (read and simulated before it was built)
-------------------------------------------------------------------------

The change (ballast a quarter, flipped-follower vcas, per-half-cell cascode-base RC, detector
pull-downs, vcas held in power-down) was given with the specification alone to a reader who had
no part in it, who ran schematic cases in a scratch folder and stopped at five findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The buffer's loop, 1 pF at vx and at vcas, overshot 30 to 43 % at every corner (phase
       margin 40 to 46 degrees).
     - high
     - 3 pF at vx: 67 to 72 degrees in the reader's loop-gain run.
     - loops bench ``loop_vcas_rest`` and ``loop_vcas_drive``, five corners.
   * - V2
     - 10 to 15 fF at the cascode bases cost about 2 dB and 13 points of PAE against a hard
       base.
     - high
     - Swept against ss_hot's power and ff_cold's Vce (design notes); 20 fF with the base
       stopper.
     - power bench, five corners.
   * - V3
     - The sag row is read at vcas while the bases sit 2 kohm further on: 74 mV at the bases
       for 12 mV at vcas (tt, 10 dBm).
     - medium
     - The row keeps its definition (the bias block's output); the bases' own DC current is
       printed by the rugged bench.
     - rugged bench ``ibase_cas_ua``.
   * - V4
     - The PTAT sinks held only 92 uA of reverse base current at ff_cold.
     - medium
     - Eight sinks, 200 uA at tt.
     - drive10 and rugged benches at ff_cold.
   * - V5
     - The stated divider ratio did not match the resistors (0.61 vcc, not 0.72), and Mf ran at
       another current density than Mr.
     - low
     - Comment corrected; Mf 36 um, at Mr's density.
     - bias bench ``vcas_v`` (2.096 V at tt).
   * - S1
     - With the straps in the benches K fell to 0.59 at 60 GHz at ff_cold: the 57.5 pH base
       strap against the array's input.
     - high
     - A 4.3 ohm base stopper in pa_inmatch.
     - sparam bench ``k``, five corners.
   * - S2
     - The quarter ballast left the worst cell of 30 samples at 11.9 % on the extracted core.
     - high
     - The ballast at half its first value (21.5 ohm a half cell): 7.3 %.
     - bias bench ``share``, sign-off.

Review of the safe-and-linear work, first part
----------------------------------------------

Run on the extracted core at five corners, stress cases at ff_cold. Figures marked *sign-off*
come from ``signoff run signoff/pa.toml`` on the sources named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Pout 8.48 dBm and PAE 19.6 % at ss_hot, 0.48 dB over the 8 dBm row; crossings not rerun.
     - high
     - Emitter coil 45 to 32 pH, PTAT part of the reference 150 to 210 uA with the Vbe/R part
       105 to 70 uA (attempts in the design notes). Sign-off run of db403f4: 9.15 dBm at ss_hot and 9.15 to 12.35 dBm over the corners; PAE at ss_hot 20.84 %, 0.16 points short of 21 % (pending); iq 6.80 mA at tt.
     - power bench ``pout_target``, ``pae_target``; bias bench ``iq_target``; ``make crossings``
       (doc/crossings.md).
   * - E2
     - The stack does not share: the common-base Vce swings 2.2 to 2.6 times the common-emitter
       one.
     - high
     - Three attempts on the cascode-base RC and the T-match (design notes): a ratio of 1.3 costs
       the slow corner more than the 8 dBm row allows. Not fixed.
     - power bench ``vce_ratio`` (pending); drive10 prints it.
   * - E3
     - The sag row read vcas while the cascode bases, behind their 2 kohm feeds, fell 184 mV.
     - high
     - The row reads the worst of the eight cb nodes, vcas beside it. Mu doubled for vcas's own
       headroom (88 to 35 mV at ss_hot). The bases' rectified current is not cut yet.
     - drive10 ``vcas_sag`` (pending) and ``vcas_sag_mv``.
   * - E4
     - Detector follower reversed by 0.60 V at rated drive and 1.62 V at 10 dBm (ff_cold).
     - high
     - Four-instance followers behind an 8 fF tap. Largest reverse Vbe 0.40 V at 10 dBm (ff_hot), none at rated drive; the -10 dBm reading fell from 23 to 6.3 mV.
     - power ``det_vbe_rev``, drive10 ``det_vbe_rev_drive10``, five corners.
   * - E5
     - Fill exclusion only in a tape-out view that no check read.
     - high
     - Magic's fillblock (NoMetFiller, 160/0) in pa_core itself; the second view is gone. The
       kit's filler places no metal fill in the 22,785 um2 zone of the signed-off GDS (870 to
       94 pieces a layer with the zone removed); the extraction is unchanged.
     - ``signoff run signoff/pa_core.toml``; ``make fill-trial`` (layout notes).
   * - E6
     - Strap lengths copied by hand; the coll lead was drawn 98.6 um, not 85.3 um.
     - medium
     - pa_core.tcl prints every strap part from its own variables, layout/straps.py reads them
       and writes the strap parameters of cells/pa28.sp. The coll lead is now 82.3 um, the top
       edge lowered.
     - ``make straps``; tests/test_straps.py.
   * - E7
     - The common-base collector's Metal1 carried 0.74 times the 2.5 mA column peak.
     - medium
     - Five Via1 on the kit's collector bar and Metal1 across its edge: 3.85 mA, 1.54 times.
       The kit cell's own eight emitter Via1 stay at 1.3 times.
     - ``make vias``; layout notes, current table; pending ``current_margin``.
   * - E8
     - mu 1.006 to 1.009 at 6.5 to 8 GHz with |S22| 0.99, 1.0018 at 1 GHz.
     - medium
     - A 75 ohm branch with a tank open at 28 GHz on the output port. mu at least 1.05 from 1 to 40 GHz and |delta| 0.73; from 45 to 60 GHz the port still reflects and mu is 1.021 to 1.041.
     - sparam ``mu``, ``mu_band`` (pending at 45 to 60 GHz).
   * - E9
     - 18 of 28 mutants of meas/ and model/fit.py lived; twoport took other vectors.
     - medium
     - Tests on unequal tones in both orders, the fit's figures, the AM-PM level count, each
       refusal, the load-pull swing and coarse grid; twoport checks its vector names.
     - unit tests (199).
   * - E10
     - CI took 26 to 34 minutes on 8 cores.
     - medium
     - Two-tone windows start 5 ns after the ramp; the detector's mismatch samples run a 10 ns
       idle deck instead of the whole curve. The README gives the clean-clone time.
     - clean-clone ``.ci/run`` (README).
   * - E11
     - model.md, the datasheet and the layout fault patches carried earlier figures.
     - low
     - doc/model.md and the datasheet restated from the sign-off run of db403f4; the fault patches' first lines describe the one-piece ballast.
     - reading.
   * - E12
     - Six benches retyped pa28's top level.
     - medium
     - Every bench places pa28 and probes through its hierarchy, with the extracted core's flat
       names below it. Every figure at tt came out the same as before.
     - bench notes; every bench.

Review of the balanced-stack and clamp plan (read only)
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P6
     - A 4.0 V clamp would be engaged at rated drive at tt and the fast corners.
     - high
     - No clamp is built. The output at which the first HBT reaches 2.0 V is recorded at each
       corner for the transceiver's power control.
     - ``make window`` (doc/window.md).
   * - P7
     - A capacitive tap passes no DC, so a clamp's threshold would move with vcc.
     - medium
     - No clamp is built.
     - none.
   * - P8
     - A base feed low enough to hold 50 mV (about 440 ohm) makes each base 129 - j201 ohm and
       burns 3.8 mW; vcas itself sagged 88 mV at ss_hot.
     - high
     - The feed stays 2 kohm. Mu doubled for vcas's headroom. Cutting the rectified current at its
       cause needs the stack to share, which the slow corner cannot pay for yet.
     - drive10 ``vcas_sag`` (pending).
   * - P9
     - Cutting the mirror's reference to clamp took 14 ns and reversed the common-emitter Vbe.
     - medium
     - No clamp is built.
     - none.
   * - P10
     - CI was 26 to 34 minutes before any clamp.
     - medium
     - As E10.
     - clean-clone ``.ci/run`` (README).

Review of the output damping branch (read and simulated before it was kept)
---------------------------------------------------------------------------

The branch (rppd in series with a 2 nH, 16 fF tank from rfout to gnd) was given with the
specification alone to a reader who had no part in it. It ran the sparam bench at five corners,
the det and power benches, its own stress deck at 10 dBm into a 3:1 load and a DC deck of the
resistor, and stopped at four findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - mu stays under 1.05 from 45 GHz up at ff_cold and ff_hot (1.007 at 60 GHz), so the claim of
       1.08 to 45 GHz was wrong; the branch is 87 - j238 ohm at 56 GHz and barely loads the port.
     - medium
     - Claim corrected in the design notes (1.08 to 40 GHz). The 45 to 60 GHz part stays open
       after three attempts.
     - sparam ``mu``, ``mu_band`` (pending).
   * - F2
     - The 2.5 fF tap of the same trial cut the detector's -10 dBm reading from 23.2 to 5.7 mV,
       under twice the offset's sigma.
     - medium
     - Four-instance followers (half the offset's sigma) behind an 8 fF tap: 6.3 mV at -10 dBm,
       0.40 V of reverse Vbe at 10 dBm.
     - det bench; det_idle ``det_offset`` (30 samples).
   * - F3
     - The 2 x 0.4 um rppd is 87 ohm with its heads, not 52 ohm.
     - low
     - 3 x 0.6 um, 75 ohm with its heads, and the comment gives that value.
     - reading; sparam bench.
   * - F4
     - At 10 dBm into 3:1 (ff_hot) the 2 um rppd carries 2.68 mA peak against 2.4 mA.
     - low
     - 3 um wide: 3.6 mA.
     - reading.

Review of the fourth cut as an integrator reads it
--------------------------------------------------

Read from main at d02686e: the model bench's records, the datasheet, the code and the documents.
Figures marked *sign-off* come from ``signoff run signoff/pa.toml`` on b34cf4e, with both drawn
blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - I1
     - The model's gain was 1 dB down at 10.29 dBm out at tt against the transistors' 4.9 dBm;
       the Rapp fit left 0.25 to 0.34 dB rms over the stepped levels and the small-signal gain
       0.3 to 0.6 dB under the transistors'. The datasheet's OP1dB was the model's.
     - high
     - A Rapp curve on a drooping drive, and an AM-PM term tied to the Rapp curve's compression so
       that the phase turns back where the transistors' does (doc/model.md). The bench prints the
       worst AM-AM and AM-PM error over every stepped level, and the datasheet's OP1dB and OIP3
       are the transistors', with the model's beside them.
     - model bench, rows ``model_am_am`` (0.074 dB at worst) and ``model_am_pm`` (1.51 degrees),
       ``model_pout_target`` (0.14 dB), five corners, sign-off.
   * - I2
     - No absolute maximum ratings and no reliability statement.
     - high
     - ``make rugged``: 6 dBm into 3:1 at eight phases, 2.625 V, every corner, against the
       breakdown minima; a ratings table in the datasheet, each limit with its run.
     - doc/rugged.md, rows ``rating_vcb`` and ``rating_vbe_rev`` (signoff/stress/pa_rating.toml).
   * - I3
     - Nothing on the networks outside the core: values, Q, DC resistance, placement.
     - medium
     - doc/networks.md, generated from the cells by ``make networks``.
     - tests/test_networks.py.
   * - I4
     - No pin positions, and only the core drawn.
     - medium
     - pa_det drawn (layout/pa_det.tcl) with its own configuration; LEF abstracts of both blocks
       from ``make layout``, checked by signoff; doc/pins.md from them (``make pins``).
     - ``signoff run signoff/pa_det.toml`` and ``signoff/pa_core.toml``: SIGNOFF PASS, lef
       checked; planted fault (a replica column on the detector's side) caught by LVS.
   * - I5
     - S-parameters only at 28 GHz: no Touchstone file, bandwidth or mu plot.
     - medium
     - ``make touchstone``: doc/touchstone/pa28_CORNER.s2p with a header naming the run, bands
       and mu in doc/integration-runs.md.
     - tests/test_touchstone.py; the run of b34cf4e.
   * - I6
     - No harmonics or supply current against drive.
     - low
     - ``make harmonics``, -20 to +10 dBm at every corner.
     - doc/integration-runs.md; the 10 dBm level is not converged (pending ``harmonics_10dbm``).
   * - I7
     - Nothing on pd's threshold, input current or on and off times.
     - medium
     - ``make pdtiming``: 5 us ramps for the threshold, 100 ps steps for the times. It found a band
       of pd, about 0.74 to 1.05 V, in which the bias relaxes on and off every 25 to 35 ns.
     - doc/integration-runs.md; the band stays open (pending ``pd_band``), and the datasheet asks
       for full-swing edges.
   * - I8
     - Nothing on the detector's response time or output impedance.
     - low
     - ``make dettiming``: 10 to 90 % on an RF step, and the impedance at det at DC and 10 MHz.
     - tests/test_timing.py; doc/integration-runs.md.
   * - I9
     - The plots show three corners of five without saying where the other two lie, and the
       temperature range is not said to be ambient or junction.
     - low
     - The datasheet says for each curve where ss_cold and ff_hot lie, and that -20 to 85 C is
       ambient, with the self-heating estimate beside the junction rating.
     - reading.
   * - I10
     - A mutant that drops the check of a short last two-tone level survived.
     - low
     - A test cuts the -20 dBm record 5 ps short and expects the refusal.
     - tests/test_twotone.py.
   * - I11
     - model/sweeps.py wrote about 300 lines of prose findings into doc/sweeps.md.
     - low
     - The script writes tables (doc/sweeps_tables.md) and plots only; the findings are written
       by hand.
     - reading; the last ``make sweeps`` was stopped unfinished (doc/sweeps.md).
   * - I12
     - benches/power.sp set f0 and vemf twice, in .param and in the control section.
     - low
     - Each is a .param, handed to the control section by .csparam (power, drive10, loops,
       pd_edge, rugged).
     - power bench at tt: 11.0186 dBm before and after.
   * - I13
     - The design notes carried figures of earlier sizings as if current (two instances, 5.3 %).
     - low
     - A table of the present sizes with their sign-off figures opens the notes; earlier sizes
       stay in the failure notes, marked as such.
     - reading.
   * - I14
     - SystemVerilog section labels not in capitals; ``make`` printed rows of about 200 columns
       under a heading that called the core extracted, with no word on "met on the schematic".
     - low
     - Labels in capitals; ``make`` prints one line a row of at most 120 columns
       (benches/typical_table.py) under a heading that says why signoff writes "on the
       schematic", and the README says it too.
     - tests/test_typical_table.py.

Findings while building the above:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - I15
     - With pa_det drawn, bd carries 10.2 fF of base track, and the detector's readings fell by
       27 to 37 % (3.9 mV at -10 dBm against an offset sigma of 3.5 mV).
     - medium
     - Tap 8 to 12.6 fF: 7.3 mV at -10 dBm at tt, 0.44 V of reverse Vbe at 10 dBm (ff_cold,
       ff_hot).
     - det, drive10 and det_idle benches, sign-off; row ``det_vbe_rev_drive10``.
   * - I16
     - The drawn detector keeps no device names, and the det bench then carried its own copy of
       pa28's netlist to meter the tap and the supply, the fault the six-copy finding named.
     - medium
     - pa28 holds two 0 V meters and the wires between its blocks; the det bench places pa28.
     - det bench: 125.9 uA at tt with both.
   * - I17
     - With both blocks drawn, `.ci/run` on a clean clone took 2095 s, over its 25 minutes: the
       detector's extraction (ten HBTs with the dummies, sixteen rppd pieces, 145 capacitors)
       makes each timepoint about 45 % dearer (power bench at tt: 166 s against 118 s).
     - high
     - Not mended: one-piece resistors in the drawing, or fewer model-bench runs at once, were
       not tried.
     - signoff/pending ``ci_time``.
   * - I18
     - The share row summed mirrored half cells sharing no node; the worst half read 11.80 %.
     - high
     - Each half cell's ballast 38 ohm; feed 350 ohm, coil 26 pH for ss_hot.
     - bias bench ``share``: 9.50 %, 30 samples.
   * - I19
     - pa28, the netlist the integrator places, held two ideal 0 V sources between its blocks,
       and no check read it.
     - low
     - Both removed; the det bench places pa_det beside the core on its own meters.
     - tests/test_pa28_netlist.py; det bench.
