* pa_core: the power core, drawn as one block.
* Ports: rfb (array bases: RF input, DC-blocked by the input match; bias fed here inside the core),
*        emit (the array's common emitter; a degeneration coil goes from it to gnd outside),
*        coll (the cascode's common collector; the output match's choke goes from it to vcc),
*        vcc, gnd, pd (CMOS, high = off), idet, idet_ref (detector bias sinks).
* Four unit cells (24 emitters): 4 mA quiescent, about 12 mA DC and 37 mA peak at rated drive.
.subckt pa_core rfb emit coll vcc gnd pd idet idet_ref
* Unit cells, each its own instance (each draws its own mismatch).
Xu1 rfb coll emit vcas gnd pa_unit
Xu2 rfb coll emit vcas gnd pa_unit
Xu3 rfb coll emit vcas gnd pa_unit
Xu4 rfb coll emit vcas gnd pa_unit
Xbias vb vcas idet idet_ref vcc gnd pd pa_bias
* Base feed: 1.04 kohm rppd (w 0.5 um, l 2 um) from the helper's emitter onto the bases.
*   Against the array's input (tens of ohms after the match) it takes about 2 % of the drive;
*   the DC drop is 6 mV at rest and 25 mV at rated drive (base current 13 mA / 500).
XRf vb rfb gnd rppd w=1u l=2u
* vcas decoupling: 70 fF cap_cmim (6.8 x 6.8 um). With the common-base devices' Cbc and Cbe it sets
*   how far their bases follow the collector: a 28 GHz transient at 2 dBm available (tt, ideal
*   matches, 70 ohm at the collector) gave vcas 1.48..2.53 V for a collector of 0.91..3.50 V (40 %),
*   Vce of the common-emitter devices 0.46..1.73 V and of the common-base ones 0.35..1.80 V.
*   At 1 pF the common-base device took 0.16..2.18 V; at 50 fF the gain fell by 0.8 dB.
XCcas vcas gnd cap_cmim w=8.2u l=8.2u
* Supply decoupling on the core: 6 pF cap_cmim (63 x 63 um).
XCvcc vcc gnd cap_cmim w=63u l=63u
.ends pa_core
