pa28 small-signal S-parameters, 1 to 60 GHz, at the quiescent point
.include cells/pa_core.sp
.include cells/pa28.sp

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled)
Rpd  pdd pd 1k                        $ the driver's output resistance
* PORTS, 50 OHM EACH
V1   rfin 0 dc 0 ac 1 portnum 1 z0 50
V2   rfout 0 dc 0 ac 1 portnum 2 z0 50
Xdut rfin rfout vcc 0 pd det det_ref pa28
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f

.control
set num_threads=1
* OPERATING POINT
* The supply current is printed for the post step, which voids the run outside its window
* because a solution without current would still give K >> 1 and |delta| < 1.
op
let iq_op = -i(vvcc)*1000
echo "iq_op_ma = $&iq_op"
sp lin 237 1e9 60e9
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
