// Known parameters for the model's tests: a negative VSAT puts |y| above it.
localparam real GAIN    = 3.16227766;   // small-signal voltage gain |y|/|x|, 10 dB
localparam real VSAT    = -1;           // saturated output amplitude, V peak into 50 ohm
localparam real P       = 2;            // Rapp smoothness
localparam real PHI_SAT = 0.3;          // AM-PM at saturation, rad
localparam real A_PHI   = 0.316227766;  // input amplitude at half of PHI_SAT, V peak (0 dBm)
