// Written by model/fit.py from the stepped-drive run at corner tt; not edited by hand.
localparam real GAIN     = 3.364340091;  // small-signal voltage gain |y|/|x|
localparam real VSAT     = 1.670539072;  // saturated output amplitude, V peak into 50 ohm
localparam real P        = 2.531401257;  // Rapp smoothness
localparam real DROOP    = 0.1415161473;  // small-signal compression, fraction of the drive
localparam real A_DROOP  = 0.1488380896;  // input amplitude at half of DROOP, V peak
localparam real PHI_SOFT = 0.0935775394;  // AM-PM of the Saleh term, rad
localparam real A_SOFT   = 0.1718285125;  // input amplitude at half of PHI_SOFT, V peak
localparam real PHI_SAT  = -0.1693826181;  // AM-PM added in full saturation, rad
