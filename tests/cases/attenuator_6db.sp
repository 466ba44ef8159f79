matched 6 dB pi attenuator, 50 ohm, S-parameters 1 to 60 GHz (meas.twoport's known case)
* Shunt 150.5 ohm, series 37.35 ohm: S11 = S22 = 0, S21 = S12 = 0.5012 (-6.0 dB).
* Expected: K = (1 + |S21|^4)/(2 |S21|^2) = 2.12, |delta| = |S21|^2 = 0.25, S21 = -6.0 dB.
* Writes attenuator_6db.s.txt (wrdata of s_1_1 s_2_1 s_1_2 s_2_2) in the working folder.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 150.5
R2 p1 p2 37.35
R3 p2 0 150.5
.control
set num_threads=1
sp lin 60 1e9 60e9
wrdata attenuator_6db.s.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
