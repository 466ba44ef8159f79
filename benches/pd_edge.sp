pa28 pd_edge bench: pd raised under 2 dBm available drive at 28 GHz, 50 ohm source and load
.param f0=28e9 pin_dbm=2
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 0.796 V peak: 2 dBm available from 50 ohm
.param tedge=10n
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 PWL(0 0 {tedge} 0 {tedge + 0.1n} {vdd})
Rpd  pdd pd 1k                        $ the level shifter's output resistance
Bsrc emf 0 v = '{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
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
let tedge = 10n
* 100 ns after the edge is three time constants of the detector's base divider (68 kohm, 0.5 pF),
* the slowest node that pd releases; the followers' emitters are pulled down within 10 ns.
let tstop = tedge + 100n
* A 25th of a period reads a sine's peak at least 0.8 % low; a 100th, as in the power bench,
* would take four times as long.
let tmax = tper/25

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

* SAVED FROM THE EDGE ON
* 100 ns of RF at this step would not fit in memory with every node kept.
let k = 1
while k le $#hbts
  let k = k + 1
  set c = $hbts[$&k]
  let k = k + 1
  set b = $hbts[$&k]
  let k = k + 1
  set e = $hbts[$&k]
  let k = k + 1
  save v($c) v($b) v($e)
end
save v(pd)
tran 0.2p $&tstop $&tedge $&tmax

* STRESS OVER THE EDGE AND AFTER IT
* A forward-biased junction reads as no reverse Vbe (0 V).
let pd_vbe_rev_v = 0
set vbe_at = "none"
let pd_vce_v = -1e3
let k = 1
while k le $#hbts
  let k = k + 1
  set c = $hbts[$&k]
  let k = k + 1
  set b = $hbts[$&k]
  let k = k + 1
  set e = $hbts[$&k]
  let k = k + 1
  let worst = vecmax(v($c) - v($e))
  if worst > pd_vce_v
    let pd_vce_v = worst
    set vce_at = "$c $b $e"
  end
  let worst = vecmax(v($e) - v($b))
  if worst > pd_vbe_rev_v
    let pd_vbe_rev_v = worst
    set vbe_at = "$c $b $e"
  end
end
echo "largest reverse Vbe on the HBT at c b e: $vbe_at"
echo "largest Vce on the HBT at c b e: $vce_at"
meas tran pd_high find v(pd) at=$&tstop
echo "pd_vbe_rev_v = $&pd_vbe_rev_v"
echo "pd_vce_v = $&pd_vce_v"
.endc
.end
