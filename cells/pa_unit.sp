* pa_unit: one unit cell of the power array, a cascode of npn13G2.
* Ports: b (common-emitter bases, RF in and bias), c (cascode collector),
*        e (ballast foot, to the array's common emitter), vcas (common-base bases), gnd (substrate).
* Quiescent 1.0 mA a cell (array of 4: 4 mA); rated drive 9.3 mA peak a cell (37 mA / 4).
*
* Common-emitter device: two npn13G2 Nx=3 instances in parallel (6 emitters):
*   - peak 9.3 mA / 6 = 1.55 mA an emitter, under the 2 mA budget and inside ic < 3 mA*Nx;
*     fT about 330 GHz there (npn13G2 at tt, Vce 1.2 V), 120 GHz at the quiescent 0.17 mA an emitter;
*   - two instances average two independent area draws: area sigma 10 % / sqrt(2) = 7.1 %.
.subckt pa_unit b c e vcas gnd
XqA mid b eb gnd npn13G2 Nx=3
XqB mid b eb gnd npn13G2 Nx=3
* Ballast: 65 ohm rppd (w 4 um, l 0.73 um; 260 ohm/sq body + two heads) drops 65 mV = 2.5 VT at 1 mA.
*   Cell current sigma = 7.1 % * VT / (VT + 65 mV + re 5 mV) = 1.9 %, under the 2.3 % that a worst
*   of 30 samples x 4 cells within 10 % needs (two instances make 2.5 VT enough; one would need 3.3).
*   Kept that small because its DC drop at rated drive (3.6 mA a cell: 0.23 V) comes off the trough.
*   4 um wide: 0.9 mA/um at rated drive.
XrE eb e gnd rppd w=4u l=0.73u
* Ballast bypass: 2.0 pF cap_cmim (36.5 x 36.5 um, 1.5 fF/um2): 2.8 ohm at 28 GHz against the 89 ohm,
*   so the current peaks see no ballast drop; R*C = 0.18 ns, so the class-AB DC shift settles
*   within a few RF periods.
XcE eb e cap_cmim w=36.5u l=36.5u
* Common-base device: one npn13G2 Nx=6, the same emitter count and current density as the
*   common-emitter pair; its area draw does not move the cell current (it passes alpha of it).
*   Its base is vcas, which the core decouples only partly so that it follows part of the swing.
XqC c vcas mid gnd npn13G2 Nx=6
* Estimated wire loads (first cut, before layout):
*   mid: 12 um strap between the two stacked devices, M1-M3 over substrate: 4 fF
cw_mid mid gnd 4f
*   eb: emitter strap of the two CE instances to the ballast and its bypass: 3 fF
cw_eb eb gnd 3f
.ends pa_unit
