# pulser: the starving bias was kicked at every edge

Seen: with the starving mirrors' drains on the delay node and their sources on the node switched by
ref (a - mirrors - s - ref switch - gnd), the width at typ came out two to three times longer than the
hand estimate (594 ps at code 0, 834 ps at code 8, 1183 ps at code 15), and the code range shrank to a
factor of two. The bias node vbn dipped from 0.52 V to 0.46 V at each rising edge of ref and took
most of the cycle to recover.

Cause: while ref is low the mirrors charge s up to about 0.46 V; at the rising edge the ref switch
pulls s to ground, and the mirrors' gate-source capacitance (about 100 fF for 27 units of
0.5 um x 1 um) couples that step into vbn. Near threshold a 60 mV dip cuts the current by about half.

Fix: the ref switch moved next to the delay node (a - ref switch - s - mirrors - gnd), so the
mirrors' sources stay on ground and only their small drain overlap sees s; the mirror units became
0.3 um x 0.6 um (a third of the gate area), and vbn got a 300 fF cap_cmim. vbn now moves by
+-7 mV, the ramp on the delay node is straight, and the width follows the current.

Run: `signoff sim signoff/nossclk.toml pulser --corner typ`, waveforms of v(xdut.a), v(xdut.s),
v(xdut.vbn) written at codes 0 and 15.
