* pa_inmatch: input network of pa28 at 28 GHz: L-match from 50 ohm to the array's bases,
* DC block, and the stabiliser.
* Ports: in (50 ohm RF input), out (to pa_core's rfb: the array's bases, biased inside the core),
*        gnd.
* Topology: in -- shunt coil to gnd -- series DC block -- node a -- stabiliser (rppd || cmim) -- out,
*           with a shunt rppd-cmim branch from node a to gnd.
* The core's small-signal input at rfb (tt, 45 pH emitter coil, pa_outmatch in place) is about
* 20 - j28 ohm at 28 GHz; the shunt coil at the 50 ohm side and the series path (DC block,
* bypassed stabiliser) turn it into 50 ohm. Sized on the whole amplifier in ngspice .sp, 1-60 GHz,
* with the emitter coil L_E = 45 pH, stability at ff_cold and output power at tt (2 dBm).
.subckt pa_inmatch in out gnd
* Shunt coil, 320 pH (Q 15): the L-match's shunt arm at the 50 ohm side (+j56 ohm at 28 GHz),
*   set at rated drive (2 dBm available, tt transient), where it gave 0.15 dB more output than 240 pH;
*   it also shorts the input port at DC and below a few GHz, far from the band.
Xlsh in gnd coil_q15 l=320p
* DC block, 1.0 pF cap_cmim (25.8 x 25.8 um): -j5.7 ohm at 28 GHz, taken into the match;
*   with the shunt coil it is a high-pass that cuts the array's gain below 10 GHz.
Xcb in a cap_cmim w=25.8u l=25.8u
* Stabiliser, series: 60 ohm rppd (w 3.3 um, l 0.5 um: 257 ohm/sq body + 70 ohm.um of heads)
*   bypassed by 0.55 pF cap_cmim (19.1 x 19.1 um, -j10.3 ohm at 28 GHz). At 28 GHz the cap
*   carries most of the drive; at 8-14 GHz (where the array's gain and feedback made K dip to 0.4
*   at ff_cold without it) the resistor adds about 20 ohm of loss in series with the bases.
*   The cap sets the trade: 0.45 pF gave K 1.68 at ff_cold and 7.8 dBm at tt, 0.7 pF K 1.0 and
*   8.5 dBm; 0.55 pF gives K 1.26 (the ff_cold target is 1.2) and 8.2 dBm.
Xrst a out gnd rppd w=3.3u l=0.5u
Xcst a out cap_cmim w=23.1u l=23.1u
* Stabiliser, shunt: 600 ohm rppd (w 1 um, l 2.06 um) in series with 0.1 pF cap_cmim (8.1 x 8.1 um):
*   a resistive load at node a from about 3 GHz up; it lifted K at ff_cold by about 0.2 for
*   0.2 dB of gain at 28 GHz.
Xrsh a s gnd rppd w=1u l=2.06u
Xcsh s gnd cap_cmim w=8.1u l=8.1u
* Estimated wire loads (first cut, before layout):
*   in: 40 um of TopMetal2 from the pad to the coil and the DC block: 5 fF
cw_in in gnd 5f
*   a: 30 um between the DC block and the stabiliser, Metal5: 3 fF
cw_a a gnd 3f
*   out: 40 um from the stabiliser to the core's rfb strap, TopMetal1: 5 fF
cw_out out gnd 5f
*   s: 10 um between the shunt resistor and its cap: 1 fF
cw_s s gnd 1f
.ends pa_inmatch
