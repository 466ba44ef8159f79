# Design notes

The present cut's sizes are tabled below with the figures they give, from the sign-off run of
bfd09b8 (`signoff run signoff/pa.toml`, both drawn blocks extracted, the networks around them as
schematics). Earlier sizes and their figures are kept only in the failure notes that follow,
each with its cause and fix. The layout's own failures are in layout-notes.md, the benches' in
bench-notes.md and the bias loops' in loop-notes.md.

## Sizes and what they give

| block | part | size | reason | figure (bfd09b8) |
|---|---|---|---|---|
| pa_unit | common-emitter HBTs | three Nx=1 a half cell, eight half cells | three area draws on the half's own ballast; 1.7 mA an emitter at rated drive, under 2 mA | share 9.50 % at tt, worst half cell of 30 samples |
| pa_unit | ballast XrE | 38 ohm (rppd 12/1.5 um) with a 1 pF bypass | 1.1 VT at quiescent current divides the half's area spread by about 2; its DC drop under drive pulls the array towards class B | op1db_tr 5.23 dBm at tt |
| pa_unit | cascode base | XRd 2 kohm, XCcb 20 fF | the bases follow part of the collector swing | vce_ratio 2.14 to 2.51 |
| pa_core | base feed XRf | 350 ohm | a smaller self-bias drop under drive; 300 ohm gave less at ss_hot | |
| pa_bias | reference | 210 uA PTAT (M3 33.6 um) with 70 uA Vbe/R (M6 14.7 um), Rr 108 ohm (rppd 4/1.41 um) | PTAT weight for the slow hot corner; Rr trimmed for iq under 7 mA with the 350 ohm feed | iq 6.95 mA at tt |
| pa_bias | vcas follower | Mu 120 um, Mf 36 um, sinks 8 x Qs, XCx 3 pF | headroom at 2.375 V | vcas moves 6 to 66 mV at 10 dBm drive |
| pa28 | emitter coil | 26 pH | the transducer gain that 9 dBm at ss_hot needs with the 38 ohm ballast | Pout 9.05 dBm, PAE 20.1 % at ss_hot |
| pa_inmatch | L-match and stabiliser | 320 pH shunt, 1 pF block, 60 ohm with 0.8 pF, 600 ohm with 0.1 pF, 4.3 ohm stopper | match with K above 1 at ff_cold | S11 at most -12.8 dB, K at least 1.51 |
| pa_outmatch | choke and T-match | 210 pH, 2 pF, 541 pH, 292 fF | 95 ohm at the core's coll port | Pout 9.05 to 12.11 dBm |
| pa_outmatch | damping branch | 75 ohm with 2 nH and 16 fF | damps the output port from 4 to 40 GHz | delta at most 0.740, mu_band 1.023 at worst (56 to 60 GHz) |
| pa_det | tap and followers | 12.6 fF, four Nx=1 a side | a third of the output swing at bd, reverse Vbe under 0.5 V at 10 dBm | 0.41 V at 10 dBm, 7.3 mV at -10 dBm, offset sigma 3.48 mV |

# Failures met, with cause and fix

Each note names the run that showed it and whether it ran on the schematic or on the extracted
core. Sizes and figures in a note are those of the cut that it names.

## Power bench convergence
- Pout moved with the power bench's step and did not converge. On the first-cut sizes with Nx=1
  devices (schematic, tt, the power deck run by hand in a scratch folder with the step changed),
  trapezoidal integration gave 8.12, 8.21, 8.39, 8.56 and 8.37 dBm at a fiftieth, hundredth,
  two-hundredth, four-hundredth and eight-hundredth of a period, and gear 8.07, 8.17 and 8.30 dBm
  at the first three. The dependence stayed with the detector removed, the bias block replaced by
  ideal sources, every rppd and cap_cmim replaced by an ideal part, and the emitter coil shorted:
  it lives in the driven HBTs. Cause: ngspice's default Newton tolerance (reltol 1e-3) lets each
  step's error through, and the error adds up with the number of steps. Tightening the truncation
  control alone (trtol 1) changed nothing. Fix: reltol 1e-4 and trtol 1. Pout then read 8.101,
  8.106 and 8.106 dBm at a twenty-fifth, hundredth and two-hundredth of a period, and reltol 1e-5
  gave 8.105, 8.105 and 8.106 dBm at a fiftieth, hundredth and four-hundredth. At reltol 1e-4 a
  four-hundredth drifts again (8.178 dBm), so the bench stays at a hundredth.
