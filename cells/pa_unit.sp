.subckt pa_unit b c e vcas gnd

* COMMON-EMITTER SIDE
* Two halves of three Nx=1 instances, the kit's drawn device, each drawing its own area. The halves
* are drawn mirror-wise on either side of the reference column and share eb, so the cell is one
* ballasted unit of six area draws: sigma 10 % / sqrt(6) / (1 + 0.6) = 2.6 %, and the worst cell
* of 30 samples 7.14 %. A half of three on its own ballast, at the same drop, read 11.8 %. Peak
* 1.7 mA an emitter at rated drive, under the 2 mA budget.
XqE1a mida b eb gnd npn13G2 Nx=1
XqE2a mida b eb gnd npn13G2 Nx=1
XqE3a mida b eb gnd npn13G2 Nx=1
XqE1b midb b eb gnd npn13G2 Nx=1
XqE2b midb b eb gnd npn13G2 Nx=1
XqE3b midb b eb gnd npn13G2 Nx=1

* BALLAST
* 10.75 ohm, a 21.5 ohm piece under each half, drops 16 mV = 0.6 VT at the cell's quiescent
* 1.44 mA. Its DC drop grows with the class-AB current and pulls the array towards class B, so the
* share row is held by the cell's six draws and not by a larger drop. 43 ohm on a half of three met
* the row, but with the slow corner's gain bought back it took OP1dB at tt from 8.55 to 4.86 dBm.
XrEa eb e gnd rppd w=12u l=0.73u              $ 12 um wide for 1.75 mA DC at rated drive
XcEa eb e cap_cmim w=15.6u l=42.7u            $ 1 pF under its half, 5.7 ohm at 28 GHz, RC 43 ps
XrEb eb e gnd rppd w=12u l=0.73u
XcEb eb e cap_cmim w=15.6u l=42.7u

* COMMON-BASE SIDE
* Each half ends the vcas feed in its own RC. XCcb is small on purpose: the bases then follow part
* of the collector swing and the stack shares it. 100 fF left the common-base HBT 3.2 V of Vce;
* 10 fF cost 0.6 dB of gain at ss_hot and 20 fF is the compromise.
XRda vcas cba gnd rppd w=1u l=7.5u            $ 2 kohm, DC feed, isolates cba from the vcas bus
XCcba cba gnd cap_cmim w=3.65u l=3.65u        $ 20 fF
XqC1a c cba mida gnd npn13G2 Nx=1
XqC2a c cba mida gnd npn13G2 Nx=1
XqC3a c cba mida gnd npn13G2 Nx=1
XRdb vcas cbb gnd rppd w=1u l=7.5u
XCcbb cbb gnd cap_cmim w=3.65u l=3.65u
XqC1b c cbb midb gnd npn13G2 Nx=1
XqC2b c cbb midb gnd npn13G2 Nx=1
XqC3b c cbb midb gnd npn13G2 Nx=1
.ends pa_unit
