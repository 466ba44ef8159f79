pa28 power bench: 28 GHz, 2 dBm available from 50 ohm, 50 ohm load, large signal
.param f0=28e9 pin_dbm=2                           $ the control block's f0 and vemf are these
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 0.796 V peak: 2 dBm available from 50 ohm
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Bsrc emf 0 v = '{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
* The blocks of pa28, placed here rather than through it so that the drawn core is an instance of
* the deck: signoff finds xcore.xu1a.mid (xcore.xu1a_mid once extracted) only below such an instance.
Xin   rfin rfb 0 pa_inmatch
Xcore core_rfb core_emit core_coll vcc 0 pd idet idet_ref pa_core
Lrfb  rfb rfb_s {l_rfb_strap}
Rrfb  rfb_s core_rfb {r_rfb_strap}
Lemit core_emit emit_s {l_emit_strap}
Remit emit_s emit {r_emit_strap}
Lcoll core_coll coll_s {l_coll_strap}
Rcoll coll_s coll {r_coll_strap}
Xle   emit 0 coil_q15 l={l_emit}
Xout  coll rfout vcc 0 pa_outmatch
Xdet  rfout det det_ref vcc 0 idet idet_ref pd pa_det
Vld  rfout ld 0                       $ senses the load's current (positive into the load)
Rld  ld 0 50                          $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p

.control
set num_threads=1
* Newton tolerance 10x tighter than the default and LTE control at face value: with the defaults
* the error of each step accumulates, so Pout grew with every halving of the step.
option reltol=1e-4 trtol=1
let f0 = 28e9
let tper = 1/f0
let tsettle = 15n
let tstop = tsettle + 21*tper
let tmax = tper/100
let vemf = sqrt(8*50*1e-3*10^(2/10))
save v(rfout) i(vld) v(vcc) i(vvcc) v(det) v(det_ref) v(core_coll) v(idet) v(idet_ref)
+ v(xcore.xu1a.mid) v(xcore.xu1a.eb) v(xcore.xu2a.mid) v(xcore.xu2a.eb)
+ v(xcore.xu3a.mid) v(xcore.xu3a.eb) v(xcore.xu4a.mid) v(xcore.xu4a.eb)
+ v(xcore.xu4b.mid) v(xcore.xu4b.eb) v(xcore.xu3b.mid) v(xcore.xu3b.eb)
+ v(xcore.xu2b.mid) v(xcore.xu2b.eb) v(xcore.xu1b.mid) v(xcore.xu1b.eb)
+ v(xcore.vb) v(xcore.vcas) v(xcore.xbias.nb) v(xcore.xbias.pg) v(xcore.xbias.ne2)
+ v(xcore.xbias.x) v(xcore.xbias.ctn) v(xcore.xbias.y) v(xcore.xbias.nr) v(xcore.xbias.er)
+ v(xcore.xbias.vx)
tran 0.2p $&tstop $&tsettle $&tmax

* VCE OF EVERY HBT, WORST OF EACH ROLE
* The common-base collectors are read at the core's own port, inside the coll strap.
let ce1 = v(xcore.xu1a.mid) - v(xcore.xu1a.eb)
let ce2 = v(xcore.xu2a.mid) - v(xcore.xu2a.eb)
let ce3 = v(xcore.xu3a.mid) - v(xcore.xu3a.eb)
let ce4 = v(xcore.xu4a.mid) - v(xcore.xu4a.eb)
let ce5 = v(xcore.xu4b.mid) - v(xcore.xu4b.eb)
let ce6 = v(xcore.xu3b.mid) - v(xcore.xu3b.eb)
let ce7 = v(xcore.xu2b.mid) - v(xcore.xu2b.eb)
let ce8 = v(xcore.xu1b.mid) - v(xcore.xu1b.eb)
let vce_pk_ce_v = vecmax(ce1)
let vce_min_ce_v = vecmin(ce1)
foreach k 2 3 4 5 6 7 8
  let vce_pk_ce_v = max(vce_pk_ce_v, vecmax(ce$k))
  let vce_min_ce_v = min(vce_min_ce_v, vecmin(ce$k))
end
let cb1 = v(core_coll) - v(xcore.xu1a.mid)
let cb2 = v(core_coll) - v(xcore.xu2a.mid)
let cb3 = v(core_coll) - v(xcore.xu3a.mid)
let cb4 = v(core_coll) - v(xcore.xu4a.mid)
let cb5 = v(core_coll) - v(xcore.xu4b.mid)
let cb6 = v(core_coll) - v(xcore.xu3b.mid)
let cb7 = v(core_coll) - v(xcore.xu2b.mid)
let cb8 = v(core_coll) - v(xcore.xu1b.mid)
let vce_pk_cb_v = vecmax(cb1)
let vce_min_cb_v = vecmin(cb1)
foreach k 2 3 4 5 6 7 8
  let vce_pk_cb_v = max(vce_pk_cb_v, vecmax(cb$k))
  let vce_min_cb_v = min(vce_min_cb_v, vecmin(cb$k))
end
* bias block: Q1, Q2a-h, Qa, Qb, Qr, Qh, Qbl, Qd1, Qd2, Qs
let b1 = v(xcore.xbias.nb)
let b2 = v(xcore.xbias.pg) - v(xcore.xbias.ne2)
let b3 = v(xcore.xbias.x)
let b4 = v(xcore.xbias.ctn) - v(xcore.xbias.y)
let b5 = v(xcore.xbias.nr) - v(xcore.xbias.er)
let b6 = v(vcc) - v(xcore.vb)
let b7 = v(xcore.vb)
let b8 = v(idet)
let b9 = v(idet_ref)
let b10 = v(xcore.xbias.vx)
let bias_pk = max(max(max(vecmax(b1), vecmax(b2)), max(vecmax(b3), vecmax(b4))), max(max(vecmax(b5), vecmax(b6)), max(vecmax(b7), vecmax(b8))))
let vce_pk_bias_v = max(bias_pk, max(vecmax(b9), vecmax(b10)))
let bias_min = min(min(min(vecmin(b1), vecmin(b2)), min(vecmin(b3), vecmin(b4))), min(min(vecmin(b5), vecmin(b6)), min(vecmin(b7), vecmin(b8))))
let vce_min_bias_v = min(bias_min, min(vecmin(b9), vecmin(b10)))
* detector followers
let d1 = v(vcc) - v(idet)
let d2 = v(vcc) - v(idet_ref)
let vce_pk_det_v = max(vecmax(d1), vecmax(d2))
let vce_min_det_v = min(vecmin(d1), vecmin(d2))

let ddet = v(det) - v(det_ref)
meas tran det_v avg ddet from=$&tsettle to=$&tstop
echo "vce_pk_ce_v = $&vce_pk_ce_v"
echo "vce_min_ce_v = $&vce_min_ce_v"
echo "vce_pk_cb_v = $&vce_pk_cb_v"
echo "vce_min_cb_v = $&vce_min_cb_v"
echo "vce_pk_bias_v = $&vce_pk_bias_v"
echo "vce_min_bias_v = $&vce_min_bias_v"
echo "vce_pk_det_v = $&vce_pk_det_v"
echo "vce_min_det_v = $&vce_min_det_v"
echo "det_v = $&det_v"
echo "tstop_s = $&tstop"
echo "f0_hz = $&f0"
echo "vemf_v = $&vemf"
wrdata power.txt v(rfout) i(vld) v(vcc) i(vvcc)
.endc
.end
