.subckt pa_bias vb vcas idet idet_ref vcc gnd pd

* PD INVERTER
XMpi pdb pd vcc vcc sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMni pdb pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PTAT CORE
* dVbe = VT ln 8 = 53.7 mV at 300 K over 2.15 kohm gives 25 uA a branch.
* HV-PMOS mirror, w/l 4/1, |Vgs| about 1.2 V at 25 uA. The gates are small on purpose, because pg
* carries the gates of M1 to M4 and Ms. The loop still settles with a 2.5 to 3.1 ns time constant.
XM1 nb pg vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 pg pg vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Q1: one Nx=1 HBT, diode-connected; its node nb also biases the npn sinks below (same Nx=1 density).
XQ1 nb nb gnd gnd npn13G2 Nx=1
* Q2: eight Nx=1 HBTs, each its own instance (eight area draws average to 3.5 % sigma).
XQ2a pg nb ne2 gnd npn13G2 Nx=1
XQ2b pg nb ne2 gnd npn13G2 Nx=1
XQ2c pg nb ne2 gnd npn13G2 Nx=1
XQ2d pg nb ne2 gnd npn13G2 Nx=1
XQ2e pg nb ne2 gnd npn13G2 Nx=1
XQ2f pg nb ne2 gnd npn13G2 Nx=1
XQ2g pg nb ne2 gnd npn13G2 Nx=1
XQ2h pg nb ne2 gnd npn13G2 Nx=1
* R: 2.13 kohm rppd (w 1 um, l 8 um).
XRp ne2 gnd gnd rppd w=1u l=8u
* pd: pg to vcc (PMOS off) and nb to gnd (HBTs and sinks off).
XMpd1 pg pdb vcc vcc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd2 nb pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP
* With no current in the core, Mw holds su low and Msu pushes current into nb. Once the core runs,
* Ms (a 25 uA copy) outpulls Mw (8 uA at Vgs = vcc, w/l 0.35/10) and su rises to vcc, which turns
* Msu off. It acts at DC, and no operating point without current is left.
XMs su pg vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMw su pdb gnd gnd sg13_hv_nmos w=0.35u l=10u as=0.12p ad=0.12p ps=1.38u pd=1.38u
* Msu: w/l 1/1, about 50 uA into nb at Vgs = vcc: Q2 then pulls pg down within a few ns.
XMsu nb su vcc vcc sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pd: su to vcc, so that Msu stays off while Mw is off.
XMpu su pdb vcc vcc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CTAT CURRENT
* Vbe/R3, slaved to the PTAT core, which spares it a start-up of its own.
* M4 (25 uA copy) biases Qa; Qb holds Qa's Vbe across R3 and sinks Vbe/R3 into the M5 diode.
XM4 x pg vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQa x y gnd gnd npn13G2 Nx=1
XQb ctn x y gnd npn13G2 Nx=1
* R3: 7.0 kohm rppd (w 1 um, l 27 um): 0.74 V / 7.0 k = 105 uA at typical.
XR3 y gnd gnd rppd w=1u l=27u
* M5/M6: HV-PMOS mirror, M5 w/l 22/1 for 105 uA; the width keeps ctn high enough for Qb's Vce.
* M6 copies two thirds of it (70 uA).
XM5 ctn ctn vcc vcc sg13_hv_pmos w=22u l=1u as=7.48p ad=7.48p ps=44.68u pd=44.68u
XM6 nr ctn vcc vcc sg13_hv_pmos w=14.7u l=1u as=5.0p ad=5.0p ps=30.08u pd=30.08u
* pd: x to gnd (Qb off), ctn to vcc (M5, M6 off).
XMpd3 x pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd4 ctn pdb vcc vcc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PTAT PART OF THE REFERENCE
* The reference is 210 uA PTAT and 70 uA Vbe/R (280 uA at tt). The PTAT weight makes the array's
* gm fall less at ss_hot. The array's quiescent current is 5.4 to 7.0 mA over the corners.
* M3 = 8.4 x M1 (210 uA).
XM3 nr pg vcc vcc sg13_hv_pmos w=33.6u l=1u as=11.42p ad=11.42p ps=67.88u pd=67.88u

