# bias: the Vgs/R follower ran out of drain room at the slow corner

Seen: in the first version with a Vgs/R branch (MNa 2/2 um, follower MNb 4/1 um, its drain on the
summing PMOS diode), the slow corner showed the follower's source at 0.475 V and its drain (the sum
node) at 0.547 V: 72 mV, deep in triode. The loop held the current anyway by raising MNb's gate y to
0.96 V, which left the PMOS MP3 that feeds MNa with 0.18 V of Vsd at vdd = 1.14 V.

Cause: Vgs(MNa) in moderate inversion (0.41 to 0.48 V over the corners) plus the PMOS diode's Vsg
(0.59 V at the slow corner) is about the whole of vdd.

Fix: MNa is now 8/1 um, in weak inversion: Vgs is 0.27 to 0.28 V at the three corners, the follower
has 0.39 V (slow) of drain room and y sits at 0.60 to 0.62 V. R2 was shortened to keep the current
(this also changed the temperature slope of the Vgs/R part; see bias-constant-gm-spread.md).

Run that showed it: `signoff sim signoff/nossclk.toml bias --corner slow` on the operating-point
exploration deck (node voltages printed).
