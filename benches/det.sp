pa28 detector bench: det - det_ref against the 28 GHz level at rfout, the core idle
.include cells/pa_core.sp
.include cells/pa_det.sp
.param f0=28e9

* CORE, ENABLED AND IDLE
* The core is placed for its detector sinks, the PTAT mirrors in pa_bias. Its RF ports sit at the
* DC that pa28 gives them: coll at vcc (the choke drops about 1 mV), emit at gnd, and rfb on the
* core's own feed, as behind the input match's DC block.
Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low by the transceiver's CMOS driver
Rpd  pdd pd 1k
Xcore rfb 0 vcc vcc 0 pd idet idet_ref pa_core

* DETECTOR ON ITS METERS
* pa28 holds no meter, so the detector is placed here with pa28's wires to it: the tap's 1 fF stub
* from rfout and the 3 fF routes to the core's sinks. Vsense meters the tap's current from rfout
* and Vdet the detector's supply.
Vsense rfout sense 0
Vdet   vcc vcc_det 0
cw_sense sense 0 1f
cw_idet  idet 0 3f
cw_idr   idet_ref 0 3f
Xdet sense det det_ref vcc_det 0 idet idet_ref pd pa_det
Cdet det 0 1p                         $ the ADC's inputs
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f

* RF AT RFOUT
* An ideal source sets the peak at rfout, so each level is exactly the power that this peak
* delivers into 50 ohm. Driving the idle amplifier's output from a 50 ohm source instead gave
* 0.37 dB less than aimed at +10 dBm (schematic core): its collector clamps under the reverse drive.
* Levels: none to 10 ns, then -10 dBm (0.1 V peak) up 5 dB every 25 ns to +10 dBm (1 V), 0.5 ns
* ramps. det - det_ref is averaged over the last 5 ns of each level, where it lies within 0.3 %
* of its final value (filter about 4 ns).
Vamp amp 0 pwl(0 0  10n 0  10.5n 0.1  35n 0.1  35.5n 0.17783  60n 0.17783  60.5n 0.31623
+ 85n 0.31623  85.5n 0.56234  110n 0.56234  110.5n 1.0  135n 1.0)
Brf  emf 0 v = 'v(amp)*sin(2*3.141592653589793*{f0}*time)'
Vac  rfout emf dc 0 ac 1

.control
set num_threads=1
save v(rfout) v(det) v(det_ref) i(vsense) i(vdet)

* DETECTOR CURRENT FROM VCC, IDLE
op
rusage time
let idet_ua = 1e6*i(vdet)
echo "idet_ua = $&idet_ua"

* TAP LOSS, SMALL SIGNAL
* The loss is the power the tap takes against the power of the same peak in the 50 ohm load.
ac lin 1 28e9 28e9
rusage time
let vtap = v(rfout)
let itap = i(vsense)
let ptap = 0.5*(real(vtap)*real(itap) + imag(vtap)*imag(itap))
let tap_loss_db = 10*log10(1 + ptap/(mag(vtap)^2/100))
echo "tap_loss_db = $&tap_loss_db"

* TRANSFER CURVE
* A step of a twelfth of a period: halving it moved no reading by more than 0.3 %.
tran 0.2p 135n 0 3p
rusage time trantime tranpoints
let dd = v(det) - v(det_ref)
let prf = v(rfout)*i(vsense)
meas tran d_m10 avg dd from=30n to=35n
meas tran d_m5 avg dd from=55n to=60n
meas tran d_0 avg dd from=80n to=85n
meas tran d_p5 avg dd from=105n to=110n
meas tran d_p10 avg dd from=130n to=135n
meas tran ptap_p10 avg prf from=130n to=135n
let det_mv_m10 = 1e3*d_m10
let det_mv_m5 = 1e3*d_m5
let det_mv_0 = 1e3*d_0
let det_mv_p5 = 1e3*d_p5
let det_mv_p10 = 1e3*d_p10
let tap_loss_p10_db = 10*log10(1 + ptap_p10/10m)
echo "det_mv_m10 = $&det_mv_m10"
echo "det_mv_m5 = $&det_mv_m5"
echo "det_mv_0 = $&det_mv_0"
echo "det_mv_p5 = $&det_mv_p5"
echo "det_mv_p10 = $&det_mv_p10"
echo "tap_loss_p10_db = $&tap_loss_p10_db"
.endc
.end
