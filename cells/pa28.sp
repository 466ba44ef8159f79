* pa28: the whole amplifier, 28 GHz single-stage class-AB cascode npn13G2 PA.
* Ports: rfin (50 ohm RF input), rfout (50 ohm RF output), vcc (2.5 V), gnd, pd (power-down,
* CMOS level in the vcc domain, active high), det and det_ref (envelope detector and its idle
* replica, to the transceiver's ADC).
* Included by the benches; its leaf cells come from the sign-off configuration, and pa_core
* (the drawn core) is included beside it.
.subckt pa28 rfin rfout vcc gnd pd det det_ref
Xin   rfin rfb gnd pa_inmatch                          $ DC block, L-match, stabiliser
Xcore rfb emit coll vcc gnd pd idet idet_ref pa_core   $ unit array, cascode, bias (drawn)
Xle   emit gnd coil_q15 l=45p                           $ emitter degeneration, sized for K at ff_cold
Xout  coll rfout vcc gnd pa_outmatch                   $ choke and two-capacitor T-match
Xdet  rfout det det_ref vcc gnd idet idet_ref pa_det   $ envelope detector tapped from the output
.ends pa28
