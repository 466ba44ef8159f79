// Written by model/fit.py from the stepped-drive run at corner tt; not edited by hand.
localparam real GAIN    = 3.215247617;  // small-signal voltage gain |y|/|x|
localparam real VSAT    = 1.818964829;  // saturated output amplitude, V peak into 50 ohm
localparam real P       = 1.377353464;  // Rapp smoothness
localparam real PHI_SAT = 0.2579501783;  // AM-PM at saturation, rad
localparam real A_PHI   = 0.4304846691;  // input amplitude at half of PHI_SAT, V peak
