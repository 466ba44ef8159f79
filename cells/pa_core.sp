.subckt pa_core rfb emit coll vcc gnd pd idet idet_ref

* UNIT ARRAY
* Four cells of six emitters, each drawn as two halves on either side of the reference column:
* 5.7 mA quiescent at tt, about 14 mA DC and 40 mA peak at rated drive.
Xu1 rfb coll emit vcas gnd pa_unit
Xu2 rfb coll emit vcas gnd pa_unit
Xu3 rfb coll emit vcas gnd pa_unit
Xu4 rfb coll emit vcas gnd pa_unit

* BIAS
Xbias vb vcas idet idet_ref vcc gnd pd pa_bias
* The feed's DC drop under drive self-biases the array too: 1.04 kohm cost 0.2 dB at ss_hot.
XRf vb rfb gnd rppd w=1u l=2u                 $ 584 ohm, takes about 4 % of the drive

* DECOUPLING
* vcas carries the buffer's output pole and the RF that the eight XRd let through.
XCcas vcas gnd cap_cmim w=25.8u l=25.8u       $ 1 pF
XCvcc vcc gnd cap_cmim w=63u l=63u            $ 6 pF
.ends pa_core
