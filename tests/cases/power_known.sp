known power record for meas.power: a 28 GHz sine of known amplitude into resistors
* Source: EMF 0.796 V peak behind 50 ohm into a matched 50 ohm input: available power
* Pin = 0.796^2/(8*50) = 1.584 mW = 2.0 dBm. A voltage-controlled source of gain AV drives the
* 50 ohm load from the input node (half the EMF): v(rfout) = AV*0.398 V peak, so
* Pout = (AV*0.398)^2/(2*50). AV = 4: 25.35 mW (14.04 dBm, gain 12.04 dB);
* AV = 0.5: 0.396 mW (-4.02 dBm, gain -6.02 dB).
* Supply: 2.5 V into 250 ohm (10 mA) and a 28 GHz current of 5 mA peak that averages to zero
* over whole periods: Pdc = 25 mW; ngspice's i(vvcc) is negative (the supply delivers).
* Writes power_known.txt: v(rfout), i(vld) (positive into the load), v(vcc), i(vvcc).
.param av=4
Bsrc emf 0 v = '0.796*sin(2*3.141592653589793*28e9*time)'
Rs   emf rfin 50
Rin  rfin 0 50
Eamp rfout 0 rfin 0 {av}
Vld  rfout ld 0
Rld  ld 0 50
Vvcc vcc 0 2.5
Rcc  vcc 0 250
Iac  vcc 0 dc 0 sin(0 5m 28e9)
.control
set num_threads=1
tran 0.2p 1.5n 0 0.5p
wrdata power_known.txt v(rfout) i(vld) v(vcc) i(vvcc)
.endc
.end
