pa28 pd_edge bench: pd raised under 2 dBm available drive at 28 GHz, 50 ohm source and load
.param f0=28e9 pin_dbm=2
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 0.796 V peak: 2 dBm available from 50 ohm
.csparam f0={f0}
.param tedge=10n
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 PWL(0 0 {tedge} 0 {tedge + 0.1n} {vdd})
Rpd  pdd pd 1k                        $ the level shifter's output resistance
Bsrc emf 0 v = '{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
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
let tedge = 10n
* 100 ns after the edge is three time constants of the detector's base divider (68 kohm, 0.5 pF),
* the slowest node that pd releases; the followers' emitters are pulled down within 10 ns.
let tstop = tedge + 100n
* A 25th of a period reads a sine's peak at least 0.8 % low; a 100th, as in the power bench,
* would take four times as long.
let tmax = tper/25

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
rusage trantime tranpoints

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