* BETA-HELPER MIRROR
* The reference cell copies one emitter of the array's 24.
* Qr: npn13G2 Nx=1 at 280 uA, the unit cell's current density.
XQr nr vb er gnd npn13G2 Nx=1
* Rr: a half cell's ballast scaled by 3 in width (w 12/3 um) and trimmed in length (1.41 against
* 1.5 um): 108 ohm, so that the 350 ohm feed's smaller drop leaves iq under 7 mA at tt.
XRr er gnd gnd rppd w=4u l=1.41u
* Qh: the helper; its emitter is vb. Cc on nr sets the mirror loop's dominant pole.
XQh vcc nr vb gnd npn13G2 Nx=1
XCc nr gnd cap_cmim w=8u l=8u
* Qbl: 50 uA sink on vb (two Nx=1 on nb), keeping the helper's output resistance near 0.5 kohm.
XQbla vb nb gnd gnd npn13G2 Nx=1
XQblb vb nb gnd gnd npn13G2 Nx=1
* pd: nr and vb to gnd.
XMpd5 nr pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd6 vb pd gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DETECTOR SINKS
* Two Nx=1 on nb a side, 50 uA each at typical (PTAT).
XQd1a idet nb gnd gnd npn13G2 Nx=1
XQd1b idet nb gnd gnd npn13G2 Nx=1
XQd2a idet_ref nb gnd gnd npn13G2 Nx=1
XQd2b idet_ref nb gnd gnd npn13G2 Nx=1

* VCAS
* A flipped voltage follower: Mf follows vg up by one |Vgs| onto vcas, and Mu sources whatever the
* common-base bases draw, so vcas holds within a few mV from idle to saturation. It sinks up to the
* 200 uA of the Qs sinks, enough for the bases' reverse current under overdrive.
* Reference: vr = 0.61 vcc + 0.39 |Vgs(Mr)|, about 2.05 V at tt, which puts the stack's middle
* node near vcc/2. Mr (22 uA) and Mf (200 uA) run at the same current density, so vcas = vr.
XRt vcc vr gnd rppd w=0.5u l=35.7u            $ 18.5 kohm
XMr vg vg vr vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRb vg nbot gnd rppd w=0.5u l=56u             $ 29 kohm, 17 uA in the string
XMcas nbot pdb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf vx vg vcas vcc sg13_hv_pmos w=36u l=1u as=12.24p ad=12.24p ps=72.68u pd=72.68u
* Mu has only 0.3 to 0.5 V of Vsd: at 60 um vcas still sagged 88 mV at ss_hot under 10 dBm of
* drive, where the common-base bases draw about 1 mA as they saturate.
XMu vcas vx vcc vcc sg13_hv_pmos w=120u l=0.45u as=40.8p ad=40.8p ps=240.68u pd=240.68u
* Qs: eight Nx=1 on nb, 200 uA at tt (PTAT), Mf's bias and the buffer's sink capability.
XQsa vx nb gnd gnd npn13G2 Nx=1
XQsb vx nb gnd gnd npn13G2 Nx=1
XQsc vx nb gnd gnd npn13G2 Nx=1
XQsd vx nb gnd gnd npn13G2 Nx=1
XQse vx nb gnd gnd npn13G2 Nx=1
XQsf vx nb gnd gnd npn13G2 Nx=1
XQsg vx nb gnd gnd npn13G2 Nx=1
XQsh vx nb gnd gnd npn13G2 Nx=1
* The loop's dominant pole is at vx; vcas carries its own 1 pF in pa_core. With 1 pF here the
* second pole (Mf's gm on the vcas cap) sat near crossover and a step overshot 30 to 43 %.
XCx vx gnd cap_cmim w=44.7u l=44.7u           $ 3 pF
* pd: Mu off, string and sinks off. Two long PMOS diodes in the vcc well then hold vcas at 1.4 to
* 1.55 V on 0.04 to 0.15 uA, so that neither HBT of the stack sees more than 2 V while off.
* Mxo is wide because it charges the 3 pF at vx: at 1 um the supply still drew 9 uA of that
* charge 50 ns after pd rose (ss_hot), where the off current is read.
XMxo vx pdb vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMha vcas vcas vcc vcc sg13_hv_pmos w=0.35u l=10u as=0.12p ad=0.12p ps=1.38u pd=1.38u
XMhb gnd gnd vcas vcc sg13_hv_pmos w=0.35u l=10u as=0.12p ad=0.12p ps=1.38u pd=1.38u
.ends pa_bias
