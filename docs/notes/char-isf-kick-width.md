# The oscillator's kicks were one long step, not kicks

Seen: `signoff sim signoff/nossclk.toml blocks --corner typ` (schematic), the impulse sensitivity
that benches/blockruns.sh reads from its isf run: 16 values of -4.6e12 to +4.5e12 rad/C with no
shape over the cycle (signs in runs of three or four, 0.3e12 next to 4.5e12), and the phase noise
pn_vco_dbc_hz built on them. A small deck with the same source,
`I1 0 a pulse(0 1m 1n 5p 5p 0 1n)` into 1 kohm, stays at 1 V from 1 ns to the end of the run.

Cause: benches/char/isf.sp gave its kick source a pulse width of 0
(`pulse(0 1m {tk0} 5p 5p 0 {tkp})`), meant as a 10 ps triangle of 5 fC. ngspice 45 reads a pulse
width of 0 as the whole run: the tank took one 1 mA step at the first kick, and each later
"phase step" was the drift of the crossings after it, not an impulse response.

Fix: benches/char/isf.sp gives the top 1 fs (`pulse(0 1m {tk0} 5p 5p 1f {tkp} {nk})`, nk kicks,
5.001 fC each). At typ the impulse sensitivity is now one smooth cycle over the 16 phases, +8.6e12
rad/C at the rising zero crossing and -7.9e12 at the falling one (build/dev/blk2_typ, the tree of
18:00 UTC). pn_vco_dbc_hz and the model's jitter_vco_ps change with it; the values before this
change were not estimates of anything. No other deck of benches/char/ has a pulse width of 0.

Run: `signoff sim signoff/nossclk.toml blocks --corner typ --out build/dev/blk2_typ`;
isf/isf.txt in the run folder holds the phase, the sensitivity and the bias points.
