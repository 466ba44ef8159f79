* coil_q15: lumped on-chip coil, Q = 15 at 28 GHz, with the metal's own DC resistance.
* The kit has no coil model for ngspice; this is the project's.
*   rdc: series resistance of the winding at DC (about 1 ohm per nH for a TopMetal2 spiral,
*        10 um wide, 3 um thick): the DC drop is the metal's, not wL/Q.
*   rp:  loss resistor across the inductance, sized so that the whole coil has Q = 15 at 28 GHz:
*        1/Q = rdc/(wL) + wL/rp  ->  rp = wL / (1/15 - rdc/(wL)).
.subckt coil_q15 p n l=0.5n
.param w0 = '2*3.14159265*28e9'
.param rdc = 'l*1e9'
.param rp = '(w0*l)/(1/15 - rdc/(w0*l))'
Rdc p m 'rdc'
L1 m n 'l'
Rp m n 'rp'
.ends coil_q15
