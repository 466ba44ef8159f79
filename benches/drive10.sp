pa28 drive10 bench: 28 GHz, 10 dBm available from 50 ohm, 50 ohm load, stress of every HBT
.param f0=28e9 pin_dbm=10
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 2.0 V peak: 10 dBm available from 50 ohm
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Vdrv drv 0 1                          $ 0 for the idle run
Bsrc emf 0 v = 'v(drv)*{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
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
Rld  rfout 0 50                       $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p
Vzero zero 0 0                        $ ground as a node, for the probes

.control
set num_threads=1
option reltol=1e-4 trtol=1
let f0 = 28e9
let tper = 1/f0
let tsettle = 15n
let tstop = tsettle + 21*tper
let tmax = tper/100

* IDLE
alter vdrv = 0
tran 10p 20n 0 50p
meas tran vcas_idle avg v(xcore.vcas) from=15n to=20n
set vcas_idle_v = "$&vcas_idle"
destroy all

* DRIVEN, SETTLED AS THE POWER BENCH
alter vdrv = 1
tran 0.2p $&tstop $&tsettle $&tmax
meas tran vcas_drive avg v(xcore.vcas) from=$&tsettle to=$&tstop

* PROBES
* Every HBT as its group, collector, base and emitter: 0 common-emitter, 1 common-base, 2 bias
* block, 3 detector; zero is ground. Each unit's prefix ends in a dot, so that signoff's renaming
* of xcore.xu1a.mid to xcore.xu1a_mid in the extracted core applies to it too. The HBTs are read
* at the core's own ports, inside the straps.
set units = ( xcore.xu1a. xcore.xu1b. xcore.xu2a. xcore.xu2b. xcore.xu3a. xcore.xu3b. xcore.xu4a. xcore.xu4b. )
set mid = mid
set eb = eb
set cb = cb
set hbts = ( )
foreach u $units
  set hbts = ( $hbts 0 $u$mid core_rfb $u$eb )
  set hbts = ( $hbts 1 core_coll $u$cb $u$mid )
end
* Q1, Q2a-h, Qa, Qb, Qr, Qh, Qbla-b, Qd1a-b, Qd2a-b, Qsa-h
set hbts = ( $hbts 2 xcore.xbias.nb xcore.xbias.nb zero )
set hbts = ( $hbts 2 xcore.xbias.pg xcore.xbias.nb xcore.xbias.ne2 )
set hbts = ( $hbts 2 xcore.xbias.x xcore.xbias.y zero )
set hbts = ( $hbts 2 xcore.xbias.ctn xcore.xbias.x xcore.xbias.y )
set hbts = ( $hbts 2 xcore.xbias.nr xcore.vb xcore.xbias.er )
set hbts = ( $hbts 2 vcc xcore.xbias.nr xcore.vb )
set hbts = ( $hbts 2 xcore.vb xcore.xbias.nb zero )
set hbts = ( $hbts 2 idet xcore.xbias.nb zero )
set hbts = ( $hbts 2 idet_ref xcore.xbias.nb zero )
set hbts = ( $hbts 2 xcore.xbias.vx xcore.xbias.nb zero )
* Xqd, Xqr
set hbts = ( $hbts 3 vcc xdet.bd idet )
set hbts = ( $hbts 3 vcc xdet.br idet_ref )

* PEAKS OF EACH GROUP
let vce_pk = vector(4)*0 - 1e3
let vcb_pk = vector(4)*0 - 1e3
let vce_pp = vector(4)*0
let k = 1
while k le $#hbts
  set g = $hbts[$&k]
  let k = k + 1
  set c = $hbts[$&k]
  let k = k + 1
  set b = $hbts[$&k]
  let k = k + 1
  set e = $hbts[$&k]
  let k = k + 1
  let vce = v($c) - v($e)
  let vce_pk[$g] = max(vce_pk[$g], vecmax(vce))
  let vcb_pk[$g] = max(vcb_pk[$g], vecmax(v($c) - v($b)))
  let vce_pp[$g] = max(vce_pp[$g], vecmax(vce) - vecmin(vce))
end
let vce_pp_ce_v = vce_pp[0]
let vce_pp_cb_v = vce_pp[1]
let swing_ratio = vce_pp_cb_v/vce_pp_ce_v
let vce_pk_ce_v = vce_pk[0]
let vcb_pk_ce_v = vcb_pk[0]
let vce_pk_cb_v = vce_pk[1]
let vcb_pk_cb_v = vcb_pk[1]
let vce_pk_bias_v = vce_pk[2]
let vcb_pk_bias_v = vcb_pk[2]
let vce_pk_det_v = vce_pk[3]
let vcb_pk_det_v = vcb_pk[3]
let vcb_pk_v = vecmax(vcb_pk)

* VCAS UNDER DRIVE
* The row bounds a shift either way, so the sag is its size; the signed shift is printed beside it.
let vcas_shift_mv = 1e3*(vcas_drive - $vcas_idle_v)
let vcas_sag_mv = abs(vcas_shift_mv)

echo "vcas_idle_v = $vcas_idle_v"
echo "vcas_drive_v = $&vcas_drive"
echo "vcas_shift_mv = $&vcas_shift_mv"
echo "vcas_sag_mv = $&vcas_sag_mv"
echo "vce_pp_ce_v = $&vce_pp_ce_v"
echo "vce_pp_cb_v = $&vce_pp_cb_v"
echo "swing_ratio = $&swing_ratio"
echo "vce_pk_ce_v = $&vce_pk_ce_v"
echo "vcb_pk_ce_v = $&vcb_pk_ce_v"
echo "vce_pk_cb_v = $&vce_pk_cb_v"
echo "vcb_pk_cb_v = $&vcb_pk_cb_v"
echo "vce_pk_bias_v = $&vce_pk_bias_v"
echo "vcb_pk_bias_v = $&vcb_pk_bias_v"
echo "vce_pk_det_v = $&vce_pk_det_v"
echo "vcb_pk_det_v = $&vcb_pk_det_v"
echo "vcb_pk_v = $&vcb_pk_v"
.endc
.end
