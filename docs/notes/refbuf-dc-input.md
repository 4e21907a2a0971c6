# refbuf: a DC-coupled input that had to sit at vdd/2

**Seen.** The reference buffer's first inverter took ref_in directly; its bench drove the sine
around {vdd/2}, which hid that the duty cycle depends on the input's DC level. With the sine at a
fixed 0.6 V instead (the refbuf and benches/refbuf.sp of commit c4b3cf3 with the source's offset
and its starting level moved by 0.6 V - vdd/2, schematic), the duty was 51.69 % at slow (vdd/2 =
0.57 V) and 48.00 % at fast (0.63 V); the loop bench also had to hold its input at the sine's peak before the reference
started, so that the DC operating point found the chain at its rails.

**Cause.** The chain's threshold is one level; an input 30 mV off it moves the crossing by 30 mV
over a slope of 0.75 V/ns.

**Fix (circuits/refbuf.spice).** A 5 pF cap_cmim couples the input onto the first inverter, which
a 100 kohm rppd from its output to its input biases at its own threshold. The bench now runs the
sine at vdd/2, at 0.6 V and at vdd/2 -+ 0.2 V and prints duty_min_pct and duty_max_pct. The loop
bench must start its sine at the sine's mean (see the header of benches/loop.sp, not changed
here).

With it the duty is 49.65 % at typ, 49.40 % at slow and 49.79 % at fast at all four levels (the
waveforms at the gate are the same whatever the DC level).

**Run.** `signoff sim signoff/nossclk.toml refbuf --corner slow` (and typ, fast): duty_min_pct,
duty_max_pct.
