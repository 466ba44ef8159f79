* EMITTER COIL
* Benches that place the blocks themselves take L_E from here.
.param l_emit=45p

* CORE STRAPS
* Magic extracts no inductance, so each RF strap of pa_core is placed at its port: the common lead
* in series with the tree's branches in parallel, from layout/straps.py (strip formula, drawn
* widths and lengths, the kit's typical thicknesses).
.param l_rfb_strap=57.7p r_rfb_strap=2.12    $ Metal3 tree 1 to 2.75 um wide, 67 um lead to the bottom edge
.param l_emit_strap=15.5p r_emit_strap=0.109 $ TopMetal1 and TopMetal2 tree 3 um wide, 4.5 um lead
.param l_coll_strap=73.8p r_coll_strap=0.257 $ TopMetal1 and TopMetal2 tree 3 um wide, 6 x 85 um lead to the top edge

.subckt pa28 rfin rfout vcc gnd pd det det_ref
Xin   rfin rfb gnd pa_inmatch                          $ DC block, L-match, stabiliser
Xcore core_rfb core_emit core_coll vcc gnd pd idet idet_ref pa_core   $ unit array, cascode, bias (drawn)
Lrfb  rfb rfb_s {l_rfb_strap}
Rrfb  rfb_s core_rfb {r_rfb_strap}
Lemit core_emit emit_s {l_emit_strap}
Remit emit_s emit {r_emit_strap}
Lcoll core_coll coll_s {l_coll_strap}
Rcoll coll_s coll {r_coll_strap}
Xle   emit gnd coil_q15 l={l_emit}                      $ emitter degeneration, sized for K at ff_cold
Xout  coll rfout vcc gnd pa_outmatch                   $ choke and T-match
Xdet  rfout det det_ref vcc gnd idet idet_ref pd pa_det  $ envelope detector tapped from the output
.ends pa28
