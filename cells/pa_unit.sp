.subckt pa_unit b c e vcas gnd

* COMMON-EMITTER SIDE
* A half cell: three Nx=1 instances, the kit's drawn device, each drawing its own area. A cell is
* two half cells placed mirror-wise about the array's centre, so its sigma is 10 % / sqrt(6) =
* 4.1 %, as before. Peak 1.7 mA an emitter at rated drive, under the 2 mA budget.
XqE1 mid b eb gnd npn13G2 Nx=1
XqE2 mid b eb gnd npn13G2 Nx=1
XqE3 mid b eb gnd npn13G2 Nx=1

* BALLAST
* 21.5 ohm drops 16 mV = 0.6 VT at the half cell's quiescent 0.72 mA. Its DC drop grows with the
* class-AB current and pulls the array towards class B: at 43 ohm the gain was 1 dB down at
* 4.9 dBm out. At 10.7 ohm the worst cell of 30 samples read 11.9 %, past the share row.
XrE eb e gnd rppd w=12u l=0.73u               $ 12 um wide for 1.75 mA DC at rated drive
XcE eb e cap_cmim w=15.6u l=42.7u             $ 1 pF bypass, 5.7 ohm at 28 GHz, RC 43 ps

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
