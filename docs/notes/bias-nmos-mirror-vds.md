# bias: the vcc outputs ran 8 % high at the fast corner

Seen: the vcc-side outputs gave 50.6 uA at typ but 54.0 uA at fast (the vdd outputs 51.7 uA). The
NMOS mirror that carries the sum to the vcc side had its diode MNx at 0.34 V of Vds and its output
MNy, under an hv cascode with its gate on vdd, at 0.48 V (0.30 V at the slow corner).

Cause: the cascode put MNy's drain at vdd - Vgs(hv), which follows vdd and the hv threshold, while
MNx's drain is its own Vgs. The drain-voltage difference moved the mirror ratio by up to 5 %.

Fix: a Sooch cascode. MNx gets the same hv cascode (MNxc) as MNy and MNz, with MNx's gate on the top
of its cascode, and the cascodes' gate vc comes from an hv NMOS diode on rppd Rc (10 uA x 22 kohm), so
that all three lv mirror devices sit at 0.19 to 0.21 V. The vcc outputs are now within 0.4 % of the
vdd outputs at every corner (fast: 52.87 uA against 52.68 uA).

Run that showed it: `signoff sim signoff/nossclk.toml bias --corner fast` with the mirror currents
probed (vcc reference 21.59 uA against the 20.6 uA sum).
