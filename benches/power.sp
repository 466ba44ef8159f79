pa28 power bench: 28 GHz, 2 dBm available from 50 ohm, 50 ohm load, large signal
* The source's amplitude ramps over 0.5 ns; about 25 ns settle the class-AB DC shift (the bias
* network's and the decoupling's time constants), then 20 whole periods are measured.
* Writes power.txt (v(rfout), the load's current, v(vcc), i(vvcc)) for benches/power_post.py,
* which takes the fundamental by integration over real time (meas/power.py).
.param f0=28e9 pin_dbm=2                           $ the control block's f0 and vemf are these
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 0.796 V peak: 2 dBm available from 50 ohm
.include cells/pa_core.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Bsrc emf 0 v = '{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
* The blocks of pa28, placed here rather than through it so that the drawn core is an instance of
* the deck: signoff finds xcore.xu1.mid (xcore.xu1_mid once extracted) only below such an instance.
Xin   rfin rfb 0 pa_inmatch
Xcore rfb emit coll vcc 0 pd idet idet_ref pa_core
Xle   emit 0 coil_q15 l=45p
Xout  coll rfout vcc 0 pa_outmatch
Xdet  rfout det det_ref vcc 0 idet idet_ref pa_det
Vld  rfout ld 0                       $ senses the load's current (positive into the load)
Rld  ld 0 50                          $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p

.control
set num_threads=1
let f0 = 28e9
let tper = 1/f0
let tsettle = 25n
let tstop = tsettle + 20*tper
let tmax = tper/50
let vemf = sqrt(8*50*1e-3*10^(2/10))
save v(rfout) i(vld) v(vcc) i(vvcc) v(det) v(det_ref) v(coll) v(xcore.xu1.mid) v(xcore.xu1.eb)
tran 0.2p $&tstop 0 $&tmax
* Vce of each HBT role over the measured periods (review R2), unit cell 1: the cells are
* alike but for mismatch, which the bias bench judges
let vce_ce = v(xcore.xu1.mid) - v(xcore.xu1.eb)
let vce_cb = v(coll) - v(xcore.xu1.mid)
meas tran vce_pk_ce_v max vce_ce from=$&tsettle to=$&tstop
meas tran vce_min_ce_v min vce_ce from=$&tsettle to=$&tstop
meas tran vce_pk_cb_v max vce_cb from=$&tsettle to=$&tstop
meas tran vce_min_cb_v min vce_cb from=$&tsettle to=$&tstop
let ddet = v(det) - v(det_ref)
meas tran det_v avg ddet from=$&tsettle to=$&tstop
echo "vce_pk_ce_v = $&vce_pk_ce_v"
echo "vce_min_ce_v = $&vce_min_ce_v"
echo "vce_pk_cb_v = $&vce_pk_cb_v"
echo "vce_min_cb_v = $&vce_min_cb_v"
echo "det_v = $&det_v"
echo "tstop_s = $&tstop"
echo "f0_hz = $&f0"
echo "vemf_v = $&vemf"
wrdata power.txt v(rfout) i(vld) v(vcc) i(vvcc)
.endc
.end
