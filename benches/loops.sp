pa28 loops bench: step response of the three bias loops, at rest and at 2 dBm drive
.param f0=28e9 pin_dbm=2
.param vemf='sqrt(8*50*1e-3*10**(pin_dbm/10))'     $ 0.796 V peak: 2 dBm available from 50 ohm
.csparam f0={f0}
.param drive=0 ta=0 wa=0 wb=0 wc=0 ivcas=10u    $ set by the control section before each run
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0
Rpd  pdd pd 1k
Bsrc emf 0 v = '{drive*vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50
Xdut rfin rfout vcc 0 pd det det_ref pa28
Rld  rfout 0 50
Cdet det 0 1p
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f

* STEPS, ONE LOOP AT A TIME
* ngspice has no small-signal analysis about a driven periodic state, and a loop inside pa_bias
* cannot be broken from a bench, so a small current step is injected into each loop instead.
*   vcas    10 uA drawn from vcas at rest, 50 uA under drive, read at vcas
*   mirror  5 uA into nr (2 % of the reference), read at vb
*   ptat    1 uA into nb (4 % of Q1's current), read at pg
Ivcas xdut.xcore.vcas 0 PWL(0 0 {ta} 0 {ta+10p} {ivcas})
Imirr 0 xdut.xcore.xbias_nr PWL(0 0 {ta+wa} 0 {ta+wa+10p} 5u)
Iptat 0 xdut.xcore.xbias_nb PWL(0 0 {ta+wa+wb} 0 {ta+wa+wb+10p} 1u)

.control
set num_threads=1
* The power bench's tolerances: with the defaults the driven state drifts with the step count.
option reltol=1e-4 trtol=1
let tstep = 1/f0/50
let wa = 3n
let wb = 5n
let wc = 10n
save v(xdut.xcore.vcas) v(xdut.xcore.vb) v(xdut.xcore.xbias_pg)

set states = ( rest drive )
foreach run 1 2
  set state = $states[$run]
* The driven steps wait 20 ns. At 12 ns vcas was still creeping at ff_cold (extracted core), and
* the figure read the creep (1147 %) rather than the step.
  if $run = 2
    alterparam drive=1
    alterparam ivcas=50u
    let ta = 20n
    let tmax = tstep
  else
    let ta = 2n
    let tmax = 10p
  end
  alterparam ta = $&ta
  alterparam wa = $&wa
  alterparam wb = $&wb
  alterparam wc = $&wc
  reset
  let tb = ta + wa
  let tc = tb + wb
  let tstop = tc + wc
  tran $&tstep $&tstop 0 $&tmax
  rusage trantime tranpoints

* ONE-PERIOD MOVING AVERAGES
  linearize v(xdut.xcore.vcas) v(xdut.xcore.vb) v(xdut.xcore.xbias_pg)
  let n = length(time)
  let s = avg(v(xdut.xcore.vcas))*(vector(n) + 1)
  let m_vcas = (s[50,n-1] - s[0,n-51])/50
  let s = avg(v(xdut.xcore.vb))*(vector(n) + 1)
  let m_mirror = (s[50,n-1] - s[0,n-51])/50
  let s = avg(v(xdut.xcore.xbias_pg))*(vector(n) + 1)
  let m_ptat = (s[50,n-1] - s[0,n-51])/50
  let t0_vcas = ta
  let t0_mirror = tb
  let t0_ptat = tc
  let t1_vcas = tb
  let t1_mirror = tc
  let t1_ptat = tstop

* OVERSHOOT
* In percent of the step, against a baseline over 1 ns before it and a final value over the
* window's last 1 ns. A two-pole loop overshoots 23 % at 45 degrees of phase margin and 9.5 % at 60.
  foreach loop vcas mirror ptat
    let i0 = floor(t0_$loop/tstep + 0.5) - 50
    let i1 = floor(t1_$loop/tstep + 0.5) - 51
    let ipre = i0 - floor(1n/tstep)
    let iend = i1 - floor(1n/tstep)
    let m = m_$loop
    let before = mean(m[ipre,i0-1])
    let after = mean(m[iend,i1])
    let r = (m[i0,i1] - before)/(after - before)
    let os = 100*(vecmax(r) - 1)
    let dv = 1e3*(after - before)
    echo "os_{$loop}_{$state}_pct = $&os"
    echo "step_{$loop}_{$state}_mv = $&dv"
  end
end
.endc
.end
