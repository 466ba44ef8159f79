.subckt coil_q15 p n l=0.5n
* The kit has no coil model for ngspice. rdc is the winding's resistance at DC, about 1 ohm per
* nH for a TopMetal2 spiral 10 um wide and 3 um thick, which makes the DC drop the metal's and not
* wL/Q. rp across the inductance sets the whole coil's Q to 15 at 28 GHz, from
* 1/Q = rdc/(wL) + wL/rp.
.param w0 = '2*3.14159265*28e9'
.param rdc = 'l*1e9'
.param rp = '(w0*l)/(1/15 - rdc/(w0*l))'
Rdc p m 'rdc'
L1 m n 'l'
Rp m n 'rp'
.ends coil_q15
