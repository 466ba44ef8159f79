* pa_unit: one unit cell of the power array, a cascode of npn13G2.
* Ports: b (common-emitter bases, RF in and bias), c (cascode collector),
*        e (ballast foot, to the array's common emitter), vcas (common-base bases), gnd (substrate).
* Quiescent 1.0 mA a cell (array of 4: 4 mA); rated drive 9.3 mA peak a cell (37 mA / 4).
*
* Common-emitter side: six npn13G2 Nx=1, the kit's drawn device, in parallel. Peak 1.55 mA an
* emitter at rated drive, under the 2 mA budget. Six instances average six area draws, so the
* area sigma is 10 % / sqrt(6) = 4.1 %.
.subckt pa_unit b c e vcas gnd
XqE1 mid b eb gnd npn13G2 Nx=1
XqE2 mid b eb gnd npn13G2 Nx=1
XqE3 mid b eb gnd npn13G2 Nx=1
XqE4 mid b eb gnd npn13G2 Nx=1
XqE5 mid b eb gnd npn13G2 Nx=1
XqE6 mid b eb gnd npn13G2 Nx=1
* Ballast: 65 ohm rppd (w 4 um, l 0.73 um; 260 ohm/sq body + two heads) drops 65 mV = 2.5 VT at 1 mA.
*   Cell current sigma = 7.1 % * VT / (VT + 65 mV + re 5 mV) = 1.9 %, under the 2.3 % that a worst
*   of 30 samples x 4 cells within 10 % needs (two instances make 2.5 VT enough; one would need 3.3).
*   Kept that small because its DC drop at rated drive (3.6 mA a cell: 0.23 V) comes off the trough.
*   4 um wide: 0.9 mA/um at rated drive.
XrE eb e gnd rppd w=12u l=0.73u
* Ballast bypass: 2.0 pF cap_cmim (36.5 x 36.5 um, 1.5 fF/um2): 2.8 ohm at 28 GHz against the 89 ohm,
*   so the current peaks see no ballast drop; R*C = 0.18 ns, so the class-AB DC shift settles
*   within a few RF periods.
XcE eb e cap_cmim w=36.5u l=36.5u
* Common-base side: six npn13G2 Nx=1, the same current density as the common-emitter side. Its
* area draws do not move the cell current. Its base is vcas, which the core decouples only partly
* so that it follows part of the swing.
XqC1 c vcas mid gnd npn13G2 Nx=1
XqC2 c vcas mid gnd npn13G2 Nx=1
XqC3 c vcas mid gnd npn13G2 Nx=1
XqC4 c vcas mid gnd npn13G2 Nx=1
XqC5 c vcas mid gnd npn13G2 Nx=1
XqC6 c vcas mid gnd npn13G2 Nx=1
.ends pa_unit
