// Written by model/fit.py from the stepped-drive run at corner tt; not edited by hand.
localparam real GAIN    = 2.826641789;  // small-signal voltage gain |y|/|x|
localparam real VSAT    = 1.917176521;  // saturated output amplitude, V peak into 50 ohm
localparam real P       = 1.303188659;  // Rapp smoothness
localparam real PHI_SAT = 0.2358668721;  // AM-PM at saturation, rad
localparam real A_PHI   = 0.4266560971;  // input amplitude at half of PHI_SAT, V peak
