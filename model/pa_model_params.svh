// Written by model/fit.py from the stepped-drive run at corner tt; not edited by hand.
localparam real GAIN     = 3.479146209;  // small-signal voltage gain |y|/|x|
localparam real VSAT     = 1.64235138;  // saturated output amplitude, V peak into 50 ohm
localparam real P        = 2.337359602;  // Rapp smoothness
localparam real DROOP    = 0.199508426;  // small-signal compression, fraction of the drive
localparam real A_DROOP  = 0.163568078;  // input amplitude at half of DROOP, V peak
localparam real PHI_SOFT = 0.1412509966;  // AM-PM of the Saleh term, rad
localparam real A_SOFT   = 0.221755118;  // input amplitude at half of PHI_SOFT, V peak
localparam real PHI_SAT  = -0.2707048118;  // AM-PM added in full saturation, rad
