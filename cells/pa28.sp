* EMITTER COIL
* Benches that place the blocks themselves take L_E from here.
.param l_emit=45p

.subckt pa28 rfin rfout vcc gnd pd det det_ref
Xin   rfin rfb gnd pa_inmatch                          $ DC block, L-match, stabiliser
Xcore rfb emit coll vcc gnd pd idet idet_ref pa_core   $ unit array, cascode, bias (drawn)
Xle   emit gnd coil_q15 l={l_emit}                      $ emitter degeneration, sized for K at ff_cold
Xout  coll rfout vcc gnd pa_outmatch                   $ choke and T-match
Xdet  rfout det det_ref vcc gnd idet idet_ref pd pa_det  $ envelope detector tapped from the output
.ends pa28
