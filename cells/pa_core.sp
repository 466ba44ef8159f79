.subckt pa_core rfb emit coll vcc gnd pd idet idet_ref

* UNIT ARRAY
* Eight half cells of three emitters, each its own ballasted unit (pa_unit), drawn as mirrored
* pairs Xuka and Xukb on either side of the reference column: 6.1 mA quiescent at tt.
Xu1a rfb coll emit vcas gnd pa_unit
Xu2a rfb coll emit vcas gnd pa_unit
Xu3a rfb coll emit vcas gnd pa_unit
Xu4a rfb coll emit vcas gnd pa_unit
Xu4b rfb coll emit vcas gnd pa_unit
Xu3b rfb coll emit vcas gnd pa_unit
Xu2b rfb coll emit vcas gnd pa_unit
Xu1b rfb coll emit vcas gnd pa_unit

* BIAS
Xbias vb vcas idet idet_ref vcc gnd pd pa_bias
* The feed's DC drop under drive self-biases the array too: 584 ohm held ss_hot 0.2 dB under
* 350 ohm, and 300 ohm takes more drive than it gives back.
XRf vb rfb gnd rppd w=1u l=1.09u              $ 350 ohm

* DECOUPLING
* vcas carries the buffer's output pole and the RF that the eight XRd let through.
XCcas vcas gnd cap_cmim w=25.8u l=25.8u       $ 1 pF
XCvcc vcc gnd cap_cmim w=63u l=63u            $ 6 pF
.ends pa_core
