pa_det transfer curve: det - det_ref against output power at 28 GHz, -10 to 10 dBm
* sense is driven from a 50 ohm source and loaded by the 50 ohm load, as the amplifier's output
* node: output power P (dBm) into the load is a peak of sqrt(0.1*10^(P/10)) V at sense, from an
* EMF of twice that. The drive steps, 20 ns a level (0.5 ns ramps): off, -10, -5, 0, 5, 10 dBm;
* det - det_ref is averaged over the last 5 ns of each level (filter time constant about 3 ns).
* idet and idet_ref are pulled down by two ideal 50 uA sinks, standing in for the core's bias.
* The ADC's input is 1 pF on each of det and det_ref.
* Prints det_mv_offset and det_mv_m10 ... det_mv_p10 (mV), the idle supply current idd_ua, the
* followers' emitter level ve_idle_v, and tap_loss_db (the tap's loading of the 50 ohm output
* at 28 GHz, from .ac at the idle point) and tap_loss_p10_db (from the power the detector takes
* at 10 dBm, in the transient).
.param f0=28e9
Vvcc vcc 0 {vdd}
* the drive's peak voltage at sense, stepped (ideal source at the bench's port)
Vamp amp 0 pwl(0 0  20n 0  20.5n 0.1  40n 0.1  40.5n 0.17783  60n 0.17783  60.5n 0.31623
+ 80n 0.31623  80.5n 0.56234  100n 0.56234  100.5n 1.0  120n 1.0)
Bsrc emf 0 v = '2*v(amp)*sin(2*3.141592653589793*28e9*time)' $ EMF: twice the matched peak
Vac  emf emfs dc 0 ac 1                $ small-signal drive for the tap's loading (.ac only)
Rs   emfs sense 50                     $ 50 ohm source
Rld  sense 0 50                        $ the amplifier's 50 ohm load
Vtap sense sensed 0                    $ senses the RF current into the tap
Xdet sensed det det_ref vcc 0 idet idet_ref pa_det
Iid  idet 0 50u                        $ stand-in for the core's 50 uA sink
Iidr idet_ref 0 50u                    $ stand-in for the core's 50 uA sink
Cadc det 0 1p                          $ the ADC's input
Cadr det_ref 0 1p                      $ the ADC's input

.control
set num_threads=1
save v(det) v(det_ref) i(vvcc) v(idet) v(sense) i(vtap)
tran 0.2p 120n 0 1.5p
let dd = v(det) - v(det_ref)
meas tran d_off avg dd from=15n to=20n
meas tran d_m10 avg dd from=35n to=40n
meas tran d_m5 avg dd from=55n to=60n
meas tran d_0 avg dd from=75n to=80n
meas tran d_p5 avg dd from=95n to=100n
meas tran d_p10 avg dd from=115n to=120n
meas tran idd avg i(vvcc) from=15n to=20n
meas tran ve avg v(idet) from=15n to=20n
* the power that the detector takes from the output at 10 dBm, against the 10 mW in the load
let ptap = v(sense)*i(vtap)
meas tran ptap_p10 avg ptap from=115n to=120n
let tap_loss_p10_db = 10*log10(1 + ptap_p10/10m)
let det_mv_offset = d_off*1000
let det_mv_m10 = d_m10*1000
let det_mv_m5 = d_m5*1000
let det_mv_0 = d_0*1000
let det_mv_p5 = d_p5*1000
let det_mv_p10 = d_p10*1000
let idd_ua = -idd*1e6
echo "det_mv_offset = $&det_mv_offset"
echo "det_mv_m10 = $&det_mv_m10"
echo "det_mv_m5 = $&det_mv_m5"
echo "det_mv_0 = $&det_mv_0"
echo "det_mv_p5 = $&det_mv_p5"
echo "det_mv_p10 = $&det_mv_p10"
echo "idd_ua = $&idd_ua"
echo "ve_idle_v = $&ve"
echo "tap_loss_p10_db = $&tap_loss_p10_db"
* the tap's loading: |v(sense)| against 0.5, its value with no detector
ac lin 1 28e9 28e9
let tap_loss_db = -20*log10(mag(v(sense))/0.5)
echo "tap_loss_db = $&tap_loss_db"
.endc
.end
