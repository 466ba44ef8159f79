pa28 rugged bench: 28 GHz from 50 ohm (pin_dbm available, 2 dBm unless set) into a 3:1 mismatch at eight phases
.param f0=28e9 pin_dbm=2
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 0.796 V peak: 2 dBm available from 50 ohm
.csparam f0={f0}
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Vdrv drv 0 1                          $ 0 for the idle run
Bsrc emf 0 v = 'v(drv)*{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
Xdut rfin rfout vcc 0 pd det det_ref pa28
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f
Vzero zero 0 0                        $ ground as a node, for the probes

* MISMATCHED LOAD
* Series R with L or C, exact at f0 alone; the element not in use is set transparent (1 fH, 1 uF).
* A lossless line would hold the mismatch at the harmonics too, but it stalls ngspice at some phases.
Rld  rfout la 150
Lld  la lb 1f
Cld  lb 0 1u
Rbl  rfout 0 1meg                     $ DC path for rfout behind the series C

.control
set num_threads=1
option reltol=1e-4 trtol=1
let w0 = 2*pi*f0
let tper = 1/f0
let tsettle = 15n
let tstop = tsettle + 21*tper
let tmax = tper/100
let gamma = 0.5

* PROBES
* Every HBT as its group, collector, base and emitter: 0 common-emitter, 1 common-base, 2 bias
* block, 3 detector; zero is ground. The half cells are read under pa28 by their extracted names
* (xdut.xcore.xu1a_mid), because signoff renames a drawn cell's inner nets only below an instance
* that the deck itself places. The HBTs are read at the core's own ports, inside the straps.
set units = ( xdut.xcore.xu1a_ xdut.xcore.xu1b_ xdut.xcore.xu2a_ xdut.xcore.xu2b_ xdut.xcore.xu3a_ xdut.xcore.xu3b_ xdut.xcore.xu4a_ xdut.xcore.xu4b_ )
set mid = mid
set eb = eb
set cb = cb
set hbts = ( )
foreach u $units
  set hbts = ( $hbts 0 $u$mid xdut.core_rfb $u$eb )
  set hbts = ( $hbts 1 xdut.core_coll $u$cb $u$mid )
end
* Q1, Q2a-h, Qa, Qb, Qr, Qh, Qbla-b, Qd1a-b, Qd2a-b, Qsa-h
set hbts = ( $hbts 2 xdut.xcore.xbias_nb xdut.xcore.xbias_nb zero )
set hbts = ( $hbts 2 xdut.xcore.xbias_pg xdut.xcore.xbias_nb xdut.xcore.xbias_ne2 )
set hbts = ( $hbts 2 xdut.xcore.xbias_x xdut.xcore.xbias_y zero )
set hbts = ( $hbts 2 xdut.xcore.xbias_ctn xdut.xcore.xbias_x xdut.xcore.xbias_y )
set hbts = ( $hbts 2 xdut.xcore.xbias_nr xdut.xcore.vb xdut.xcore.xbias_er )
set hbts = ( $hbts 2 vcc xdut.xcore.xbias_nr xdut.xcore.vb )
set hbts = ( $hbts 2 xdut.xcore.vb xdut.xcore.xbias_nb zero )
set hbts = ( $hbts 2 xdut.idet xdut.xcore.xbias_nb zero )
set hbts = ( $hbts 2 xdut.idet_ref xdut.xcore.xbias_nb zero )
set hbts = ( $hbts 2 xdut.xcore.xbias_vx xdut.xcore.xbias_nb zero )
* Xqd, Xqr
set hbts = ( $hbts 3 vcc xdut.xdet.bd xdut.idet )
set hbts = ( $hbts 3 vcc xdut.xdet.br xdut.idet_ref )

* IDLE
alter vdrv = 0
tran 10p 20n 0 50p
rusage trantime tranpoints
meas tran vcas_idle avg v(xdut.xcore.vcas) from=15n to=20n
set vcas_idle_v = "$&vcas_idle"
destroy all
alter vdrv = 1

set worst_vcb_ce = -1e3
set worst_vce_ce = -1e3
set worst_vcb_cb = -1e3
set worst_vce_cb = -1e3
set worst_vcb_bias = -1e3
set worst_vce_bias = -1e3
set worst_vcb_det = -1e3
set worst_vce_det = -1e3
set worst_sag = 0
set worst_ibase = 0
set worst_icas = 0
set worst_vbe_rev = 0

