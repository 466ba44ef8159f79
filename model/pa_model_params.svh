// Written by model/fit.py from the stepped-drive run at corner tt; not edited by hand.
localparam real GAIN     = 3.350262552;  // small-signal voltage gain |y|/|x|
localparam real VSAT     = 1.662326808;  // saturated output amplitude, V peak into 50 ohm
localparam real P        = 2.503954775;  // Rapp smoothness
localparam real DROOP    = 0.1409741698;  // small-signal compression, fraction of the drive
localparam real A_DROOP  = 0.150480326;  // input amplitude at half of DROOP, V peak
localparam real PHI_SOFT = 0.09578954942;  // AM-PM of the Saleh term, rad
localparam real A_SOFT   = 0.1749724828;  // input amplitude at half of PHI_SOFT, V peak
localparam real PHI_SAT  = -0.1644617318;  // AM-PM added in full saturation, rad
