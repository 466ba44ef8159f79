.subckt pa_det sense det det_ref vcc gnd idet idet_ref pd

* SHARED BASE BIAS
* The bases sit at about 0.68 vcc = 1.7 V, which leaves each emitter near 0.85 V (headroom for the
* sinks) and each follower's Vce about 1.65 V, inside the model's 0.4 to 2.0 V.
* The pd header (w/l 4/0.45) is 1.6 to 1.9 kohm on over the corners. That is 5 % of the top leg and
* common to both sides, and it sets mid about 30 mV lower. Off, it leaks under 20 pA at ff_hot.
XMh  top pd vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xrt  top mid gnd rppd w=0.5u l=62u            $ 32 kohm: with 68 kohm, 25 uA from vcc
Xrb  mid gnd gnd rppd w=0.5u l=132u           $ 68 kohm: divider ratio 0.68
Xcm  mid gnd cap_cmim w=18u l=18u             $ 0.5 pF: holds mid against the bases' RF, pole at 14 MHz

* DETECTOR SIDE
* The tap sets bd's swing against the base node's own capacitance, the followers' and about 10 fF
* of drawn base track. It is small so that the base's trough stays within 0.45 V of the held
* emitter at 10 dBm drive (ff_cold): a 10 fF tap on one follower reversed its Vbe by 1.62 V there,
* past BVebo. Each follower is four Nx=1 instances, which halves the offset's sigma against det_ref.
* Cost at tt (det bench, both blocks extracted): 0.005 dB of the output at +10 dBm and 126 uA.
Xct  sense bd cap_cmim w=2.9u l=2.9u          $ tap, 12.6 fF: about a third of the output swing at bd
Xrbd mid bd gnd rppd w=0.5u l=39u             $ 20 kohm: base feed, 44 times the tap's reactance
Xqda vcc bd idet gnd npn13G2 Nx=1             $ follower, four instances
Xqdb vcc bd idet gnd npn13G2 Nx=1
Xqdc vcc bd idet gnd npn13G2 Nx=1
Xqdd vcc bd idet gnd npn13G2 Nx=1
Xchd idet gnd cap_cmim w=8u l=8u              $ 100 fF hold: droops 18 mV a period at 50 uA
Xrfd idet det gnd rppd w=0.5u l=3.6u          $ 2 kohm: with the 1 pF ADC and 0.5 pF here, 3 ns (53 MHz)
Xcfd det gnd cap_cmim w=18u l=18u             $ 0.5 pF: takes the ripple's charge ahead of the ADC

* IDLE REPLICA
* The same devices and sizes. The replica's tap capacitor goes to ground, so its base sees the
* detector's capacitance and DC, and det - det_ref cancels Vbe over process, supply and temperature.
Xcr  br gnd cap_cmim w=2.9u l=2.9u            $ tap's twin to ground: the same base capacitance
Xrbr mid br gnd rppd w=0.5u l=39u             $ 20 kohm
Xqra vcc br idet_ref gnd npn13G2 Nx=1             $ replica follower, four instances
Xqrb vcc br idet_ref gnd npn13G2 Nx=1
Xqrc vcc br idet_ref gnd npn13G2 Nx=1
Xqrd vcc br idet_ref gnd npn13G2 Nx=1
Xchr idet_ref gnd cap_cmim w=8u l=8u          $ 100 fF hold
Xrfr idet_ref det_ref gnd rppd w=0.5u l=3.6u  $ 2 kohm
Xcfr det_ref gnd cap_cmim w=18u l=18u         $ 0.5 pF

* POWER-DOWN
* The followers' emitters are pulled down with pd, ahead of their bases (mid falls through 68 kohm
* and 0.5 pF). Left to the hold caps, idet stayed at 1.49 V for over 400 ns against 0 V at the
* base, beyond BVebo.
XMpdd idet pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdr idet_ref pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pa_det