- The slow mode of the first cut's supply current (about 15 MHz) was the same numerical drift.
  With the tightened tolerance at ss_hot, the twenty-period windows from 10 to 45 ns agreed within
  0.002 dB (6.059 to 6.061 dBm) and their supply power within 0.02 mW. No loop of the circuit
  rings at that rate; the `loops` bench shows every bias loop well damped.
- The bench now settles 15 ns, measures 20 whole periods after it and runs at a hundredth of a
  period. On the extracted core (the power deck in scratch copies of the project, `signoff sim`,
  one with 81 periods, one at a two-hundredth of a period):

| corner | Pout, a hundredth | Pout, a two-hundredth | PAE, both | four 20-period windows |
|---|---|---|---|---|
| tt | 11.276 dBm | 11.285 dBm | 29.30 %, 29.39 % | 11.2760 to 11.2766 dBm |
| ss_hot | 9.517 dBm | 9.519 dBm | 22.22 %, 22.23 % | 9.5173 to 9.5177 dBm |

## Margin at every corner
- The first cut was gain-limited at the slow corners (6.29 dBm and 11.8 % at ss_hot, schematic).
  The emitter ballast and the base feed self-biased the array towards class B under drive, the
  quiescent current fell at ss_hot while gm per mA fell with temperature, and the Miller feedback
  of the loosely held vcas cost gain. Changes, each tried alone on the power deck at ss_hot in
  scratch copies (schematic, first-cut sizes otherwise): ballast 65 to 32 ohm +1.0 dB, reference
  x1.5 +0.8 dB, base feed 1.04 kohm to 520 ohm +0.2 dB, ballast 21.5 ohm +0.3 dB, a PTAT-weighted
  reference +0.1 dB, vcas decoupling 100 fF +0.4 dB. A reference x2 gave +0.7 dB but put iq past
  8 mA at tt, and six unit cells in place of four lost 2.5 dB at tt with the matches unchanged.
- Attempts on the output match, with estimated extraction loads at ss_hot (schematic): the first
  cut's T-match gave 7.03 dBm and a match for 92 ohm at the collector 8.29 dBm on the same core.
  With the later core, 92, 105 and 120 ohm gave 9.04, 9.05 and 8.98 dBm, the higher loads with up
  to 0.2 V more common-base swing. The network's loss grows with the load (0.94, 1.05 and 1.2 dB)
  and eats the extra swing, so 92 ohm was kept.
- The drawn core's collector carried 45 fF against the 15 fF estimated, and the first-cut match
  then gave 7.74 dBm at tt (extracted). Fix: the match resized to the extracted collector, the
  collector strap lightened to 36 fF and the choke retuned to 276 pH (9.43 to 9.52 dBm at ss_hot).
- With the 30 pH emitter coil tried for gain, the extracted core overdrove the fast corners (12.9
  dBm and a common-base Vce of 3.3 V at ff_cold) and the bias block's Qd went into reverse. Fix:
  45 pH again, which still left 9.5 dBm at ss_hot on that cut. The common-base Vce at the fast corners
  stays past 2 V: the gain at ff_cold is about 3 dB above ss_hot at the fixed 2 dBm drive, so
  the swing that holds 9 dBm at ss_hot is too much at ff_cold (pending `vce_range`).

## Safe and linear
The runs below are scratch stepped-drive transients (-20 to +10 dBm available, 10 ns for the first
level and 2 ns for each later one, 10 periods read, the model bench's method) of the extracted
core with the changed devices edited into its netlist, one run a corner. "Four-cell core" is the
extraction of the earlier floorplan, "half-cell core" that of the interleaved one.

- **Early compression.** The gain was 1 dB down at 4.7 dBm out at tt (four-cell core, as signed
  off). Each cause removed alone: no ballast (2 ohm) gave OP1dB 10.9 dBm, a 50 ohm base feed in
  place of 584 ohm made it worse (1.7 dBm, because the helper follower cannot sink and vb sagged
  from 0.85 to 0.70 V), and an ideal vcas gave no settled run at all (the common-base HBT took
  the whole swing and ngspice stopped at 6 dBm). Cause: the ballast's DC drop (31 to 83 mV from
  -20 to 2 dBm). Fix: the ballast a quarter of its value (0.3 VT at quiescent current), with Rr
  scaled alike; the worst cell of 30 samples then read 7.8 % on the schematic.
