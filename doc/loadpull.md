# Load-pull of the core at 28 GHz

The core was load-pulled in ngspice transient at 28 GHz, corner tt, with 2 dBm available from 50 ohm through the input match `cells/pa_inmatch.sp` and L_E = 45 pH from the top cell. The core netlist is `build/extracted/pa_core.spice`, the drawn core's extracted netlist (capacitance only, 36.3 fF of it at `coll`). Each point settled for 15 ns and was measured over the last 20 of 21 periods, with reltol 1e-4, trtol 1 and a step of at most 1/100 of a period. The tables and the plot were written by `make loadpull`.

The tuner presents R + jX to the collector and shorts the harmonics. The output match's supply choke (coil_q15, 276 pH, read from `cells/pa_outmatch.sp`) sits in parallel with it, so the output match must present Z_coll = (R + jX) || choke at `coll`. Pout is the power into R, ahead of the output match's loss.

## Optimum and present load

| load | R + jX (tuner) | Z_coll | Pout | PAE | Pdc | Idc | gain | v(coll) |
|---|---|---|---|---|---|---|---|---|
| optimum | 130.0 -25.0j ohm | 19.8 +43.1j ohm | 11.64 dBm | 33.2 % | 39.1 mW | 15.64 mA | 9.64 dB | 0.52 to 4.48 V |
| present output match | 103.5 -25.5j ohm | 23.5 +41.1j ohm | 11.68 dBm | 32.3 % | 40.6 mW | 16.26 mA | 9.68 dB | 0.70 to 4.30 V |

The optimum is the point of highest PAE within 0.5 dB of the grid's most output power. The present load is the output match's own impedance at `coll` at 28 GHz (ngspice AC of pa_outmatch into 50 ohm, without the detector's tap), with the choke taken back out to give the tuner's setting. Both rows see the tuner's harmonic short, not the output match's own harmonic loads. The present load gives 0.04 dB more output power and 0.9 points less PAE than the optimum. It lies inside the 0.5 dB window around the grid's most output power (11.69 dBm), so the optimum lies near the present load. The optimum lies inside the grid, which brackets it.

![Load-pull contours](loadpull.png)

## Grid

| R (ohm) | X (ohm) | Z_coll (ohm) | Pout (dBm) | PAE (%) | Pdc (mW) | Idc (mA) | gain (dB) |
|---|---|---|---|---|---|---|---|
| 70.0 | -100.0 | 26.5 +60.5j | 10.49 | 23.6 | 40.8 | 16.30 | 8.49 |
| 70.0 | -75.0 | 32.7 +54.8j | 10.99 | 26.3 | 41.7 | 16.69 | 8.99 |
| 70.0 | -50.0 | 35.1 +44.8j | 11.30 | 28.1 | 42.4 | 16.97 | 9.30 |
| 70.0 | -25.0 | 30.9 +35.3j | 11.38 | 28.3 | 42.9 | 17.15 | 9.38 |
| 70.0 | +0.0 | 23.4 +30.8j | 11.12 | 26.5 | 43.0 | 17.18 | 9.12 |
| 70.0 | +25.0 | 17.0 +30.3j | 10.70 | 23.7 | 42.8 | 17.11 | 8.70 |
| 90.0 | -100.0 | 23.8 +56.4j | 10.85 | 26.8 | 39.5 | 15.82 | 8.85 |
| 90.0 | -75.0 | 27.2 +51.9j | 11.30 | 29.4 | 40.5 | 16.20 | 9.30 |
| 90.0 | -50.0 | 28.3 +45.5j | 11.55 | 30.9 | 41.1 | 16.44 | 9.55 |
| 90.0 | -25.0 | 25.9 +39.3j | 11.62 | 31.2 | 41.5 | 16.60 | 9.62 |
| 90.0 | +0.0 | 21.5 +35.5j | 11.46 | 29.8 | 41.7 | 16.66 | 9.46 |
| 90.0 | +25.0 | 17.0 +34.2j | 11.13 | 27.4 | 41.5 | 16.62 | 9.13 |
| 110.0 | -100.0 | 21.3 +53.9j | 10.95 | 28.5 | 38.1 | 15.25 | 8.95 |
| 110.0 | -75.0 | 23.3 +50.3j | 11.40 | 31.1 | 39.3 | 15.73 | 9.40 |
| 110.0 | -50.0 | 23.8 +45.9j | 11.63 | 32.5 | 39.9 | 15.97 | 9.63 |
| 110.0 | -25.0 | 22.4 +41.7j | 11.69 | 32.7 | 40.3 | 16.11 | 9.69 |
| 110.0 | +0.0 | 19.6 +38.6j | 11.57 | 31.6 | 40.4 | 16.16 | 9.57 |
| 110.0 | +25.0 | 16.5 +37.0j | 11.30 | 29.5 | 40.3 | 16.14 | 9.30 |
| 130.0 | -100.0 | 19.2 +52.2j | 10.89 | 29.2 | 36.6 | 14.66 | 8.89 |
| 130.0 | -75.0 | 20.5 +49.5j | 11.32 | 31.6 | 37.9 | 15.16 | 9.32 |
| 130.0 | -50.0 | 20.7 +46.2j | 11.57 | 33.0 | 38.7 | 15.48 | 9.57 |
| 130.0 | -25.0 | 19.8 +43.1j | 11.64 | 33.2 | 39.1 | 15.64 | 9.64 |
| 130.0 | +0.0 | 17.9 +40.7j | 11.55 | 32.3 | 39.3 | 15.70 | 9.55 |
| 130.0 | +25.0 | 15.7 +39.2j | 11.32 | 30.5 | 39.2 | 15.67 | 9.32 |
| 150.0 | -100.0 | 17.5 +51.1j | 10.74 | 29.2 | 35.3 | 14.10 | 8.74 |
| 150.0 | -75.0 | 18.3 +49.0j | 11.12 | 31.2 | 36.4 | 14.54 | 9.12 |
| 150.0 | -50.0 | 18.5 +46.5j | 11.36 | 32.5 | 37.2 | 14.87 | 9.36 |
| 150.0 | -25.0 | 17.8 +44.1j | 11.44 | 32.8 | 37.7 | 15.07 | 9.44 |
| 150.0 | +0.0 | 16.5 +42.2j | 11.38 | 32.1 | 37.8 | 15.14 | 9.38 |
| 150.0 | +25.0 | 14.8 +40.8j | 11.17 | 30.5 | 37.8 | 15.10 | 9.17 |
| 170.0 | -100.0 | 16.1 +50.4j | 10.54 | 28.7 | 34.0 | 13.58 | 8.54 |
| 170.0 | -75.0 | 16.6 +48.6j | 10.87 | 30.4 | 34.9 | 13.96 | 8.87 |
| 170.0 | -50.0 | 16.7 +46.7j | 11.08 | 31.5 | 35.6 | 14.25 | 9.08 |
| 170.0 | -25.0 | 16.2 +44.8j | 11.16 | 31.8 | 36.1 | 14.43 | 9.16 |
| 170.0 | +0.0 | 15.2 +43.2j | 11.10 | 31.2 | 36.3 | 14.51 | 9.10 |
| 170.0 | +25.0 | 14.0 +42.0j | 10.93 | 29.8 | 36.2 | 14.49 | 8.93 |
