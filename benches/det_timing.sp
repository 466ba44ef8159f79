pa28 detector timing bench: det - det_ref on a 2 dBm RF step, and the output impedance at det
.include cells/pa_core.sp
.include cells/pa28.sp
.param f0=28e9
.param vemf='sqrt(8*50*1e-3*10**(2/10))'    $ 0.796 V peak: 2 dBm available from 50 ohm

* RF STEP
* Off to 10 ns, then 2 dBm available to 50 ns, then off to 100 ns, each edge a 0.5 ns ramp.
Venv env 0 pwl(0 0  10n 0  10.5n {vemf}  50n {vemf}  50.5n 0  100n 0)
Bsrc emf 0 v = 'v(env)*sin(2*3.141592653589793*{f0}*time)'
Rs   emf rfin 50                      $ 50 ohm source

* AMPLIFIER, ENABLED
Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low by the transceiver's CMOS driver
Rpd  pdd pd 1k
Xdut rfin rfout vcc 0 pd det det_ref pa28
Rld  rfout 0 50                       $ 50 ohm load
Cdet det 0 1p                         $ the ADC's inputs
Cdrf det_ref 0 1p
Idet 0 det dc 0 ac 1                  $ test current for the output impedance
Idrf 0 det_ref dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4 trtol=1
let f0 = 28e9
echo "f0_hz = $&f0"

* OUTPUT IMPEDANCE, IDLE
* 1 A into det gives its impedance with the ADC's 1 pF across it, which is then taken off, so
* the figure is the detector's own through its 2 kohm filter. 1 Hz stands for DC.
op
let iq_op = -i(vvcc)*1000
echo "iq_op_ma = $&iq_op"
ac lin 1 1 1
let zl = v(det)
let zo = 1/(1/zl - j(2*pi*frequency*1p))
let zdet_dc_ohm = real(zo)
let zdet_dc_im_ohm = imag(zo)
echo "zdet_dc_ohm = $&zdet_dc_ohm"
echo "zdet_dc_im_ohm = $&zdet_dc_im_ohm"
ac lin 1 10e6 10e6
let zl = v(det)
let zo = 1/(1/zl - j(2*pi*frequency*1p))
let zdet_10m_mag_ohm = mag(zo)
let zdet_10m_ph_deg = 180/pi*cph(zo)
let zdet_10m_load_ohm = mag(zl)
echo "zdet_10m_mag_ohm = $&zdet_10m_mag_ohm"
echo "zdet_10m_ph_deg = $&zdet_10m_ph_deg"
echo "zdet_10m_load_ohm = $&zdet_10m_load_ohm"

* RF STEP
* A 25th of a period: det - det_ref is read after a 3 ns filter, and the output from each
* period's fundamental.
let tmax = 1/f0/25
save v(det) v(det_ref) v(rfout) v(emf)
tran 0.2p 100n 0 $&tmax
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata det_step.txt v(det) v(det_ref) v(rfout) v(emf)
echo "step_on_s = 10e-9"
echo "step_off_s = 50e-9"
echo "tstop_s = 100e-9"
.endc
.end
