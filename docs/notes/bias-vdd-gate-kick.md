# bias: a step on ib_fll kicked ib_cp by 10 %

Seen: in the bench's transient, a 0.6 V step in 1 ns on ib_fll moved ib_cp's current by +10.5 % and
-4 % for about 40 ns, and ib_vco's by 3 % about 30 ns later. A step on the cascoded vcc output ib_ob
moved the others by 0.9 %. Such a step is real: a helper block that grounds its ib input when
disabled (the helper pump is switched off in lock) swings its ib node by about 0.6 V.

Cause: ib_cp and ib_fll shared one PMOS gate line with the summing diode MPs. The step couples
through the output devices' gate-drain capacitance into the shared gate, and the diode (about 2 kohm)
restores it with some 20 pF of gate on it.

Fix: the gates of ib_cp's and ib_fll's PMOS are fed from MPs's gate through 40 kohm of rppd each, so
a kick stays on the gate of the output that moved; cap_cmim of 1 pF steadies vbp and vbpc on the vcc
side. Now the largest move is 0.78 % (typ), 0.74 % (slow), 0.81 % (fast). The price: ib_cp settles
with a 0.3 us time constant after start-up (3 to 5 % short of its end value 1 us after the ramp
ends, well inside the 20 % start check).

Run that showed it: `signoff sim signoff/nossclk.toml bias --corner fast`, the first bench run with
the step test.
