// Written by model/fit.py from the stepped-drive run at corner tt; not edited by hand.
localparam real GAIN    = 3.376291186;  // small-signal voltage gain |y|/|x|
localparam real VSAT    = 1.5949893;  // saturated output amplitude, V peak into 50 ohm
localparam real P       = 1.451334719;  // Rapp smoothness
localparam real PHI_SAT = 0.1607664891;  // AM-PM at saturation, rad
localparam real A_PHI   = 0.1854546705;  // input amplitude at half of PHI_SAT, V peak
