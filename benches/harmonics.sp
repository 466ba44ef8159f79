pa28 harmonics bench: 28 GHz drive stepped from -20 to +10 dBm available, 50 ohm source and load
.include cells/pa_core.sp
.include cells/pa28.sp

* DRIVE LEVELS
* Each level's window is its last ten whole periods, and every level ends on a whole period from
* t = 0. The first level takes a 0.5 ns ramp and 10 ns for enable, bias and self-heating (304
* periods), each later one a 0.2 ns ramp. The levels up to 0 dBm are held 4 ns (112 periods). From
* 2 dBm on the supply current dips after each step and creeps back up for several nanoseconds, so
* 2 dBm is held 6 ns and 5 and 10 dBm 10 ns (168 and 280 periods).
.param f0=28e9 tper='1/f0'
.param periods_window=10
.param l0=-20 l1=-15 l2=-10 l3=-5 l4=0 l5=2 l6=5 l7=10
.param e0=304 e1=416 e2=528 e3=640 e4=752 e5=920 e6=1200 e7=1480
.func amp(p) = {sqrt(8*50*1e-3*10**(p/10))}
.csparam f0={f0}
.csparam periods_window={periods_window}
.csparam l0={l0}
.csparam l1={l1}
.csparam l2={l2}
.csparam l3={l3}
.csparam l4={l4}
.csparam l5={l5}
.csparam l6={l6}
.csparam l7={l7}
.csparam e0={e0}
.csparam e1={e1}
.csparam e2={e2}
.csparam e3={e3}
.csparam e4={e4}
.csparam e5={e5}
.csparam e6={e6}
.csparam e7={e7}

Venv env 0 pwl(0 0  0.5n {amp(l0)}  {e0*tper} {amp(l0)}
+ {e0*tper + 0.2n} {amp(l1)}  {e1*tper} {amp(l1)}
+ {e1*tper + 0.2n} {amp(l2)}  {e2*tper} {amp(l2)}
+ {e2*tper + 0.2n} {amp(l3)}  {e3*tper} {amp(l3)}
+ {e3*tper + 0.2n} {amp(l4)}  {e4*tper} {amp(l4)}
+ {e4*tper + 0.2n} {amp(l5)}  {e5*tper} {amp(l5)}
+ {e5*tper + 0.2n} {amp(l6)}  {e6*tper} {amp(l6)}
+ {e6*tper + 0.2n} {amp(l7)}  {e7*tper} {amp(l7)})

* AMPLIFIER
Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Bsrc emf 0 v = 'v(env)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
Xdut rfin rfout vcc 0 pd det det_ref pa28
Vld  rfout ld 0                       $ senses the load's current
Rld  ld 0 50                          $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p

.control
set num_threads=1
* Same tolerances as the power bench, whose step of a hundredth of a period is kept here.
option reltol=1e-4 trtol=1
let tper = 1/f0
let tmax = tper/100
let levels = 8
* one period past the last window, so that the record's rounding cannot cut it
let tstop = (e7 + 1)*tper
save v(emf) v(rfout) v(vcc) i(vvcc)
tran 0.2p $&tstop 0 $&tmax
rusage trantime tranpoints

echo "f0_hz = $&f0"
echo "levels = $&levels"
echo "periods_window = $&periods_window"
echo "level_dbm_0 = $&l0"
echo "level_dbm_1 = $&l1"
echo "level_dbm_2 = $&l2"
echo "level_dbm_3 = $&l3"
echo "level_dbm_4 = $&l4"
echo "level_dbm_5 = $&l5"
echo "level_dbm_6 = $&l6"
echo "level_dbm_7 = $&l7"
echo "period_end_0 = $&e0"
echo "period_end_1 = $&e1"
echo "period_end_2 = $&e2"
echo "period_end_3 = $&e3"
echo "period_end_4 = $&e4"
echo "period_end_5 = $&e5"
echo "period_end_6 = $&e6"
echo "period_end_7 = $&e7"
set wr_singlescale
set wr_vecnames
wrdata harmonics.txt v(emf) v(rfout) v(vcc) i(vvcc)
.endc
.end