- **vcas.** The string sagged 0.29 V at 6 dBm because the common-base bases draw up to 0.5 mA of
  rectified current when their collector troughs near 0.2 V. A flipped follower (Mf, Mu) holds
  vcas within 10 mV up to 8 dBm at tt. With the eight sinks at 100 uA it rose 60 mV at ff_cold
  under overdrive, because the bases' current reverses by avalanche past 3 V of Vcb; the sinks
  are now 200 uA. Its loop first overshot 30 to 43 % (1 pF at vx and at vcas, phase margin 40
  degrees); 3 pF at vx gives 67 to 72 degrees in a schematic loop-gain run.
- **The swing split.** With a stiff vcas, the cascode-base capacitance decides how the stack
  shares the swing. On the four-cell core at tt, 2 dBm, 60 pH emitter coil: 100 fF on the bus
  gave common-base Vce 0.17 to 2.27 V and common-emitter 0.81 to 1.79 V; 50 fF 0.44 to 1.93 and
  0.69 to 1.88 V, with 1 dB less gain. On the half-cell core the same trade holds a half cell:
  100 fF left 3.16 V on the common-base HBT at tt, 10 fF gave 8.50 dBm and 18.7 % at ss_hot,
  15 fF 9.09 dBm and 21.8 %, and 20 fF with the base stopper below 8.84 dBm and 21.0 % (tt
  10.48 dBm, ff_cold 11.59 dBm, common-base Vce 0.17 to 2.74 V there). 20 fF is kept.
- **Output match.** The interleaved core's collector carries 71 fF with its lead, against 36 fF
  before, and the 69 pH collector strap sits between it and the match. The old match then gave
  7.96 dBm and 15.5 % at ss_hot. Fix: the match resized for 95 ohm at the core's coll port with
  the choke resonating about 140 fF there (choke 210 pH, shunt arm 541 pH, series arm 292 fF,
  0.64 dB of loss against 0.95 dB): 8.50 dBm and 18.7 % at ss_hot with 10 fF cascode-base caps,
  against 7.96 dBm and 15.5 % with the old match.
