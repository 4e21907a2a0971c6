# bias: the whole top's operating point failed with some gate resistors, and without others

Seen: with ib_d1..ib_d3 on their own diode vbpd, each output's gate behind 20 kohm of rppd (as the
other vcc outputs), the operating point of the whole analog top (benches/dev/creep.sp, typ, and the
same with hold low as benches/loop.sp runs it) failed: dynamic and true gmin stepping and source
stepping all failed ('Transient op failed, timestep too small', every node nan, 'The temperature
limiting function received NaN'). The bias bench alone (benches/bias.sp) solved at all three
corners with the same block.

Cause: not found in the model; it is numerical. Runs of the top's operating point on copies of the
cell file (edited by hand, not kept in the tree) showed: every vcc output on vbp with its gate resistor - solves;
ib_vco on vbpd behind its resistor with the dividers on vbp - solves; the dividers on vbpd with no
gate resistor - solves; any divider on vbpd behind a gate resistor - fails; a cap or the pull-ups
on vbpd, or a 50 uA diode in place of the 20 uA one, change nothing.

Later, with ib_cp and ib_fll on diodes of their own, taking away their 40 kohm gate resistors (or
making them 10 kohm) made the same operating point fail again; with 40 kohm it solves by dynamic
gmin stepping.

Those runs used `.options klu`. With the tree as it stood at 07:45 (the oscillator's amplitude
control and the helper pump's second diode in), the creep deck's transient operating point failed
with KLU and solved with the default sparse solver (copies of the run deck, edited by hand and not kept in the tree
t2_a.sp and t2_c.sp); the failures above were seen with KLU, and the base case of the first one
also fails dynamic gmin stepping with the sparse solver.

Fix (circuits/bias.spice): the three divider outputs take vbpd directly (no gate resistor); ib_cp
and ib_fll keep 40 kohm. They
switch together and only feed the dividers, so the resistor's isolation between them is not
needed; vbpd is apart from vbp, which keeps the oscillator's ib isolated. benches/dev/creep.sp
uses the default solver (no KLU), and raises hold at 0.5 ns (after the operating point) with ctl
set to mid-supply by .ic, as the loop deck does with hold low: with hold high at the operating point the top needed source stepping
with the old bias block and failed with the new one.

Run: `signoff sim benches/dev/creep.toml creep --corner typ --out build/signoff/bias-creep-typ1`
(the operating point solves by dynamic gmin stepping; creep_run.log).
