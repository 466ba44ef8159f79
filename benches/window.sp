pa28 window bench: 28 GHz drive stepped in level from 50 ohm into 50 ohm, peak Vce of every HBT
.include cells/pa_core.sp
.include cells/pa28.sp

* DRIVE LEVELS
* 1 dB steps from -10 to +6 dBm available. Each level's window is its last ten whole periods, and
* every level ends on a whole period from t = 0. The first level takes a 0.5 ns ramp and 10 ns for
* enable, bias and self-heating (304 periods), and each later one a 0.2 ns ramp. The HBTs settle
* within 2 ns of a step, as in benches/model.py, so most levels are held that long (72 periods). The
* ten from -6 to +3 dBm, where the 2.0 V crossing lies at every corner, are held 8 ns (240
* periods) because the detector's output filter has a time constant of about 4 ns.
.param f0=28e9 tper='1/f0'
.param level_first=-10 level_step=1 levels=17
.param periods_first=304 periods_level=72 periods_window=10
.param det_first=4 det_levels=10 periods_det=240
.func level(k) = {level_first + k*level_step}
.func amp(k) = {sqrt(8*50*1e-3*10**(level(k)/10))}
.func det_held(k) = {min(max(k - det_first + 1, 0), det_levels)}
.func t_end(k) = {(periods_first + k*periods_level + det_held(k)*(periods_det - periods_level))*tper}
.csparam f0={f0}
.csparam level_first={level_first}
.csparam level_step={level_step}
.csparam levels={levels}
.csparam periods_first={periods_first}
.csparam periods_level={periods_level}
.csparam periods_window={periods_window}
.csparam det_first={det_first}
.csparam det_levels={det_levels}
.csparam periods_det={periods_det}

Venv env 0 pwl(0 0  0.5n {amp(0)}  {t_end(0)} {amp(0)}
+ {t_end(0) + 0.2n} {amp(1)}  {t_end(1)} {amp(1)}
+ {t_end(1) + 0.2n} {amp(2)}  {t_end(2)} {amp(2)}
+ {t_end(2) + 0.2n} {amp(3)}  {t_end(3)} {amp(3)}
+ {t_end(3) + 0.2n} {amp(4)}  {t_end(4)} {amp(4)}
+ {t_end(4) + 0.2n} {amp(5)}  {t_end(5)} {amp(5)}
+ {t_end(5) + 0.2n} {amp(6)}  {t_end(6)} {amp(6)}
+ {t_end(6) + 0.2n} {amp(7)}  {t_end(7)} {amp(7)}
+ {t_end(7) + 0.2n} {amp(8)}  {t_end(8)} {amp(8)}
+ {t_end(8) + 0.2n} {amp(9)}  {t_end(9)} {amp(9)}
+ {t_end(9) + 0.2n} {amp(10)}  {t_end(10)} {amp(10)}
+ {t_end(10) + 0.2n} {amp(11)}  {t_end(11)} {amp(11)}
+ {t_end(11) + 0.2n} {amp(12)}  {t_end(12)} {amp(12)}
+ {t_end(12) + 0.2n} {amp(13)}  {t_end(13)} {amp(13)}
+ {t_end(13) + 0.2n} {amp(14)}  {t_end(14)} {amp(14)}
+ {t_end(14) + 0.2n} {amp(15)}  {t_end(15)} {amp(15)}
+ {t_end(15) + 0.2n} {amp(16)}  {t_end(16)} {amp(16)})

* AMPLIFIER
Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Bsrc emf 0 v = 'v(env)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
Xdut rfin rfout vcc 0 pd det det_ref pa28
Rld  rfout 0 50                       $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f

.control
set num_threads=1
option reltol=1e-4 trtol=1
let tper = 1/f0
let tmax = tper/100
* one period past the last window, so that the record's rounding cannot cut it
let k = levels - 1
let held = min(max(k - det_first + 1, 0), det_levels)
let tstop = (periods_first + k*periods_level + held*(periods_det - periods_level) + 1)*tper

* PROBES
* The extracted core's inner nets are flat below pa28, so they are named as extracted. The
* common-base collectors are read at the core's own port, inside the coll strap.
save v(emf) v(rfout) v(vcc) i(vvcc) v(det) v(det_ref) v(xdut.core_coll)
+ v(xdut.xcore.xu1a_mid) v(xdut.xcore.xu1a_eb) v(xdut.xcore.xu2a_mid) v(xdut.xcore.xu2a_eb)
+ v(xdut.xcore.xu3a_mid) v(xdut.xcore.xu3a_eb) v(xdut.xcore.xu4a_mid) v(xdut.xcore.xu4a_eb)
+ v(xdut.xcore.xu4b_mid) v(xdut.xcore.xu4b_eb) v(xdut.xcore.xu3b_mid) v(xdut.xcore.xu3b_eb)
+ v(xdut.xcore.xu2b_mid) v(xdut.xcore.xu2b_eb) v(xdut.xcore.xu1b_mid) v(xdut.xcore.xu1b_eb)
tran 0.2p $&tstop 0 $&tmax

set wr_singlescale
set wr_vecnames
wrdata steps.txt v(emf) v(rfout) v(vcc) i(vvcc)

* VCE OF EVERY HBT
set cells = ( xu1a xu2a xu3a xu4a xu4b xu3b xu2b xu1b )
set mid = _mid
set eb = _eb
foreach c $cells
  let ce_$c = v(xdut.xcore.$c$mid) - v(xdut.xcore.$c$eb)
  let cb_$c = v(xdut.core_coll) - v(xdut.xcore.$c$mid)
end
let ddet = v(det) - v(det_ref)

* EACH LEVEL OVER ITS WINDOW
* The detector is read a second time over the ten periods that end 2 ns earlier, to show how far
* it has settled. Its reading counts only on the levels held for it.
let k = 0
while k < levels
  let held = min(max(k - det_first + 1, 0), det_levels)
  let n1 = periods_first + k*periods_level + held*(periods_det - periods_level)
  let t1 = n1*tper
  let t0 = t1 - periods_window*tper
  let t1_early = t1 - 2n
  let t0_early = t1_early - periods_window*tper
  let level_dbm = level_first + k*level_step
  meas tran det_v avg ddet from=$&t0 to=$&t1
  meas tran det_early_v avg ddet from=$&t0_early to=$&t1_early
  let pk_ce = -1e3
  let pk_cb = -1e3
  let pk_all = -1e3
  foreach c $cells
    meas tran pk max ce_$c from=$&t0 to=$&t1
    let pk_ce = max(pk_ce, pk)
    if pk > pk_all
      let pk_all = pk
      set worst_cell = $c
      set worst_role = common-emitter
    end
    meas tran pk max cb_$c from=$&t0 to=$&t1
    let pk_cb = max(pk_cb, pk)
    if pk > pk_all
      let pk_all = pk
      set worst_cell = $c
      set worst_role = common-base
    end
  end
  echo "level_dbm_$&k = $&level_dbm"
  echo "window_end_periods_$&k = $&n1"
  echo "vce_pk_ce_v_$&k = $&pk_ce"
  echo "vce_pk_cb_v_$&k = $&pk_cb"
  echo "det_v_$&k = $&det_v"
  echo "det_early_v_$&k = $&det_early_v"
  let det_settled = (k ge det_first) * (k lt det_first + det_levels)
  echo "det_held_$&k = $&det_settled"
  echo "worst HBT of level $&k: $worst_cell $worst_role"
  let k = k + 1
end
echo "levels = $&levels"
echo "periods_window = $&periods_window"
echo "f0_hz = $&f0"
.endc
.end
