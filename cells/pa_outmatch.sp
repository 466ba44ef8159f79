.subckt pa_outmatch coll out vcc gnd

* SUPPLY FEED
* The choke also resonates most of the collector's capacitance, 71 fF of it from the drawn core
* with its lead to the top edge.
Xch coll vcc coil_q15 l=210p                  $ +j37 ohm at 28 GHz, 0.21 ohm at DC
Xcd vcc gnd cap_cmim w=44.7u l=44.7u          $ 3.0 pF, -j1.9 ohm at 28 GHz

* T-MATCH
* Sized on the extracted core for 95 ohm at the core's own coll port, behind the 69 pH strap, with
* the choke resonating about 140 fF there. Higher loads gave more swing but lost it again in the
* network (1.05 dB at 105 ohm, 1.2 dB at 120 ohm against 0.94 dB on the first cut) and pushed the
* cascode's Vce further out at ff_cold. The larger series arm brings the loss to 0.64 dB.
Xc1 coll t cap_cmim w=36.5u l=36.5u           $ 2.0 pF DC block, nearly a short at 28 GHz
Xlt t gnd coil_q15 l=541p                     $ shunt arm, +j95 ohm
Xc2 t out cap_cmim w=13.95u l=13.95u          $ 292 fF series arm, -j19 ohm

* OFF-BAND DAMPING
* Below the band C1 and the choke resonate near 7.8 GHz and short t, so the output port was
* nearly lossless there (|S22| 0.99, mu 1.002 to 1.009 from 1 to 8 GHz). The tank is open at
* 28 GHz and elsewhere leaves the resistor on the port. It loads the second harmonic too, which
* costs 0.4 points of PAE at ss_hot. A 4 nH tank gave 0.2 points back, but the model bench's
* stepped run then stalled at 10 dBm at ss_hot.
Xrtr out tr gnd rppd w=3u l=0.6u              $ 75 ohm with its heads; 3.6 mA rating for 2.7 mA peak
Xltr tr gnd coil_q15 l=2n                     $ with Xctr, resonant at 28 GHz
Xctr tr gnd cap_cmim w=3.27u l=3.27u          $ 16 fF

* ESTIMATED WIRE LOADS
cw_coll coll gnd 5f                           $ 40 um of TopMetal2 to the choke and C1
cw_t t gnd 3f                                 $ 20 um between C1, the shunt coil and C2
cw_out out gnd 5f                             $ 40 um to the output pad and the detector tap
.ends pa_outmatch