- **K at 60 GHz.** With the straps in the benches, K fell to 0.59 at 60 GHz at ff_cold (the
  signed-off bias, half-cell core). Setting the 57.5 pH base strap to 1 pH restored it, the
  emitter and collector straps did not. Fix: a 4.3 ohm base stopper in pa_inmatch (6 ohm with the
  strap's own 2 ohm): K 1.15 at ff_cold, for 0.4 dB of gain. 4 ohm in all left K at 0.98.
- **Gain spread.** S21 still runs from 7.3 dB (ss_hot) to 10.7 dB (ff_cold), and the output at
  rated drive from 8.8 to 11.6 dBm. Bias current is a weak handle in class AB: 30 % less current at
  ff_cold moved its output 0.28 dB, 30 % more at ss_hot 0.33 dB. A 60 pH emitter coil narrowed the
  spread from 3.1 to 2.6 dB (four-cell core) but left 8.4 dBm and 17.5 % at ss_hot.

- **mu.** mu is 1.0018 at 1 GHz at every corner, where the output port sees only the 292 fF
  series arm and is nearly lossless. Attempts (sparam runs of the half-cell core, scratch): a
  1.5 kohm shunt at the output lifted mu at 1 GHz to 1.07 but left 1.01 at 60 GHz at ff_cold and
  1.04 at 10.5 GHz at ss_hot, for 0.14 dB of output; the 6 ohm base stopper alone left the
  1 GHz figure; an 8 ohm stopper with the shunt gave 1.019 at ff_cold and cost 0.15 dB more. None
  was kept, since each cost output at ss_hot, where the margin was then 0.5 dB. The damping
  branch of the fourth cut took its place (Off-band damping).
- **Power-down.** Pulling every branch's base to ground leaves vcc across the collector and
  emitter of the bias block's HBTs (Qb, Qh, Q2, the vcas sinks): 2.38 to 2.63 V against the 2.0 V
  row. The stack itself now stays under 2 V, and the detector followers' reverse Vbe fell from
  0.81 to 0.15 V idle with their emitters pulled down. Over pd's rising edge under drive the
  detector follower still sees 0.60 V of reverse Vbe at ff_cold: the tap's RF rides on its base
  as the base falls.
- **Off current.** With the 3 pF at vx, the supply still drew 9 uA 50 ns after pd rose at ss_hot
  (the 1 um Mxo charging it). Mxo at 4 um: 2.3 uA.
- **Model fit.** With the stack sharing the swing the transistors' phase rises a few degrees and
  turns back; the saturating AM-PM then ended on its bound at ff_cold and the bench was refused.
  The AM-PM was then fitted up to the turning level; the present model follows the turn (Model,
  below). The stepped run at ss_cold
  stopped with 'timestep too small' at 10 dBm in a saturated common-base HBT. Gear integration
  passed there but stopped at 5 dBm at ff_hot. Ending the run at 8 dBm left the Rapp P at 0.84 at
  ff_hot, under 1, so the model's IM3 had no 3 dB/dB region and the bench was refused. Fix: the
  trapezoidal rule first, and the same run again with gear where it stalls.

- **Convergence on the third cut.** The power deck of the clean-clone run (9377cbe, tt) at a
  200th of a period instead of a hundredth read 10.197 dBm against 10.195 dBm and 26.23 % against
  26.26 % (extracted core, scratch copy of the run's deck): the step still moves Pout by far
  less than 0.05 dB.

- **Convergence on the fourth cut.** The power deck at a 200th of a period instead of a
  hundredth (tt, extracted core, `signoff sim` of a scratch copy on the sources of 634bcc8) read
  11.027 dBm against 11.019 dBm and 28.16 % against 28.14 %: the step moves Pout by 0.008 dB.

- **Convergence with both blocks drawn.** The power deck at a 200th of a period (tt, `signoff
  sim` of a scratch copy on the sources of a544061, both blocks extracted) read 10.9914 dBm
  against the sign-off run's 10.9902 dBm and 27.89 % against 27.89 %: 0.001 dB.

- **Convergence with the cells' halves joined.** The same scratch copy on the sources of df30e1c
  read 10.9742 dBm against the sign-off run's 10.9740 dBm (f9850ea) and 27.882 % against
  27.881 %: 0.0002 dB.

- **Convergence on the 38 ohm half cells.** The same scratch copy on the sources of b1c471a read
  10.7955 dBm against the sign-off run's 10.7941 dBm (bfd09b8) and 27.189 % against 27.190 %:
  0.0014 dB.

### Load line and stack height
Each HBT may use 0.4 to 2.0 V, the emitter node sits near 0.05 V and the collector's DC is vcc
less a few mV in the choke. The collector's peak swing is therefore at most vcc - 0.85 V (both
knees) and at most 4.05 V - vcc (both peaks): 1.525 V at ss_hot (2.375 V) and 1.425 V at ff_cold
(2.625 V). With 0.64 dB lost in the match, 9 dBm at ss_hot needs 9.2 mW at the collector.

| collector load | Vpk for 9 dBm at ss_hot | most output at ff_cold in the window | allowed spread |
|---|---|---|---|
| 95 ohm (present) | 1.32 V | 9.7 dBm | 0.7 dB |
| 70 ohm | 1.14 V | 11.0 dBm | 2.0 dB |
| three HBTs, 70 ohm | 1.14 V, over the 1.125 V allowed | 10.7 dBm | none |

A lower load trades gain for the window: at a fixed drive current the output falls by
10 log(70/95) = 1.3 dB, which the slow corners do not have. With the measured spread of 2.75 dB
neither two nor three HBTs hold the window, 9 dBm and 21 % at ss_hot together; a third HBT also
loses 0.4 V of trough at ss_hot. A third HBT was not built. The Vce rows stay open until the gain
spread itself is narrowed (pending `vce_range`, `gain_spread`).

On the fourth cut the load (95 ohm at the core's coll port) and the array (eight half cells of
three emitters) are kept, and the degeneration is chosen for the slow corner. 9 dBm at ss_hot
needs 1.32 V of collector peak there, inside the 1.525 V that its window allows, so the load
holds it once the gain is there. The gain was the limit: with 45 pH the transducer gain at rated
drive at ss_hot was 6.6 dB on the new drawing, and 9 dBm needs 7.0 dB. 32 pH gives 7.16 dB and
9.15 dBm, and the fast corners then swing past the window (12.35 dBm and 2.82 V on the
common-base HBT at ff_cold). The output at which the first HBT reaches 2.0 V is 6.1 dBm at
ff_cold and 9.0 dBm at ss_hot (doc/window.md), so a power control through the detector, not the
load, holds the fast corners.

## Slow-corner margin, stack share, detector junction and off-band damping
The runs below are `signoff sim` runs of scratch copies of the power, drive10, det and sparam decks
on the extracted core, one corner each, with the blocks around the core as schematics. The power
copy also printed each half cell's peak-to-peak Vce of both HBTs and the detector followers'
reverse Vbe, as the power bench now does.

- **Stack share against gain.** The cascode-base RC decides the split. On the floorplan of the
  third cut (ss_hot and ff_cold, 2 dBm):

  | XCcb | Vce ratio, ss_hot / ff_cold | Pout and PAE at ss_hot | S21 at ss_hot |
  |---|---|---|---|
  | 20 fF (kept) | 2.36 / 2.33 | 8.48 dBm, 19.6 % | 7.48 dB |
  | 14 fF | 2.01 / 2.02 | 8.03 dBm, 17.5 % | |
  | 10 fF | 1.69 / 1.77 | 7.52 dBm, 15.1 % | 6.24 dB |

  With 10 fF S22 at ss_hot fell from -9.1 to -11.9 dB. Once the bases follow the collector the
  common-base HBT's output conductance rises and takes current from the load, so a third attempt
  retuned the T-match around the 10 fF core (shunt arm 450 to 650 pH, series arm 234 to 360 fF):
  S21 at ss_hot stayed within 6.23 to 6.43 dB. A ratio of 1.3 would need the bases to float
  further still, and each step costs the slow corner about 0.5 dB, which the 8 dBm row does not
  have. 20 fF is kept and the row stays open (pending `vce_ratio`).
- **Slow-corner margin.** With the new drawing (straps read from the script, the collector's
  Via1 on the kit's bar, 76 fF at coll) ss_hot gave 8.59 dBm and 20.1 %. Attempts: a PTAT part of
  175 uA in place of 150 uA (iq 6.25 to 6.78 mA at tt) +0.14 dB; 210 uA PTAT with 70 uA Vbe/R at
  the same iq +0.03 dB more; vcas lowered by the string (mid 1.29 to 1.19 V at ss_hot) +0.07 dB
  but 2.72 V of common-base Vce at ff_cold, not kept. The emitter coil is the strong handle:
  38, 32 and 25 pH gave 8.99, 9.19 and 9.37 dBm at ss_hot with K at ff_cold 1.35, 1.43 and 1.48
  (the output's damping branch in place). 32 pH is kept: 9.19 dBm and 21.1 % at ss_hot, at the
  price of 12.37 dBm and 2.81 V of common-base Vce at ff_cold. An earlier trial of 30 pH had been
  turned back for that stress; the fast corners' swing is now left to the transceiver's power
  control through the detector, at the output recorded in doc/window.md.
- **vcas headroom.** At 60 um Mu ran out of Vsd at ss_hot and vcas sagged 88 mV at 10 dBm drive.
  At 120 um (twelve 10 um pieces in the drawing): 35 mV at ss_hot. The rows now read the eight
  cascode-base nodes behind their 2 kohm feeds, which still fall with the rectified base current
  of the saturating common-base HBTs (pending `vcas_sag`).
- **Detector junction.** The 10 fF tap on one follower reversed its Vbe by 0.60 V at rated drive
  and 1.62 V at 10 dBm (ff_cold), past BVebo's 1.0 V minimum. A 3.4 fF tap left 0.57 V at 10 dBm
  and a 2.5 fF tap 0.32 V, but cut the -10 dBm reading from 23 mV to 5.7 mV (det bench, tt), under
  twice the offset's sigma. Fix: each follower is four Nx=1 instances, which halves the offset's
  sigma, behind an 8 fF tap: 0.40 V at 10 dBm at ff_cold and ff_hot, 6.3 mV at -10 dBm.
- **Off-band damping.** Below the band C1 and the choke resonate near 7.8 GHz and short t, so
  the output port reflected fully from 5 to 15 GHz. A supply resistor cannot damp it, because
  the benches' vcc is an ideal source. A branch at the output port, 75 ohm in series with a tank
  open at 28 GHz, damps it. With a 2 nH and 16 fF tank mu rose to 1.08 and more from 1 to 40 GHz
  and |delta| fell from 0.985 to 0.73, but PAE at ss_hot fell 0.4 points, because the branch
  loads the second harmonic (0.26 points short of 21 % in a sign-off run). A 4 nH and 8 fF tank
  gave 9.19 dBm and 21.0 % at ss_hot, with mu at least 1.057 from 4 to 40 GHz, but in the
  sign-off run the model bench's stepped run at ss_hot stopped with 'timestep too small' at the
  ramp to 10 dBm after 3009 s of ngspice time, and the gear rerun did not finish within the
  command's time-out. The 2 nH tank is kept, and PAE at ss_hot stays 0.16 points short of 21 %
  (pending `pae_target`). A 1 nH tank cost 0.1 dB, and the same branch at t did nothing. From 45 to 60 GHz the port still reflects 0.95 to 0.96 behind C2, and mu stays 1.007
  (ff_cold) to 1.044 (ss_hot) at 60 GHz in those trial runs; the sign-off run of the kept branch
  gives 1.021 (ff_cold) to 1.041 (ss_hot) at 56 to 60 GHz. 6 and 8.6 ohm base stoppers with the branch moved it to
  1.018 and 1.023 at ff_cold for 0.25 and 0.6 dB of S21 (pending `mu`, `mu_band`).

## pa_unit, pa_bias, pa_core
- Start-up took 30 ns after enable. Cause: the PTAT mirror's gate node carried 112 um2 of HV-PMOS
  gate, discharged by the start-up's 10 uA alone. Fix: mirrors cut to w/l 4/1, start-up device
  widened to 1/1; the array now runs about 10 ns after pd falls (bias bench, tt).
- Off current read between -4 and +5 uA across mismatch samples. Cause: taken at one instant on
  the decoupling's ringing. Fix: averaged over 8 to 9.9 ns and 190 to 200 ns; reads 0.06 uA.
- With 1 pF on vcas the common-base device took nearly all the swing (Vce 0.16 to 2.18 V) and vcas
  sagged 0.2 V under drive. Cause: a hard RF ground at the common-base bases (review R2). Fix on the
  first cut: 70 fF, so the bases follow about 40 % of the collector swing, and Rtop 2.6 kohm. Each
  half cell now ends the vcas feed in its own 20 fF (Safe and linear).
- An 89 mV ballast cost 0.33 V of collector trough at rated drive. Cause: DC drop at the class-AB
  current. Fix on the first cut: each cell's common-emitter side was two instances (area sigma 7.1 %), so
  65 mV gave a cell sigma of 1.9 % and the worst of 30 samples 5.3 % (bias bench, tt). The present
  half cells hold three instances each behind 38 ohm (see the next note).
- A half cell of three emitters on its own 21.5 ohm ballast missed the share row: 11.80 % at
  sample 26 against 10 % (bias bench at tt, 30 samples, each of the eight ballast drops against
  their mean, extracted; the HBTs' currents read 12.37 % there). The bench had summed the two
  mirrored halves' drops before it took the worst, which read 7.16 %. Cause: three area draws of
  10 % sigma over 0.6 VT of ballast leave a half cell about 3.7 % sigma. Attempts, each on
  scratch copies of the extracted netlist with the eight halves kept unless named:
  - The ballast 32, 43 and 49 ohm with Rr scaled alike: 10.18, 8.61 (43 ohm drawn 6 um wide) and
    8.24 %, but Pout at ss_hot 8.95, 8.80 and 8.70 dBm against the 9 dBm target.
  - 43 ohm with the slow corner's gain bought back (base feed 434 ohm, XCcb 24 fF, emitter coil
    30 pH, Rr trimmed for iq 6.87 mA): 8.55 %, 9.06 dBm and 20.58 % at ss_hot, but the
    transistors' OP1dB at tt fell from 8.55 to 4.86 dBm (model bench) and vce_ratio rose to 2.64.
  - A fourth emitter in each half with the reference scaled by three quarters: 8.22 %, but
    7.07 dBm and 11.7 % at ss_hot with the matches unchanged.
  - The two halves of each cell joined at eb by a TopMetal2 track (commit 7d14792): 7.14 % read
    over four cells of six emitters, no other row moved. Taken back, because it made the pair the
    array's unit: a half of three, no longer on a ballast of its own, read up to 15.4 % from the
    mean half.
  Fix: the ballast 38 ohm (1.1 VT), with a 0 V meter in each ballast of a scratch copy to read
  the currents as well as the drops. 35 ohm read 9.74 % in drop but 10.11 % in current, 38 ohm
  9.37 and 9.72 %, 40 ohm 9.14 and 9.47 % (Rr scaled alike, base feed 584 ohm). At 38 ohm Pout at
  ss_hot fell to 8.85 dBm; the base feed and the emitter coil buy it back: 434 or 350 ohm with
  28 pH gave 9.03 and 9.06 dBm, 300 ohm 9.05 dBm, 350 ohm with 25 pH 9.12 dBm. On the drawing, the
  350 ohm feed's smaller drop lifted iq to 7.09 mA, over the 7 mA target, so Rr was trimmed to
  1.41 um (108 ohm): iq 6.94 mA, and ss_hot 9.02 dBm at 28 pH, 9.06 at 26 pH and 9.08 at 25 pH;
  26 pH is kept. Worst half cell 9.50 % at sample 26 in drop (sign-off run of
  bfd09b8), 9.67 % in current (scratch copy with meters). The larger DC drop under drive pulls
  the array towards class B: at tt the transistors' gain falls 1.19 dB by -3 dBm of drive, where it
  fell 0.87 dB on 21.5 ohm, and because the gain curve is nearly flat near its 1 dB point, their OP1dB at tt fell from
  8.57 to 5.23 dBm and OIP3 from 15.5 to 14.5 dBm (pending `op1db_tr`, `oip3_tr`).
- A PTAT-only reference moved the array current -23 % to +31 % over the corners, outside 0.75 to
  1.35. Fix: a Vbe/R current added to the PTAT current; 0.86 to 1.21 of typical (bias bench, five
  corners).
- The start-up device is not needed for start-up: the PTAT loop starts from leakage (loop gain near
  zero current is the 8:1 area ratio), and a DC operating point pushed toward zero still lands on
  the running state. Cutting it moves no row, so the planned fault "cut start-up device" would not
  be caught. Fix: the planted bias fault is the reference ballast Rr drawn with w and l exchanged,
  in the schematic and the layout; the bias bench's iq row reads 24.1 mA with it and 6.5 mA
  without it (tt, extracted core).

## pa_inmatch, pa_outmatch, load-pull
- The input match shorted the array's bias. Cause: the shunt coil sat after the DC block, taking
  rfb to 0.05 V through the stabiliser (1.3 mA instead of 4.5 mA in the sparam run). Fix: the shunt
  coil sits at `in`, ahead of the DC block.
- Short rppd resistors came out about 70 ohm high. Cause: 260 ohm/sq x l/w leaves out the contact
  heads. Fix: R = 257 l/w + 70/w (um), read off the kit's model at tt.
- K fell to 0.38 at 8 GHz at ff_cold with the L-match alone. Cause: both ports reflect almost fully
  there while the array still has gain. Fix: series 60 ohm rppd bypassed by 0.55 pF, a shunt
  600 ohm + 0.1 pF branch, small series capacitors as a high-pass, L_E 45 pH; K 1.28 at ff_cold
  (first cut; the present 26 pH gives K 1.51 there).
- The load-pull optimum found behind an ideal input match did not carry over: the real input
  network gives about 2 dB less drive and moves the optimum to higher R. Fix: the load-pull runs
  through cells/pa_inmatch.sp (`make loadpull`); the first cut's T-match kept the lower-loss
  target Z_coll = 35.8 + j43.3 ohm, since the higher-R optimum needed a network losing 0.9 to
  1.2 dB. On the second cut's extracted core its match gave 23.5 + j41.1 ohm, within
  0.04 dB and 0.9 points of PAE of the load-pull optimum (doc/loadpull.md).
- |delta| was 0.985 from 1 to 4 GHz (both ports nearly lossless there) against the design
  target of 0.9 at ff_cold. Fix: the output's damping branch (above); 0.79.
- Output power of the first cut (schematic): about 8.2 dBm and 18 % at tt, short at the slow
  corners. Attempts on the stabiliser then: bypass 0.45 pF gave K 1.68 at ff_cold and 7.8 dBm at
  tt, 0.7 pF 8.5 dBm and K 1.0, 0.55 pF with the T-match retargeted 8.2 dBm and K 1.28. The core's
  gain was the limit; the second cut's fixes are under "Margin at every corner".

## pa_det
- Drawn, the detector read 27 to 37 % less than its schematic (3.9 mV at -10 dBm at tt, against
  a 3.5 mV offset sigma). Cause: the base node bd carries 10.2 fF of drawn track beside the
  followers' own capacitance, so the 8 fF tap put less of the output swing on it. Fix: the tap
  grown to 12.6 fF, which brings bd's share back to about a third: 7.3 mV at -10 dBm at tt and
  0.44 V of reverse Vbe at 10 dBm at ff_cold and ff_hot (sign-off run of b34cf4e).
- With a 5 fF tap the -10 dBm reading was 12 mV against a 3.4 mV sigma offset between the two
  sides. Fix on the first cut: a 10 fF tap, 23 mV at -10 dBm, for 0.007 dB of output (the first
  cut's det_curve bench, ideal sinks). That tap reversed the follower's Vbe past BVebo at 10 dBm,
  and the present 8 fF tap on four followers a side replaced it (Detector junction, above).

## Power-down
- A slow ramp of pd (5 us) leaves the bias relaxing on and off every 25 to 35 ns while pd lies
  between about 0.74 and 1.05 V, at every corner (pd_timing bench on d02686e's circuit,
  doc/integration-runs.md). Cause: pd drives the bias block's switches directly, with no
  hysteresis, and the PTAT loop's start-up and the switches fight near the threshold. Not
  mended: an input with hysteresis is an architecture change that was not made in this cut. The
  datasheet asks for full-swing edges (pending `pd_band`).

## Measurements and benches
- twoport judged band coverage by the sweep's span alone, so points at 1 and 28 GHz "covered"
  27 GHz. Fix: near each band edge the neighbouring points may lie no further apart than the band
  is wide, and S11 is also taken at both edges, interpolated.
- On a grid of 20 points a period Pout read 0.6 % high: the trapezoid rule's own error. Fix: the
  power bench limits its step to a fiftieth of a period (about 0.13 %); the test uses that grid.
- `meas ... avg v(det,det_ref)` fails in ngspice 45. Fix: measure `let ddet = v(det) - v(det_ref)`.

## Model
- The stepped-drive run's last window ended at the stop time, and the record's time stamps,
  rounded on writing, ended a few femtoseconds before it, so the fit refused the record. Fix: the
  run stops one period after its last window.
- The OIP3 reading was first the mean over the whole 3 dB/dB region. On a known model whose
  region runs to -15 dBm a tone, the phase curve's fifth-order term lifted that mean 0.12 dB over
  the hand value. Fix: the intercept is read at the region's lowest three levels.
- One Rapp curve cannot follow both the slow gain droop of the class-AB array and its hard
  saturation: 0.3 dB rms over the 14 levels, and a model OP1dB 3.6 to 7.2 dB above the
  transistors' own 1 dB point (third cut). Fix: the Rapp curve is driven through a droop of
  Saleh's shape, and a second phase term follows the Rapp curve's compression (doc/model.md);
  0.074 dB and 1.51 degrees at worst over the stepped levels (sign-off run of b34cf4e).
- A trial fit on the schematic core gave a Rapp P of 0.49. With P under 1 the model's IM3 rises
  at 2P + 1 dB/dB at small signal, so no 3 dB/dB region exists and the OIP3 reading is refused
  and the bench fails. The extracted core gives P of 1.23 to 1.63 at the five corners.
