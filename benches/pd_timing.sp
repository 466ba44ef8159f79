pa28 pd bench: switching threshold, input current and on and off times of pd
.include cells/pa_core.sp
.include cells/pa28.sp
.param f0=28e9 vemf=0
.param t1=50n t2=5.05u t3=5.25u t4=10.25u
.csparam vdd_v={vdd}

* PD
* Run 1 ramps pd from vcc to 0 over 5 us, holds it 200 ns and ramps it back, with no drive.
* Run 2 steps pd down at 20 ns and up at 220 ns with 100 ps edges and no drive. Run 3 repeats the
* steps at 5 ns and 65 ns under 2 dBm available drive, which is present from the start.
Vvcc vcc 0 {vdd}
Vpd  pdd 0 PWL(0 {vdd} {t1} {vdd} {t2} 0 {t3} 0 {t4} {vdd})
Rpd  pdd pd 1k                        $ the level shifter's output resistance

* AMPLIFIER
Bsrc emf 0 v = '{vemf}*min(time/0.5n, 1)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source
Xdut rfin rfout vcc 0 pd det det_ref pa28
Rld  rfout 0 50                       $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p

.control
set num_threads=1
option reltol=1e-4 trtol=1
set wr_singlescale
set wr_vecnames
let f0 = 28e9

echo "f0_hz = $&f0"
echo "vdd_v = $&vdd_v"

* RUN 1: QUASI-STATIC RAMP
* A transient in place of a DC sweep, because a failed operating point turns silently into a
* transient one here. The bias settles within about 20 ns, so a 5 us ramp lags it by under 10 mV.
save v(pdd) v(pd) i(vvcc) i(vpd)
tran 1n 10.45u 0 2n
rusage trantime tranpoints
wrdata pd_ramp.txt v(pdd) v(pd) i(vvcc) i(vpd)
echo "ramp_t1_s = 50e-9"
echo "ramp_t2_s = 5.05e-6"
echo "ramp_t3_s = 5.25e-6"
echo "ramp_t4_s = 10.25e-6"

* RUN 2: STEPS, NO DRIVE
alterparam t1=20n
alterparam t2=20.1n
alterparam t3=220n
alterparam t4=220.1n
reset
save v(pdd) v(pd) i(vvcc) i(vpd)
tran 20p 320n 0 100p
rusage trantime tranpoints
wrdata pd_idle.txt v(pdd) v(pd) i(vvcc) i(vpd)
echo "idle_t1_s = 20e-9"
echo "idle_t3_s = 220e-9"
echo "idle_tstop_s = 320e-9"

* RUN 3: STEPS AT 2 DBM AVAILABLE
* A 25th of a period, as in the pd_edge bench: the envelope is taken from each period's
* fundamental, not from sampled peaks.
alterparam vemf=0.79621
alterparam t1=5n
alterparam t2=5.1n
alterparam t3=65n
alterparam t4=65.1n
reset
let tmax = 1/f0/25
save v(pdd) v(pd) i(vvcc) v(rfout) v(emf)
tran 0.2p 105n 0 $&tmax
rusage trantime tranpoints
wrdata pd_drive.txt v(pdd) v(pd) i(vvcc) v(rfout) v(emf)
echo "drive_t1_s = 5e-9"
echo "drive_t3_s = 65e-9"
echo "drive_tstop_s = 105e-9"
.endc
.end
