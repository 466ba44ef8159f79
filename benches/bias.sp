* bias: enable and power-on transients of the power core; supply, array and unit-cell currents.
* Run 1: vcc steady at vdd; pd high, falls at 10 ns (enable), rises again at 150 ns, run to 200 ns.
* Run 2: vcc ramps from 0 to vdd over 1 us with pd low (power-on start-up), run to 1.3 us.
* Prints iq_ma, iarray_ma, settle_err_pct (worse run), cell_dev_pct, ioff_ua, iarray_off_ua,
* vb_v, vcas_v. A failed measure leaves its vector undefined and the echo then voids the run.
.include cells/pa_core.sp
.include cells/coil_q15.sp
.param v0={vdd} tr=1n ph={vdd}
* Supply: steady (run 1) or a 1 us ramp from zero (run 2).
Vsup vcc 0 PWL(0 {v0} {tr} {vdd})
* pd from an ideal pulse source through 1 kohm (rppd), 100 ps edges.
Vpd pds 0 PWL(0 {ph} 10n {ph} 10.1n 0 150n 0 150.1n {ph})
XRpd pds pd 0 rppd w=1u l=3.6u
Xdut rfb emit coll vcc 0 pd idet idet_ref pa_core
* Emitter degeneration coil, 40 pH, to ground.
XLe emit 0 coil_q15 l=40p
* Collector choke 0.5 nH to vcc; Vcm measures the array's collector current.
XLc coll nch coil_q15 l=0.5n
Vcm vcc nch 0
* Stand-in for the input match at rfb: 0.3 pF cap_cmim to 50 ohm (rppd) to ground.
XCin rfb rin cap_cmim w=14.1u l=14.1u
XRin rin 0 0 rppd w=10u l=1.65u
* Stand-ins for the detector's follower and its replica: diode-connected npn13G2 from vcc.
XQf1 vcc vcc idet 0 npn13G2 Nx=1
XQf2 vcc vcc idet_ref 0 npn13G2 Nx=1
.control
set num_threads=1
* Unit currents from their ballasts' drops: the four ballasts are alike, so the spread needs no
* resistor value, and the units' nets keep their names in the extracted core where single HBTs do not.
save i(vsup) i(vcm) v(xdut.vb) v(xdut.vcas) v(emit) v(xdut.xu1.eb) v(xdut.xu2.eb) v(xdut.xu3.eb) v(xdut.xu4.eb)
* ---- run 1: enable from pd with vcc up ----
tran 20p 200n 0 200p
let isup = -i(vsup)
let iarr = i(vcm)
let ic1 = v(xdut.xu1.eb) - v(emit)
let ic2 = v(xdut.xu2.eb) - v(emit)
let ic3 = v(xdut.xu3.eb) - v(emit)
let ic4 = v(xdut.xu4.eb) - v(emit)
meas tran r1_iq AVG isup from=145n to=149n
meas tran r1_ia AVG iarr from=145n to=149n
meas tran r1_ioff_a AVG isup from=8n to=9.9n
meas tran r1_ioff_b AVG isup from=190n to=200n
meas tran r1_iaoff_a AVG iarr from=8n to=9.9n
meas tran r1_iaoff_b AVG iarr from=190n to=200n
meas tran r1_amax MAX iarr from=70n to=149n
meas tran r1_amin MIN iarr from=70n to=149n
meas tran r1_c1 AVG ic1 from=145n to=149n
meas tran r1_c2 AVG ic2 from=145n to=149n
meas tran r1_c3 AVG ic3 from=145n to=149n
meas tran r1_c4 AVG ic4 from=145n to=149n
meas tran r1_vb FIND v(xdut.vb) AT=149n
meas tran r1_vcas FIND v(xdut.vcas) AT=149n
* ---- run 1 figures (held as variables: the next run makes a new plot) ----
let iq_ma = 1e3*r1_iq
let iarray_ma = 1e3*r1_ia
let e1 = 100*max(abs(r1_amax - r1_ia), abs(r1_amin - r1_ia))/r1_ia
let cm = (r1_c1 + r1_c2 + r1_c3 + r1_c4)/4
let cd = max(max(abs(r1_c1 - cm), abs(r1_c2 - cm)), max(abs(r1_c3 - cm), abs(r1_c4 - cm)))
let cell_dev_pct = 100*cd/cm
let ioff_ua = 1e6*max(r1_ioff_a, r1_ioff_b)
let iarray_off_ua = 1e6*max(r1_iaoff_a, r1_iaoff_b)
echo "iq_ma = $&iq_ma"
echo "iarray_ma = $&iarray_ma"
echo "settle_pd_pct = $&e1"
echo "cell_dev_pct = $&cell_dev_pct"
echo "ioff_ua = $&ioff_ua"
echo "iarray_off_ua = $&iarray_off_ua"
echo "vb_v = $&r1_vb"
echo "vcas_v = $&r1_vcas"
set e1v = $&e1
* ---- run 2: power-on ramp with pd low ----
alterparam v0=0
alterparam tr=1u
alterparam ph=0
reset
tran 100p 1.3u 0 2n
let isup2 = -i(vsup)
let iarr2 = i(vcm)
meas tran r2_fin AVG iarr2 from=1.29u to=1.3u
meas tran r2_amax MAX iarr2 from=1.05u to=1.3u
meas tran r2_amin MIN iarr2 from=1.05u to=1.3u
* ---- run 2 figures; settle_err_pct is the worse of the two runs ----
let e2 = 100*max(abs(r2_amax - r2_fin), abs(r2_amin - r2_fin))/r2_fin
let settle_err_pct = max($e1v, e2)
echo "settle_poweron_pct = $&e2"
let ia2 = 1e3*r2_fin
echo "iarray_poweron_ma = $&ia2"
echo "settle_err_pct = $&settle_err_pct"
.endc
.end
