pa28 bias bench: enable from pd and power-on, the whole amplifier idle into 50 ohm
.include cells/pa_core.sp
.include cells/pa_inmatch.sp
.include cells/pa_outmatch.sp
.include cells/pa_det.sp
.include cells/coil_q15.sp
.include cells/pa28.sp
.param v0={vdd} tr=1n ph={vdd}

* SUPPLY AND PD
* Run 1 holds vcc at vdd and releases pd at 10 ns, then raises it again at 200 ns. Run 2 ramps vcc
* from zero over 1 us with pd low.
Vsup vcc 0 PWL(0 {v0} {tr} {vdd})
Vpd  pds 0 PWL(0 {ph} 10n {ph} 10.1n 0 200n 0 200.1n {ph})
Rpd  pds pd 1k                        $ the level shifter's output resistance

* AMPLIFIER, 50 OHM SOURCE WITH NO DRIVE, 50 OHM LOAD, ADC INPUTS
* The deck includes the blocks around the core itself for signoff/pa_core.toml, which lists only
* the core.
Rs    rfin 0 50
Xdut  rfin rfout vcc 0 pd det det_ref pa28
Rld   rfout 0 50
Cdet det 0 1p
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f
Vzero zero 0 0                        $ ground as a node, for the probes

.control
set num_threads=1

* The array's current is the choke's, read as the branch current of its inner inductor: a source
* in the collector feed would have to sit inside pa_outmatch. Each half cell's share is read as
* its own ballast's drop against the mean drop of the eight, since the ballast nets keep their
* names in the extracted core where single HBTs do not. The eight ballasts are alike, so the
* spread needs no resistor value. Note that the drop cannot see the part of a half cell's
* deviation that its own ballast's mismatch causes. Every node is kept (no save), so that the
* probes below name each node once.

* RUN 1: ENABLE FROM PD WITH VCC UP
* Judged from 60 ns, exactly 50 ns after pd falls, to 180 ns; the final value is the mean over
* 180 to 200 ns. The off current is taken before enable and from 50 ns after pd rises.
tran 20p 300n 0 200p
rusage trantime tranpoints

* PROBES
* Every HBT as its group, collector, base and emitter: 0 common-emitter, 1 common-base, 2 bias
* block, 3 detector; zero is ground. The half cells are read under pa28 by their extracted names
* (xdut.xcore.xu1a_mid), because signoff renames a drawn cell's inner nets only below an instance
* that the deck itself places. Each pa_unit instance is a unit of the share row.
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

let isup = -i(vsup)
let iarr = -l.xdut.xout.xch.l1#branch
meas tran r1_iq avg isup from=180n to=200n
meas tran r1_ia avg iarr from=180n to=200n
meas tran r1_amax max iarr from=60n to=180n
meas tran r1_amin min iarr from=60n to=180n
meas tran r1_ioff_a avg isup from=8n to=9.9n
meas tran r1_ioff_b avg isup from=250n to=300n
meas tran r1_iaoff_a avg iarr from=8n to=9.9n
meas tran r1_iaoff_b avg iarr from=250n to=300n
let drop = vector(8)*0
let n = 0
foreach u $units
  let ballast = v($u$eb) - v(xdut.core_emit)
  meas tran r1_drop avg ballast from=180n to=200n
  let drop[n] = r1_drop
  let n = n + 1
end
meas tran r1_vb find v(xdut.xcore.vb) at=199n
meas tran r1_vcas find v(xdut.xcore.vcas) at=199n

* Held as variables: the next run makes a new plot.
let iq_ma = 1e3*r1_iq
let iarray_ma = 1e3*r1_ia
let e1 = 100*max(abs(r1_amax - r1_ia), abs(r1_amin - r1_ia))/r1_ia
let cm = mean(drop)
let cd = vecmax(abs(drop - cm))
let cell_dev_pct = 100*cd/cm
let ioff_ua = 1e6*max(r1_ioff_a, r1_ioff_b)
let iarray_off_ua = 1e6*max(r1_iaoff_a, r1_iaoff_b)
echo "iq_ma = $&iq_ma"
echo "iarray_ma = $&iarray_ma"
echo "settle_pd_pct = $&e1"
echo "cell_dev_pct = $&cell_dev_pct"
echo "ioff_ua = $&ioff_ua"
echo "iarray_off_ua = $&iarray_off_ua"
echo "vb_v = $&r1_vb"
echo "vcas_v = $&r1_vcas"

* STRESS WITH PD HIGH
* Before enable (from 2 ns, past the first steps) and from the moment pd is high again, its edge
* included. A sample outside both windows counts as -1 kV, so that it never wins. A forward-biased junction reads as
* no reverse Vbe (0 V).
let off = (time ge 2n and time le 9.9n) or (time ge 200.1n)
let hide = 1e3*(off - 1)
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
  let worst = vecmax((v($c) - v($e))*off + hide)
  if worst > pd_vce_v
    let pd_vce_v = worst
    set vce_at = "$c $b $e"
  end
  let worst = vecmax((v($e) - v($b))*off + hide)
  if worst > pd_vbe_rev_v
    let pd_vbe_rev_v = worst
    set vbe_at = "$c $b $e"
  end
end
echo "largest reverse Vbe on the HBT at c b e: $vbe_at"
echo "largest Vce on the HBT at c b e: $vce_at"
echo "pd_vbe_rev_v = $&pd_vbe_rev_v"
echo "pd_vce_v = $&pd_vce_v"
set e1v = $&e1

* RUN 2: POWER-ON, VCC FROM ZERO OVER 1 US WITH PD LOW
* Judged from 1.05 us, exactly 50 ns after vcc reaches vdd, to 1.3 us; final value over 1.3 to 1.4 us.
alterparam v0=0
alterparam tr=1u
alterparam ph=0
reset
tran 100p 1.4u 0 2n
rusage trantime tranpoints
let iarr = -l.xdut.xout.xch.l1#branch
meas tran r2_fin avg iarr from=1.3u to=1.4u
meas tran r2_amax max iarr from=1.05u to=1.3u
meas tran r2_amin min iarr from=1.05u to=1.3u
let e2 = 100*max(abs(r2_amax - r2_fin), abs(r2_amin - r2_fin))/r2_fin
let settle_err_pct = max($e1v, e2)
let ia2 = 1e3*r2_fin
echo "settle_poweron_pct = $&e2"
echo "iarray_poweron_ma = $&ia2"
echo "settle_err_pct = $&settle_err_pct"
.endc
.end
