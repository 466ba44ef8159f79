# Review table

One line for each finding of the design review of the plan (R1 to R11), and for the cases of the
second review; what shows each fixed, and by which test or run. "Open" says why.

| id | finding | fixed by | shown by |
|---|---|---|---|
| R1 | unbypassed ballast and a coil with wL/Q as its DC resistance cost the swing | 2 pF cmim across each cell's 65 ohm ballast; coil_q15 has the metal's DC resistance and a loss resistor for Q = 15 | power bench at tt (8.23 dBm, schematic); coil Q = 15.0 at 28 GHz from an ac run of coil_q15 alone (not kept as a bench). Open: power at ss_cold (7.39 dBm) misses; the bypass's effect on K from 1 to 10 GHz is in the sparam bench's K (met at every corner) |
| R2 | the common-base HBT took the whole swing | vcas decoupled by 70 fF so the bases follow about 40 % of the swing; the power bench prints Vce of each role | power bench, five corners; stretch rows print them. Open: common-base Vce 2.12 V peak at ff_cold and 0.26 V least at ff_cold |
| R3 | sharing sigma budget too loose for the worst of 30 x N | each cell's CE side is two instances; 65 mV ballast; cell sigma 1.9 % | bias bench, 30 samples at tt: worst 5.26 % (schematic; extracted not yet) |
| R4 | twoport's one symmetric test could not catch swapped ports or a wrong sign | refusals of uncovered bands and non-finite values; hand-worked uneven non-reciprocal case | tests/test_twoport.py: attenuator in ngspice, the hand case in both orders and ports swapped, the 40 GHz cut refused |
| R5 | plain sums on the uneven grid, supply sign, Pin | trapezoid integration over real time; Pdc with -i(vcc); Pin = Vemf^2/(8*50) | tests/test_power.py on a waveform ngspice produced, Pin/Pout both orders, sign checked |
| R6 | start-up shown only by releasing pd | second run: vcc ramps from zero over 1 us with pd low; settle is the worse run | bias bench, five corners (power-on error below 0.001 %). The planted fault is not built (pending): cutting the start-up device moves no row |
| R7 | .sp could run at a zero-current point | start-up acts at DC; sparam prints iq_op_ma and its post voids the run outside 2.5 to 10 mA | sparam bench, five corners (iq_op 3.9 to 5.5 mA) |
| R8 | pa_inmatch took a vb that the core did not bring out | bias fed inside the core onto rfb through 1.04 kohm rppd; pa_inmatch is in, out, gnd | the netlist; power bench at tt |
| R9 | a 10 ns pole misses 5 % at 50 ns | start-up and mirror sized so the array runs about 10 ns after enable | bias bench, five corners: at most 0.050 % |
| R10 | K budgeted at typical; ff_cold binds | L_E 45 pH and the stabiliser sized at ff_cold | sparam bench: K 1.38 at ff_cold (target 1.2 met). Open: \|delta\| 0.985 (target 0.9; row < 1 met); extracted not yet |
| R11 | CI time of repeated driven transients | about 25 ns settling; one transient a corner | .ci/run prints each step's time; the model bench is not built yet |
| 2-1 | an amplifier whose pd does nothing passes every row | bias bench prints the supply current with pd high before enable and after pd rises again; project row ioff <= 10 uA | bias bench, five corners: at most 0.073 uA |
