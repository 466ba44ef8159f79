* pa_outmatch: output network of pa28 at 28 GHz: supply choke with decoupling, and the
* two-capacitor T-match from 50 ohm to the load-pull optimum at the collector.
* Ports: coll (pa_core's cascode collector), out (50 ohm RF output), vcc, gnd.
* Target: Z_coll = 35.8 + j43.3 ohm at 28 GHz (load-pull grid point 90 + j20 ohm behind the 0.5 nH
*   choke, tt, 2 dBm, ideal input match). With cells/pa_inmatch.sp in front (doc/loadpull.md) the
*   power surface is flat within 0.2 dB from Z_coll 36 + j43 to 28 + j61 ohm; the higher-R points
*   need a higher-Q network (0.9 to 1.2 dB here against 0.69 dB), which gave less at the output.
*   Whole amplifier, tt, 2 dBm available (power bench, signoff run, schematic): 8.23 dBm, PAE 18.2 %.
* Z_coll in admittance is 88 ohm in parallel with +j73 ohm: the choke and the T-match's
*   inductive remainder resonate the collector capacitance; the T-match turns 50 ohm into
*   94 + j10 ohm, which in parallel with the choke is Z_coll. Loss 0.69 dB at 28 GHz from the coil
*   model (Q 15) and cap_cmim's 55 mohm (worked out on the lumped models; the choke's own loss is
*   included).
.subckt pa_outmatch coll out vcc gnd
* Choke, 0.45 nH (Q 15, +j79 ohm at 28 GHz, 0.45 ohm at DC: 6 mV at 13 mA): feeds the collector and
*   resonates part of its capacitance. DC drop is the metal's (coil_q15).
Xch coll vcc coil_q15 l=256p
* Supply decoupling at the choke's cold end, 3.0 pF cap_cmim (44.7 x 44.7 um): -j1.9 ohm at 28 GHz.
Xcd vcc gnd cap_cmim w=44.7u l=44.7u
* T-match, series arm at the collector: 0.673 pF cap_cmim (21.1 x 21.1 um), -j8.4 ohm; the DC
*   block between coll (vcc) and the shunt coil.
Xc1 coll t cap_cmim w=36.5u l=36.5u
* T-match, shunt arm: 475 pH coil (Q 15) to gnd, +j84 ohm.
Xlt t gnd coil_q15 l=611p
* T-match, series arm at the output: 107 fF cap_cmim (8.4 x 8.4 um), -j53 ohm.
Xc2 t out cap_cmim w=8.2u l=8.2u
* Estimated wire loads (first cut, before layout):
*   coll: 40 um of TopMetal2 from the core's collector strap to the choke and C1: 5 fF
cw_coll coll gnd 5f
*   t: 20 um between C1, the shunt coil and C2, TopMetal2: 3 fF
cw_t t gnd 3f
*   out: 40 um of TopMetal2 to the output pad and the detector tap: 5 fF
cw_out out gnd 5f
.ends pa_outmatch
