# fll_cp: charge kick into out when en rises

## What was seen
In a transient of the whole loop (typ, sub-sampling detector off), fll_en rising with up = dn = 0
and ctl held only by the loop filter (12 kohm in series with 20 pF, 1.5 pF in shunt) moved ctl
from 0.520 V up 10 mV, down 130 mV over about 17 ns and back up 190 mV by 30 ns after the enable.
The helper loop is enabled again after a loss of lock, and a kick of that size throws the
oscillator off by tens of MHz.

The bench benches/fll_cp.sp now has an enable-kick run: out on the filter stand-in alone (ideal
12 kohm + 20 pF, 1.5 pF in shunt; a 10 Mohm bench resistor only sets the DC level), en rising with
a 100 ps edge behind 1 kohm, up = dn = 0, from out = 0.52 V (and from 0.2 V and 1.0 V). It prints
en_kick_mv (largest |out - its value at the enable| over 200 ns) and en_q_fc (net charge into out
over those 200 ns). With the circuit as it was (the enable-kick part of the bench run through
signoff on the old schematic at each corner; later runs have since replaced those run folders):

| corner | en_kick_mv | en_q_fc | en_kick_02_mv | en_kick_10_mv |
|--------|-----------:|--------:|--------------:|--------------:|
| typ    | 101.7      | 9.2     | 53.9          | 102.8         |
| slow   | 98.1       | 6.6     | 53.6          | 101.3         |
| fast   | 96.1       | 11.3    | 54.1          | 99.6          |

## Cause
The replica loop's capacitor C_x (about 1 pF) went from the replica node x to out. While en is
low, a transmission gate tied x to out, so C_x held no charge, but the loop itself starts from
the rails: nb rises in about 20 ns while vbp, pulled to vdd while en was low and loaded by the
PMOS sources' gates, takes about 30 ns to come down. In that time the replica's NMOS pulls x from
0.52 V down to 0.19 V and then the PMOS side brings it back (0.59 V at 70 ns), and through C_x
(against the filter's 1.5 pF, the 20 pF being behind 12 kohm) out followed: +10 mV as the replica
switches closed, -100 mV at 35 to 40 ns, back above the start at 50 to 70 ns. The waveforms of x,
dum, vbp and the OTA tails in that run show it; the output switches stay off throughout and the
dummy buffer's node dum (which also falls to 0.2 V) has no capacitor to out.

With C_x moved to dum, a second, smaller path remained (4.9 mV at typ): the gate charge of the
four devices whose gates sense out (the out-side inputs of the replica's two OTAs and of the
buffer's two). Their tails start floating and end near out - Vgs (NMOS) or out + Vsg (PMOS), and
while x and dum swing the pairs go fully one way and then the other; each change of a channel's
charge is drawn from out. Timing the bias start-up to avoid the swings was tried: an RC on nb
(4.4 -> 3.5 mV) and a capacitive kick of vbp and vbt from en (6.6 mV, the PMOS side then led);
neither removed it.

## Fix
1. C_x goes from x to dum (the buffered copy of out) and the off-state gate ties x to dum, so x's
   start-up swing lands on the buffer's node and not on out.
2. Delayed sense connection: the four sensing gates sit on a node os. A transmission gate ties os
   to out while en is low and again once a timer has run down after en rises (node dl,
   precharged to vdd while en is low, discharged by a 3.7 uA NMOS mirror of nb into 0.6 pF, into
   a NAND with en). The connection comes 115 / 126 / 103 ns after en (typ / slow / fast), after
   the loops have settled (en_settle_ns 67 to 80 ns). Meanwhile the loops settle against os,
   which C_os (0.2 pF) and the gates hold; their charge moves os (by up to 30 mV) and not out.
   With en low there is still no current: dl sits at vdd with its mirror off, the NAND and
   inverter are static; after the connection dl is at gnd and the mirror carries nothing.

## Runs after the fix (whole bench, build/signoff/fll_cp.sim.fll_cp/spec/fll_cp/CORNER)

| corner | en_kick_mv | en_q_fc | en_kick_02_mv | en_kick_10_mv | en_con_ns |
|--------|-----------:|--------:|--------------:|--------------:|----------:|
| typ    | 0.23       | 0.62    | 2.8           | 4.2           | 115       |
| slow   | 0.30       | -0.70   | 2.5           | 6.0           | 126       |
| fast   | 0.31       | 0.90    | 2.6           | 3.4           | 103       |

Everything else the bench measures is unchanged (currents, mismatch, 1 ns charges at 0.6 V,
inj_fc, inj_dn_fc, input capacitance, power; see the header of circuits/fll_cp.spice), except:
leak_na at slow 0.41 nA (0.36 before: the sense gate's junctions on out), off_leak_na at slow
0.41 nA (0.77 before: x is no longer on out when off), the 1 ns up pulse at 1.0 V at slow -10.3 %
(-8.8 % before), step_xerr_mv about 180 mV (8 to 13 before: x follows dum, which lags a 0.2 V
step of out in 1 ns; step_settle_ns is 31 / 43 / 37 against 39 / 33 / 32), en_settle_ns
67 / 80 / 68 (86 / 102 / 84).

## What is left
From 0.2 V and 1.0 V the kick is 2.5 to 6 mV (against 54 and 100 mV). At the ends of the range
the four sensing gates settle to a charge that differs by 5 to 12 fC from their charge with en
low; os drifts by about 25 mV while it is held, and the connection hands that charge to out over
a few ns (at mid-range the two differ by under 1 fC). A slower connection (weak, long-channel
gate drive and 0.15 pF on the gate nodes) brought it to 2.4 and 3.7 mV at typ but pushed the
connection towards the end of the 200 ns window at slow, and was not kept. If out moves while os
is held (up or dn pulses in the first 100 ns after an enable), the connection also shares about
0.3 pF times that move with out. The 10-sample mismatch run was not repeated after the fix.
