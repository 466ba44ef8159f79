.subckt pa_unit b c e vcas gnd

* COMMON-EMITTER SIDE
* A half cell, the array's unit: three Nx=1 instances, the kit's drawn device, each drawing its
* own area with 10 % sigma, so the half's area sigma is 5.8 %. Peak 1.7 mA an emitter at rated
* drive, under the 2 mA budget.
XqE1 mid b eb gnd npn13G2 Nx=1
XqE2 mid b eb gnd npn13G2 Nx=1
XqE3 mid b eb gnd npn13G2 Nx=1

* BALLAST
* 38 ohm drops 29 mV = 1.1 VT at the half cell's quiescent 0.76 mA, which divides the area
* spread by about 2: the worst half cell of 30 samples reads 9.7 % in current. 21.5 ohm left it
* at 12.4 %. The DC drop grows with the class-AB current and pulls the array towards class B,
* which costs the transistors' 1 dB point: 5.2 dBm at tt against 8.6 dBm at 21.5 ohm.
XrE eb e gnd rppd w=12u l=1.5u                $ 12 um wide for 1.75 mA DC at rated drive
XcE eb e cap_cmim w=15.6u l=42.7u             $ 1 pF bypass, 5.7 ohm at 28 GHz, RC 38 ps

* COMMON-BASE SIDE
* Each half cell ends the vcas feed in its own RC. XCcb is small on purpose: the bases then follow
* part of the collector swing and the stack shares it. 100 fF left the common-base HBT 3.2 V of
* Vce; 10 fF cost 0.6 dB of gain at ss_hot and 20 fF is the compromise.
XRd vcas cb gnd rppd w=1u l=7.5u              $ 2 kohm, DC feed, isolates cb from the vcas bus
XCcb cb gnd cap_cmim w=3.65u l=3.65u          $ 20 fF
XqC1 c cb mid gnd npn13G2 Nx=1
XqC2 c cb mid gnd npn13G2 Nx=1
XqC3 c cb mid gnd npn13G2 Nx=1
.ends pa_unit
