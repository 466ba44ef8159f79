.subckt pa_outmatch coll out vcc gnd

* SUPPLY FEED
* The choke also resonates most of the collector's capacitance, 36 fF of it from the drawn core.
Xch coll vcc coil_q15 l=276p                  $ +j49 ohm at 28 GHz, 0.28 ohm at DC
Xcd vcc gnd cap_cmim w=44.7u l=44.7u          $ 3.0 pF, -j1.9 ohm at 28 GHz

* T-MATCH
* Sized on the extracted core for a collector load of about 92 ohm in parallel with the choke's
* remainder. Higher loads gave more swing but lost it again in the network (1.05 dB at 105 ohm,
* 1.2 dB at 120 ohm against 0.94 dB) and pushed the cascode's Vce further out at ff_cold.
Xc1 coll t cap_cmim w=36.5u l=36.5u           $ 2.0 pF DC block, nearly a short at 28 GHz
Xlt t gnd coil_q15 l=611p                     $ shunt arm, +j107 ohm
Xc2 t out cap_cmim w=8.2u l=8.2u              $ 101 fF series arm, -j56 ohm

* ESTIMATED WIRE LOADS
cw_coll coll gnd 5f                           $ 40 um of TopMetal2 to the choke and C1
cw_t t gnd 3f                                 $ 20 um between C1, the shunt coil and C2
cw_out out gnd 5f                             $ 40 um to the output pad and the detector tap
.ends pa_outmatch
