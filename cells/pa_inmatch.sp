.subckt pa_inmatch in out gnd

* L-MATCH
* The array's input at rfb is about 20 - j28 ohm at 28 GHz. The shunt coil at the 50 ohm side and
* the series path turn it into 50 ohm; with the DC block the coil is a high-pass that cuts the
* array's gain below 10 GHz, where K dipped to 0.4 at ff_cold without a stabiliser.
Xlsh in gnd coil_q15 l=320p                   $ +j56 ohm, 0.15 dB more output at 2 dBm than 240 pH
Xcb in a cap_cmim w=25.8u l=25.8u             $ 1.0 pF DC block, -j5.7 ohm taken into the match

* STABILISER
* The series resistor adds about 20 ohm in series with the bases from 8 to 14 GHz, while at 28 GHz
* its bypass carries the drive. Once the output match was retuned to the extracted collector, K
* at ff_cold had room, so the bypass went from 0.55 to 0.8 pF for 0.1 dB more at ss_hot.
Xrst a b gnd rppd w=3.3u l=0.5u               $ 60 ohm
Xcst a b cap_cmim w=23.1u l=23.1u             $ 0.8 pF, -j7.1 ohm at 28 GHz
Xrsh a s gnd rppd w=1u l=2.06u                $ 600 ohm shunt, a resistive load from about 3 GHz up
Xcsh s gnd cap_cmim w=8.1u l=8.1u             $ 0.1 pF
* The base stopper damps the 57 pH base strap against the array's input near 60 GHz, where K fell
* to 0.59 at ff_cold without it. With the strap's own 2 ohm it makes about 6 ohm.
Xrbs b out gnd rppd w=40u l=0.4u              $ 4.3 ohm

* ESTIMATED WIRE LOADS
cw_in in gnd 5f                               $ 40 um of TopMetal2 from the pad
cw_a a gnd 3f                                 $ 30 um of Metal5 to the stabiliser
cw_b b gnd 1f                                 $ stabiliser to the base stopper
cw_out out gnd 5f                             $ 40 um of TopMetal1 to the core's rfb strap
cw_s s gnd 1f                                 $ 10 um between the shunt resistor and its cap
.ends pa_inmatch
