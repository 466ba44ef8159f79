pa28 two-tone bench: tones at 28.000 and 28.010 GHz, from 50 ohm into 50 ohm
* Run by model/sweeps.py in a folder holding the corner's header and netlist, the top cell and
* drive.inc, which sets the EMF envelope of each tone (PWL), the weight of the second (0 for the
* one-tone floor run), the record's start, the stop time and the steps a period.
.include header.spice
.include cells.spice
.include pa28.sp
.include drive.inc

Vvcc vcc 0 {vdd}
Vpd  pdd 0 0                          $ pd held low (enabled) by the transceiver's CMOS driver
Rpd  pdd pd 1k                        $ the driver's output resistance
Bsrc emf 0 v = 'v(env)*(sin(2*3.141592653589793*28e9*time) + tone2*sin(2*3.141592653589793*28.01e9*time))'
Rs   emf rfin 50                      $ 50 ohm source
X1   rfin rfout vcc 0 pd det det_ref pa28
Rld  rfout 0 50                       $ 50 ohm load
Cdet det 0 1p                         $ the ADC's input
Cdrf det_ref 0 1p
Cwdet det 0 10f                       $ 150 um routes to the ADC, 0.07 fF/um
Cwdrf det_ref 0 10f

.control
set num_threads=1
* Same tolerances as the power bench: with ngspice's defaults the error of each step accumulates.
option reltol=1e-4 trtol=1
let tmax = 1/28e9/drive_steps
let tstop = drive_tstop
let tstart = drive_tstart
save v(emf) v(rfout)
tran 0.2p $&tstop $&tstart $&tmax
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(emf) v(rfout)
.endc
.end
