.subckt pa_unit b c e vcas gnd

* COMMON-EMITTER SIDE
* A half cell: three Nx=1 instances, the kit's drawn device, each drawing its own area. A cell is
* two half cells placed mirror-wise about the array's centre, so its sigma is 10 % / sqrt(6) =
* 4.1 %, as before. Peak 1.7 mA an emitter at rated drive, under the 2 mA budget.
XqE1 mid b eb gnd npn13G2 Nx=1
XqE2 mid b eb gnd npn13G2 Nx=1
XqE3 mid b eb gnd npn13G2 Nx=1

* BALLAST
* 43 ohm drops 31 mV = 1.2 VT at the half cell's quiescent 0.72 mA, as the 21.5 ohm of the whole
* cell did. A larger ballast self-biases the array towards class B under drive: 65 ohm a cell
* cost 1 dB at ss_hot.
XrE eb e gnd rppd w=6u l=0.73u                $ 6 um wide for 1.75 mA DC at rated drive
XcE eb e cap_cmim w=15.6u l=42.7u             $ 1 pF bypass, 5.7 ohm at 28 GHz, RC 43 ps

* COMMON-BASE SIDE
* Each half cell ends the vcas feed in its own RC, so that no base of the common-base row hangs
* on a long bus. The values are a starting point.
XRd vcas cb gnd rppd w=1u l=1u                $ 260 ohm
XCcb cb gnd cap_cmim w=8.2u l=8.2u            $ 100 fF
XqC1 c cb mid gnd npn13G2 Nx=1
XqC2 c cb mid gnd npn13G2 Nx=1
XqC3 c cb mid gnd npn13G2 Nx=1
.ends pa_unit
