# pulser: the enable switch of the local reference limited its current

Seen: with the enable switch of the reference branch an NMOS between the resistor and the diode
(drain on the resistor, source on vbn, bulk at gnd), lengthening the rppd resistor by 10 % moved the
pulse width at code 8 by only 1 % (341 ps to 337 ps at typ). The node between resistor and switch sat
at 0.77 V: 0.26 V across the switch.

Cause: the switch's source sits at vbn (about 0.52 V); with body effect its threshold rose close to
its 0.69 V of gate drive, so it worked as a current limiter in series with the resistor, not as a
switch.

Fix: the switch moved to the vdd side as a PMOS driven by the inverted enable (XSREF, gate enb);
the resistor now runs from it to the diode. The drop across the switch is 50 mV and the width follows
the resistor again (code 8 went from 337 ps to 275 ps when the resistor went from 50 um to 45 um).

Run: `signoff sim signoff/nossclk.toml pulser --corner typ` (netlist of that time), probe
v(xdut.nr1) at 3 ns.

Later the switch was removed altogether, with the reference always on (see pulser-enable-startup.md).
