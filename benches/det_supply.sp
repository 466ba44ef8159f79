pa_det supply bench: the detector's current from vcc, enabled and idle
.param iref=25u

* SINKS
* pa_bias sinks each emitter node with two Nx=1 npn13G2 off the PTAT core's diode, 25 uA a
* branch. Here the diode is fed from an ideal 25 uA, so the figure is the detector's own at the
* core's nominal sink current.
Iref vcc nb {iref}
XQ1  nb nb 0 0 npn13G2 Nx=1
XQda idet nb 0 0 npn13G2 Nx=1
XQdb idet nb 0 0 npn13G2 Nx=1
XQra idet_ref nb 0 0 npn13G2 Nx=1
XQrb idet_ref nb 0 0 npn13G2 Nx=1

* DETECTOR
* The output is held at DC through the tap's 50 ohm load. pd is held low by the transceiver's CMOS
* driver. The ADC's inputs and their 150 um routes load det and det_ref.
Vvcc vcc 0 {vdd}
Vmeter vcc vdet 0
Vpd  pdd 0 0
Rpd  pdd pd 1k
Rout sense 0 50
Xdet sense det det_ref vdet 0 idet idet_ref pd pa_det
Cdet det 0 1p
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f

.control
set num_threads=1
save i(vmeter) v(det) v(det_ref)
* The operating point is taken from a transient, so a failed one cannot pass as settled.
tran 10p 200n 0 1n
rusage time trantime tranpoints
meas tran ivcc avg i(vmeter) from=150n to=200n
meas tran vdet avg v(det) from=150n to=200n
let ivcc_ua = 1e6*ivcc
echo "ivcc_ua = $&ivcc_ua"
echo "det_v = $&vdet"
.endc
.end
