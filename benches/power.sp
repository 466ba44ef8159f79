pa28 power bench: 28 GHz, 2 dBm available from 50 ohm, 50 ohm load, large signal
.param f0=28e9 pin_dbm=2
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 0.796 V peak: 2 dBm available from 50 ohm
.csparam f0={f0}
.csparam vemf={vemf}
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Bsrc emf 0 v = '{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
Xdut rfin rfout vcc 0 pd det det_ref pa28
Vld  rfout ld 0                       $ senses the load's current (positive into the load)
Rld  ld 0 50                          $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f

.control
set num_threads=1
* Newton tolerance 10x tighter than the default and LTE control at face value: with the defaults
* the error of each step accumulates, so Pout grew with every halving of the step.
option reltol=1e-4 trtol=1
let tper = 1/f0
let tsettle = 15n
let tstop = tsettle + 21*tper
let tmax = tper/100
let tmeas = tstop - 20*tper

* PROBES
* The half cells are read under pa28 by their extracted names (xdut.xcore.xu1a_mid), because
* signoff renames a drawn cell's inner nets only below an instance that the deck itself places.
set cells = ( u1a u2a u3a u4a u4b u3b u2b u1b )
set mid = mid
set eb = eb
set units = ( )
foreach c $cells
  set units = ( $units xdut.xcore.x{$c}_ )
end
set saved = ( )
foreach u $units
  set saved = ( $saved $u$mid $u$eb )
end
save v(rfout) i(vld) v(vcc) i(vvcc) v(det) v(det_ref) v(xdut.core_coll) v(xdut.idet) v(xdut.idet_ref)
+ v(xdut.xdet.bd) v(xdut.xdet.br) $saved
+ v(xdut.xcore.vb) v(xdut.xcore.vcas) v(xdut.xcore.xbias_nb) v(xdut.xcore.xbias_pg)
+ v(xdut.xcore.xbias_ne2) v(xdut.xcore.xbias_x) v(xdut.xcore.xbias_ctn) v(xdut.xcore.xbias_y)
+ v(xdut.xcore.xbias_nr) v(xdut.xcore.xbias_er) v(xdut.xcore.xbias_vx)
tran 0.2p $&tstop $&tsettle $&tmax
rusage trantime tranpoints

* VCE OF EVERY HBT, WORST OF EACH ROLE
* The common-base collectors are read at the core's own port, inside the coll strap.
let vce_pk_ce_v = -1e3
let vce_min_ce_v = 1e3
let vce_pk_cb_v = -1e3
let vce_min_cb_v = 1e3
foreach u $units
  let ce = v($u$mid) - v($u$eb)
  let cb = v(xdut.core_coll) - v($u$mid)
  let vce_pk_ce_v = max(vce_pk_ce_v, vecmax(ce))
  let vce_min_ce_v = min(vce_min_ce_v, vecmin(ce))
  let vce_pk_cb_v = max(vce_pk_cb_v, vecmax(cb))
  let vce_min_cb_v = min(vce_min_cb_v, vecmin(cb))
end

* bias block: Q1, Q2a-h, Qa, Qb, Qr, Qh, Qbl, Qd1, Qd2, Qs
let b1 = v(xdut.xcore.xbias_nb)
let b2 = v(xdut.xcore.xbias_pg) - v(xdut.xcore.xbias_ne2)
let b3 = v(xdut.xcore.xbias_x)
let b4 = v(xdut.xcore.xbias_ctn) - v(xdut.xcore.xbias_y)
let b5 = v(xdut.xcore.xbias_nr) - v(xdut.xcore.xbias_er)
let b6 = v(vcc) - v(xdut.xcore.vb)
let b7 = v(xdut.xcore.vb)
let b8 = v(xdut.idet)
let b9 = v(xdut.idet_ref)
let b10 = v(xdut.xcore.xbias_vx)
let vce_pk_bias_v = vecmax(b1)
let vce_min_bias_v = vecmin(b1)
foreach k 2 3 4 5 6 7 8 9 10
  let vce_pk_bias_v = max(vce_pk_bias_v, vecmax(b$k))
  let vce_min_bias_v = min(vce_min_bias_v, vecmin(b$k))
end

* detector followers
let d1 = v(vcc) - v(xdut.idet)
let d2 = v(vcc) - v(xdut.idet_ref)
let vce_pk_det_v = max(vecmax(d1), vecmax(d2))
let vce_min_det_v = min(vecmin(d1), vecmin(d2))

* SWING OF EACH HALF CELL
* Peak to peak over the 20 periods that the post step measures, common-base against
* common-emitter; vce_ratio is the largest ratio of the eight.
let vce_pp_ce_v = 0
let vce_pp_cb_v = 0
let vce_ratio = 0
foreach c $cells
  let ce = v(xdut.xcore.x{$c}_mid) - v(xdut.xcore.x{$c}_eb)
  let cb = v(xdut.core_coll) - v(xdut.xcore.x{$c}_mid)
  meas tran pp_ce pp ce from=$&tmeas to=$&tstop
  meas tran pp_cb pp cb from=$&tmeas to=$&tstop
  echo "vce_pp_ce_{$c}_v = $&pp_ce"
  echo "vce_pp_cb_{$c}_v = $&pp_cb"
  let vce_pp_ce_v = max(vce_pp_ce_v, pp_ce)
  let vce_pp_cb_v = max(vce_pp_cb_v, pp_cb)
  let vce_ratio = max(vce_ratio, pp_cb/pp_ce)
end

* DETECTOR FOLLOWERS, REVERSE VBE
* Over the measured periods; a forward-biased junction reads as no reverse Vbe (0 V).
let rev_qd = v(xdut.idet) - v(xdut.xdet.bd)
let rev_qr = v(xdut.idet_ref) - v(xdut.xdet.br)
meas tran rev_qd_pk max rev_qd from=$&tmeas to=$&tstop
meas tran rev_qr_pk max rev_qr from=$&tmeas to=$&tstop
let det_vbe_rev_v = max(0, max(rev_qd_pk, rev_qr_pk))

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
echo "vce_pp_ce_v = $&vce_pp_ce_v"
echo "vce_pp_cb_v = $&vce_pp_cb_v"
echo "vce_ratio = $&vce_ratio"
echo "det_vbe_rev_v = $&det_vbe_rev_v"
echo "det_v = $&det_v"
echo "tstop_s = $&tstop"
echo "f0_hz = $&f0"
echo "vemf_v = $&vemf"
wrdata power.txt v(rfout) i(vld) v(vcc) i(vvcc)
.endc
.end
