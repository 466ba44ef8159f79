// Known parameters for the model's tests; not from a fit.
localparam real GAIN     = 3.16227766;     // small-signal voltage gain |y|/|x|, 10 dB
localparam real VSAT     = 1;              // saturated output amplitude, V peak into 50 ohm
localparam real P        = 2;              // Rapp smoothness
localparam real DROOP    = 0.1;            // small-signal compression, fraction of the drive
localparam real A_DROOP  = 0.1;            // input amplitude at half of DROOP, V peak (-10 dBm)
localparam real PHI_SOFT = 0.1;            // AM-PM of the Saleh term, rad
localparam real A_SOFT   = 0.316227766;    // input amplitude at half of PHI_SOFT, V peak (0 dBm)
localparam real PHI_SAT  = -0.2;           // AM-PM added in full saturation, rad
