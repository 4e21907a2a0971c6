# vco: amplitude over the corners, and the amplitude control

**Seen.** With a fixed tail the tank swung 0.60 to 0.62 V (differential peak) at slow and up to
1.18 V at fast (bench vco, the three corners, before this change); at fast the core's Vce reached
the model's 1.6 V and the first divider's lv clock switches 1.325 V, over 1.32 V. Three amplitude
controls were tried (development decks with the real bias block and loads, code 0 at ctl 0.2 and
1.0 V and code 15 at 0.2 and 1.0 V, 8 to 12 ns, schematic):
1. Two npn13G2 on the common emitter node, bases driven harder than the core's (0.77 against 0.35
   of the swing) and biased 0.12 to 0.2 V under vb: an instant soft limiter. It held 0.41 to 0.42 V
   at slow against 0.66 to 0.73 V at fast (bias 0.08 vcc under vb), 0.53 against 0.90 to 0.99 V
   (0.15 vcc): the corner ratio stayed 1.7 to 1.8.
2. A three-HBT comparator (two tank-driven bases at vd against one at vb) whose tank-side current,
   through a PMOS mirror, is taken out of the core's emitter node: 0.52 to 0.58 V at slow, 0.71 to
   0.84 V at fast; with three times the gain, 0.39 to 0.44 against 0.59 to 0.65 V.
3. The same comparator, its reference-side current ADDED (x2.25) to ib in the tail's diode, and the
   emitter node pk held by 0.3 pF (a peak detector): 0.64 V at slow and 0.80 to 0.85 V at fast
   (code 7, ctl 0.6 V, 30 ns, settled by 5 ns), flat over the bands.

**Cause.** In 1 and 2 the comparison is soft: the detector conducts for a share of each cycle that
grows as the peak passes the threshold, and that share (how much current the loop must take away)
differs between corners, so the held amplitude followed the corner's spare current; at 125 C the
threshold of 0.19 V is only 5.5 thermal voltages, and the exponential tail lets the detector act
early. In 3 the peak-held pk makes the comparison sharp, and the loop only gives current (the
ib-only tail, 0.4 of the former tail, is too little for 0.6 V anywhere), so the loop is always in
control.

**Fix (circuits/vco.spice).** Version 3. The held amplitude is about 2 (vb - vd)/0.77 plus the
detector's Vbe terms; vb - vd = 0.155 vcc. In the vco bench (every band, ctl 0.2 and 1.0 V,
schematic): 0.639 to 0.669 V at slow, 0.745 to 0.775 V at typ, 0.815 to
0.908 V at fast; the largest Vce 1.27 / 1.34 / 1.42 V and the largest lv device voltage 1.07 /
1.17 / 1.27 V (slow / typ / fast), against 1.6 and 1.32 V. What remains: at fast in the top codes
(code 15: 0.908 V) the ib-only tail alone gives about 0.9 V, so the loop has nothing left to take
(6 diode units instead of 5, a smaller ib-only share, gave 0.806 V there and a start-up Vce of
1.65 V, but 0.577 V at slow in code 0, where the whole tail then no longer reaches the held level:
not taken; development decks of 14 ns, schematic); and a start-up
overshoot: from the DC operating point with the whole tail on, the tank reaches about 1.55 V for 1
to 2 ns, and Vce 1.69 V at fast (su_vce_max_v; 1.50 V at typ, 1.34 V at slow), before the loop,
about 2 ns slow, takes the current away. A supply that ramps over microseconds lets the loop
follow; that was not simulated. (The overshoot from the operating point, the vco bench's
start_vce_max_v and the attempts at it: docs/notes/vco-startup-overstress.md. In the vco bench
with the sampler cell extracted the fast corner's largest, 0.957 V, is window W1, 4.3
to 7.5 ns, reading the decay of that overshoot: with the start-up hold of that note's attempt 4,
not kept, the same bench gave 0.834 to 0.873 V at fast over every band.)

**Run.** `signoff sim signoff/nossclk.toml vco --corner fast` (and typ, slow): amp_min_v,
amp_max_v, vce_max_v, lv_max_v, su_vce_max_v, startup_ns.
