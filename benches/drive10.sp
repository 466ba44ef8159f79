pa28 drive10 bench: 28 GHz, 10 dBm available from 50 ohm, 50 ohm load, stress of every HBT
.param f0=28e9 pin_dbm=10
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 2.0 V peak: 10 dBm available from 50 ohm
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
Rld  rfout 0 50                       $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f
Vzero zero 0 0                        $ ground as a node, for the probes

.control
set num_threads=1
option reltol=1e-4 trtol=1
let tper = 1/f0
let tsettle = 15n
let tstop = tsettle + 21*tper
let tmax = tper/100

* PROBES
* Every HBT as its group, collector, base and emitter: 0 common-emitter, 1 common-base, 2 bias
* block, 3 detector; zero is ground. The half cells are read under pa28 by their extracted names
* (xdut.xcore.xu1a_mid), because signoff renames a drawn cell's inner nets only below an instance
* that the deck itself places. The HBTs are read at the core's own ports, inside the straps.
set cells = ( u1a u1b u2a u2b u3a u3b u4a u4b )
set mid = mid
set eb = eb
set cb = cb
set units = ( )
foreach c $cells
  set units = ( $units xdut.xcore.x{$c}_ )
end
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
* The DC of vcas and of each half cell's cascode base, over 140 whole periods.
alter vdrv = 0
tran 10p 20n 0 50p
rusage trantime tranpoints
meas tran vcas_idle avg v(xdut.xcore.vcas) from=15n to=20n
set vcas_idle_v = "$&vcas_idle"
set cb_idle = ( )
foreach u $units
  meas tran cb_mean avg v($u$cb) from=15n to=20n
  set cb_idle = ( $cb_idle $&cb_mean )
end
destroy all

* DRIVEN, SETTLED AS THE POWER BENCH
alter vdrv = 1
tran 0.2p $&tstop $&tsettle $&tmax
rusage trantime tranpoints
meas tran vcas_drive avg v(xdut.xcore.vcas) from=$&tsettle to=$&tstop

* PEAKS OF EACH GROUP
let vce_pk = vector(4)*0 - 1e3
let vcb_pk = vector(4)*0 - 1e3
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
end
let vce_pk_ce_v = vce_pk[0]
let vcb_pk_ce_v = vcb_pk[0]
let vce_pk_cb_v = vce_pk[1]
let vcb_pk_cb_v = vcb_pk[1]
let vce_pk_bias_v = vce_pk[2]
let vcb_pk_bias_v = vcb_pk[2]
let vce_pk_det_v = vce_pk[3]
let vcb_pk_det_v = vcb_pk[3]
let vcb_pk_v = vecmax(vcb_pk)

* SWING OF EACH HALF CELL
* Peak to peak over the measured periods, common-base against common-emitter. swing_ratio
* divides the largest swings of the two roles, vce_ratio is the largest ratio of one half cell.
let vce_pp_ce_v = 0
let vce_pp_cb_v = 0
let vce_ratio = 0
foreach c $cells
  let ce = v(xdut.xcore.x{$c}_mid) - v(xdut.xcore.x{$c}_eb)
  let cb = v(xdut.core_coll) - v(xdut.xcore.x{$c}_mid)
  meas tran pp_ce pp ce from=$&tsettle to=$&tstop
  meas tran pp_cb pp cb from=$&tsettle to=$&tstop
  echo "vce_pp_ce_{$c}_v = $&pp_ce"
  echo "vce_pp_cb_{$c}_v = $&pp_cb"
  let vce_pp_ce_v = max(vce_pp_ce_v, pp_ce)
  let vce_pp_cb_v = max(vce_pp_cb_v, pp_cb)
  let vce_ratio = max(vce_ratio, pp_cb/pp_ce)
end
let swing_ratio = vce_pp_cb_v/vce_pp_ce_v

* DETECTOR FOLLOWERS, REVERSE VBE
* A forward-biased junction reads as no reverse Vbe (0 V).
let rev_qd = v(xdut.idet) - v(xdut.xdet.bd)
let rev_qr = v(xdut.idet_ref) - v(xdut.xdet.br)
meas tran rev_qd_pk max rev_qd from=$&tsettle to=$&tstop
meas tran rev_qr_pk max rev_qr from=$&tsettle to=$&tstop
let det_vbe_rev_v = max(0, max(rev_qd_pk, rev_qr_pk))

* VCAS AND THE CASCODE BASES UNDER DRIVE
* The rows bound a shift either way, so each sag is its size; the signed shift is printed beside it.
let vcas_shift_mv = 1e3*(vcas_drive - $vcas_idle_v)
let vcas_sag_mv = abs(vcas_shift_mv)
let cb_shift_mv = 0
let k = 0
foreach u $units
  let k = k + 1
  meas tran cb_mean avg v($u$cb) from=$&tsettle to=$&tstop
  let shift = 1e3*(cb_mean - $cb_idle[$&k])
  if abs(shift) > abs(cb_shift_mv)
    let cb_shift_mv = shift
  end
end
let cb_sag_mv = abs(cb_shift_mv)

echo "vcas_idle_v = $vcas_idle_v"
echo "vcas_drive_v = $&vcas_drive"
echo "vcas_shift_mv = $&vcas_shift_mv"
echo "vcas_sag_mv = $&vcas_sag_mv"
echo "cb_shift_mv = $&cb_shift_mv"
echo "cb_sag_mv = $&cb_sag_mv"
echo "vce_pp_ce_v = $&vce_pp_ce_v"
echo "vce_pp_cb_v = $&vce_pp_cb_v"
echo "swing_ratio = $&swing_ratio"
echo "vce_ratio = $&vce_ratio"
echo "vce_pk_ce_v = $&vce_pk_ce_v"
echo "vcb_pk_ce_v = $&vcb_pk_ce_v"
echo "vce_pk_cb_v = $&vce_pk_cb_v"
echo "vcb_pk_cb_v = $&vcb_pk_cb_v"
echo "vce_pk_bias_v = $&vce_pk_bias_v"
echo "vcb_pk_bias_v = $&vcb_pk_bias_v"
echo "vce_pk_det_v = $&vce_pk_det_v"
echo "vcb_pk_det_v = $&vcb_pk_det_v"
echo "vcb_pk_v = $&vcb_pk_v"
echo "det_vbe_rev_v = $&det_vbe_rev_v"
.endc
.end
