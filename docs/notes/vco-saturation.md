# vco: core HBTs saturating and the amplitude running away

**Seen.** First version (coil 1 nH, tail 2.5 mA, bases coupled from the opposite collector by 40 fF
alone): 2.2 V peak differential, base-collector forward bias of 0.86 to 0.88 V at the peak
(`vbc_max`), 13 GHz; with the 1.5 nH coil and a 1.4 mA tail, 1.1 to 1.7 V and 0.79 V of forward
Vbc, and the supply current changed from band to band in ways that the tail did not explain
(bench `vco`, typ, runs of the first hour in `build/signoff/vco.sim.vco/spec/vco/typ`).

**Cause.** The coupling capacitor alone passed about two thirds of the tank swing to the bases, so
the pair ran deep in class C: each base rose far above the collector of the same device at the
trough of the swing, and the rectified base current moved the base and tail bias with the amplitude.

**Fix.** A capacitive divider at each base (40 fF coupling, 40 fF cap_cmim to gnd) passes about 0.4 of
the swing, the base bias is vcc - 0.24 V, and the tail is 0.99 mA plus the bank-dependent segments.
Forward Vbc at the largest swing is now 0.38 V at typ, 0.18 V at slow (125 C) and 0.57 V at fast
(-40 C, where a junction conducts far less at a given voltage); see the header of circuits/vco.spice.
