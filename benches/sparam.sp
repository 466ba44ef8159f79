pa28 small-signal S-parameters, 1 to 60 GHz, at the quiescent point
* Port 1 at rfin, port 2 at rfout, 50 ohm each. The operating point's supply current is printed
* (iq_op_ma) and benches/sparam_post.py voids the run outside its window: a zero-current
* solution would give K >> 1 and |delta| < 1 without meaning (review R7).
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled)
Rpd  pdd pd 1k                        $ the driver's output resistance
V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut rfin rfout vcc 0 pd det det_ref pa28
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p

.control
set num_threads=1
op
let iq_op = -i(vvcc)*1000
echo "iq_op_ma = $&iq_op"
sp lin 237 1e9 60e9
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
