# fll_cp: short pulses lost in the gate drivers

**Seen.** A 100 ps up pulse (50 ps edges, behind 1 kohm) gave 0.0 fC instead of 6 fC: the first
inverter's output fell only to 0.38 V at typ (0.66 V at slow) before the input turned back, and
the steering switch never turned on (bench fll_cp, inj_fc -6.7 fC typ, -6.5 fC slow). With
stronger drivers and the PMOS switches' two gates one inverter apart, a 1 ns up pulse still
lost 4 to 8 fC: at the up pulse's end the output switch opened before the dummy switch closed,
the source charged its drain node for the gap, and that charge then went to the dummy node.

**Cause.** A weak first stage driving the 12 um switch gates, and break-before-make at the end
of the up pulse. The dn side, whose dummy switch is driven one inverter before its output switch,
switches its dummy first at both edges and lost under 1 fC.

**Fix.** Halved output switches (6 um PMOS, 3 um NMOS, in 1 um and 0.5 um fingers), an input
inverter of about 8 fF, and on the up side the dummy switch driven by the second inverter and
the output switch by the third, so the dummy switch moves first at both edges as on the dn side.
With the buffered dummy node (docs/notes/fll_cp-dummy-level.md) inj_fc is now -0.39 fC (typ),
-2.4 fC (slow), -0.16 fC (fast) and inj_dn_fc +0.87, +0.39, +0.63 fC; the input load is 8.0 to
8.8 fF (bench fll_cp).