foreach phase 0 45 90 135 180 225 270 315

  * LOAD OF THIS PHASE
  * Z = 50 (1 + G)/(1 - G) with G = 0.5 exp(j phase), as R + jX.
  let gre = gamma*cos($phase*pi/180)
  let gim = gamma*sin($phase*pi/180)
  let den = (1 - gre)^2 + gim^2
  let rl = 50*(1 - gamma^2)/den
  let xl = 100*gim/den
  let lv = 1e-15
  let cv = 1e-6
  if xl > 1e-3
    let lv = xl/w0
  end
  if xl < -1e-3
    let cv = -1/(w0*xl)
  end
  alter rld = $&rl
  alter lld = $&lv
  alter cld = $&cv

  tran 0.2p $&tstop $&tsettle $&tmax
  rusage trantime tranpoints
  meas tran vcas_drive avg v(xdut.xcore.vcas) from=$&tsettle to=$&tstop

  * PEAKS OF EACH GROUP
  let vce_pk = vector(4)*0 - 1e3
  let vcb_pk = vector(4)*0 - 1e3
  let vbe_rev = 0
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
    let vce_pk[$g] = max(vce_pk[$g], vecmax(v($c) - v($e)))
    let vcb_pk[$g] = max(vcb_pk[$g], vecmax(v($c) - v($b)))
    let vbe_rev = max(vbe_rev, vecmax(v($e) - v($b)))
  end
  let vce_ce = vce_pk[0]
  let vcb_ce = vcb_pk[0]
  let vce_cb = vce_pk[1]
  let vcb_cb = vcb_pk[1]
  let vce_bias = vce_pk[2]
  let vcb_bias = vcb_pk[2]
  let vce_det = vce_pk[3]
  let vcb_det = vcb_pk[3]

  * BASE CURRENT
  * The array's base current is the emitter coil's DC current less the choke's (both HBT groups);
  * the cascode bases' own is read across the eight XRd at their typical 2.0 kohm, so it is good to
  * the sheet's 10 % at the corners.
  let ibase = l.xdut.xle.l1#branch + l.xdut.xout.xch.l1#branch
  meas tran ibase_a avg ibase from=$&tsettle to=$&tstop
  let icas = 0*time
  foreach u $units
    let icas = icas + (v(xdut.xcore.vcas) - v($u$cb))/2.0e3
  end
  meas tran icas_a avg icas from=$&tsettle to=$&tstop
  let icas_ua = 1e6*icas_a
  let sag = 1e3*abs(vcas_drive - $vcas_idle_v)
  let ibase_ua = 1e6*ibase_a
  echo "phase $phase deg, load $&rl ohm and $&xl ohm: reverse Vbe $&vbe_rev V, Vcb CE $&vcb_ce CB $&vcb_cb bias $&vcb_bias det $&vcb_det V, Vce CE $&vce_ce CB $&vce_cb bias $&vce_bias det $&vce_det V, vcas sag $&sag mV, base current $&ibase_ua uA, cascode bases $&icas_ua uA"

  * WORST SO FAR
  * Held as variables, because every phase makes a new plot.
  let w = max($worst_vcb_ce, vcb_ce)
  set worst_vcb_ce = "$&w"
  let w = max($worst_vce_ce, vce_ce)
  set worst_vce_ce = "$&w"
  let w = max($worst_vcb_cb, vcb_cb)
  set worst_vcb_cb = "$&w"
  let w = max($worst_vce_cb, vce_cb)
  set worst_vce_cb = "$&w"
  let w = max($worst_vcb_bias, vcb_bias)
  set worst_vcb_bias = "$&w"
  let w = max($worst_vce_bias, vce_bias)
  set worst_vce_bias = "$&w"
  let w = max($worst_vcb_det, vcb_det)
  set worst_vcb_det = "$&w"
  let w = max($worst_vce_det, vce_det)
  set worst_vce_det = "$&w"
  let w = max($worst_sag, sag)
  set worst_sag = "$&w"
  let w = max($worst_ibase, ibase_ua)
  set worst_ibase = "$&w"
  let w = max($worst_icas, abs(icas_ua))
  set worst_icas = "$&w"
  let w = max($worst_vbe_rev, vbe_rev)
  set worst_vbe_rev = "$&w"
  destroy all
end

let vcb_pk_v = max(max($worst_vcb_ce, $worst_vcb_cb), max($worst_vcb_bias, $worst_vcb_det))
let vce_pk_v = max(max($worst_vce_ce, $worst_vce_cb), max($worst_vce_bias, $worst_vce_det))
echo "vcas_idle_v = $vcas_idle_v"
echo "vcb_pk_ce_v = $worst_vcb_ce"
echo "vce_pk_ce_v = $worst_vce_ce"
echo "vcb_pk_cb_v = $worst_vcb_cb"
echo "vce_pk_cb_v = $worst_vce_cb"
echo "vcb_pk_bias_v = $worst_vcb_bias"
echo "vce_pk_bias_v = $worst_vce_bias"
echo "vcb_pk_det_v = $worst_vcb_det"
echo "vce_pk_det_v = $worst_vce_det"
echo "vcb_pk_v = $&vcb_pk_v"
echo "vce_pk_v = $&vce_pk_v"
echo "vbe_rev_pk_v = $worst_vbe_rev"
echo "vcas_sag_mv = $worst_sag"
echo "ibase_array_ua = $worst_ibase"
echo "ibase_cas_ua = $worst_icas"
.endc
.end
