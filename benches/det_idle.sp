pa28 detector offset: det - det_ref with no RF, the amplifier idle
.include cells/pa_core.sp
.include cells/pa28.sp

* AMPLIFIER, ENABLED AND IDLE
* The det bench's loads with no RF, on the whole amplifier. The mismatch samples run this deck
* alone: the whole curve took about 100 s a sample.
Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low by the transceiver's CMOS driver
Rpd  pdd pd 1k
Rin  rfin 0 50
Xdut rfin rfout vcc 0 pd det det_ref pa28
Cdet det 0 1p                         $ the ADC's inputs
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f
Vac  rfout 0 dc 0                     $ the det bench's RF source, at zero

.control
set num_threads=1
save v(det) v(det_ref)
tran 0.2p 10n 0 3p
rusage time trantime tranpoints
let dd = v(det) - v(det_ref)
meas tran d_off avg dd from=5n to=10n
let det_mv_offset = 1e3*d_off
echo "det_mv_offset = $&det_mv_offset"
.endc
.end
