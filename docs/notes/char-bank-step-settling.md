# Tuning curves read with the bank code stepped inside one run were wrong

Seen: a first tune deck ran all 16 bands in one transient, the bank code stepping every 7 ns with
0.6 ns to settle before each ramp of ctl (a first version of benches/blockruns.sh, never committed,
at typ, schematic, run by hand in build/char-dev/typ). The first band's fit had an rms error
of 0.48 MHz; every later band's 4.6 to 5.1 MHz (largest 11 to 12 MHz), with curves that fell at high
ctl (band 2: 9976 MHz at 0.7 V, 9893 MHz at 1.0 V).

Cause: the per-cycle frequencies showed the tank still moving 3 ns after a code change, by up to
100 MHz within 1 ns of ramp at a constant ctl slope. The bank's switch nodes (xp*, xn* in
circuits/vco.spice) are biased through 20 kohm rppd: with a bit's switch and caps on them (tens of
fF a unit, eight units on one resistor for bit 3) they take tens of ns to move from vcc to 0 V after
the bit turns on, and the switch conducts only partly meanwhile.

Fix: one transient a band, each from its own operating point (benches/char/tune.sp). The same
settling applies to the chip's bank search (each code change takes tens of ns before the count
means anything); the logic's 8-cycle windows at fref/4 (100 ns) are longer than that, but this is
for the oscillator's and the logic's owners to judge.

Run: `signoff sim signoff/nossclk.toml blocks --corner typ` (the configuration's text is in
model/PARAMS.md): every `# band` line of params.txt gives a fit rms under 1 MHz.
