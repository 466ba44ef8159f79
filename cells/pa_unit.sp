.subckt pa_unit b c e vcas gnd

* COMMON-EMITTER SIDE
* Six Nx=1 instances, the kit's drawn device: each draws its own area, so the side's sigma is
* 10 % / sqrt(6) = 4.1 %. Peak 1.7 mA an emitter at rated drive, under the 2 mA budget.
XqE1 mid b eb gnd npn13G2 Nx=1
XqE2 mid b eb gnd npn13G2 Nx=1
XqE3 mid b eb gnd npn13G2 Nx=1
XqE4 mid b eb gnd npn13G2 Nx=1
XqE5 mid b eb gnd npn13G2 Nx=1
XqE6 mid b eb gnd npn13G2 Nx=1

* BALLAST
* 21.5 ohm drops 31 mV = 1.2 VT at the quiescent 1.43 mA, for a cell sigma of about 1.9 %. A
* larger ballast self-biases the array towards class B under drive: 65 ohm cost 1 dB at ss_hot.
XrE eb e gnd rppd w=12u l=0.73u               $ 12 um wide for 3.5 mA DC at rated drive
XcE eb e cap_cmim w=36.5u l=36.5u             $ 2 pF bypass, 2.8 ohm at 28 GHz, RC 43 ps

* COMMON-BASE SIDE
* vcas is decoupled only partly, so the bases follow part of the collector swing.
XqC1 c vcas mid gnd npn13G2 Nx=1
XqC2 c vcas mid gnd npn13G2 Nx=1
XqC3 c vcas mid gnd npn13G2 Nx=1
XqC4 c vcas mid gnd npn13G2 Nx=1
XqC5 c vcas mid gnd npn13G2 Nx=1
XqC6 c vcas mid gnd npn13G2 Nx=1
.ends pa_unit
