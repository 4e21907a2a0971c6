# sampler and pump: the static phase error moves by about 5 ps over the corners

**Seen.** With the bench on the real bias, reference buffer (AC-coupled), pulser (code 8) and lock
comparator, the cell as committed gives a static phase error (no mismatch) of -3.05 ps at typ,
+1.86 ps at slow and -0.78 ps at fast (`signoff sim signoff/nossclk.toml sspd --corner C
--samples 0`, schematic). Splitting each run's table into the phase at which the held difference is
zero (the sampler) and the charge offset at that point (the pump): sampler about -2.7, +0.5 and
-2.5 ps; pump about 0, +1.8 and +1.8 ps (a least-squares line over the slide, by hand from
sspd_cycles.txt).

**Cause.** Two parts with their own corner dependence. The sampler's opening instant is the clk
inverter's delay plus the switch's threshold crossing, which grows at slow (ss, 125 C, 1.14 V) more
than the follower's and the switch's lags do. The pump's part is dynamic: the hold edge's
common-mode dip (docs/notes/sspd-hold-edge-kick.md) reaches the DN output within the pulse and the UP
output mostly after it, and the share of that transient inside the pulse changes with the pulse
width at code 8 (414 / 295 / 214 ps). Trials on edited copies of the sampler (not kept, so no command of the
tree reproduces them): switches of 6u
gave +1.0 ps at typ but moved the fast corner past -5 ps; 7u gave +0.2 ps at typ and about -6 ps at
fast; 8u -2.3 and -3.5 ps; a 15 fF hold capacitor on each hold node moved typ to about -4 ps. The
fast corner (shortest pulse) is the most sensitive to anything that changes the hold-edge charge.

**Then.** The faster clkx inverter that the reference spur needed
(docs/notes/sspd-track-hold-tank-load.md) moved the error again: with the cell as committed last (clkx 2u/4u, replica 3.8u) it is
+2.10 ps at typ, +4.42 ps at slow and about -5.4 ps at fast (the fast run's zero fell outside the
slide, which was then widened; `signoff sim signoff/nossclk.toml sspd --corner C --samples 0`).

**Fix.** None that holds at every corner. With the first clkx inverter the 9u switches gave the
smallest worst case found (3.05 ps at typ), but that inverter left the spur at about -40 dBc. The pump's UP path must become as fast as its DN path (the same number of
mirror stages, or a structure whose common-mode response cancels within any pulse), so that the
hold-edge transient drops out of the charge; that is open, and it is also what limits the row under
mismatch (docs/notes/sspd-pump-mismatch.md).

**Run.** `signoff sim signoff/nossclk.toml sspd --corner typ` (and slow, fast), with the bench's cells
and post script as asked for in signoff/nossclk.toml. Figures: docs/datasheet.md (generated).

**Later (the cell in the loop's conditions).** The cell with a stiff tank stand-in (antiphase
sines at 32 fref behind 10 ohm at each corner's loop amplitude, ctl held at each corner's lock
control voltage, the phase sliding 1 ps a cycle; a development deck, not kept), schematic: the
charge per cycle crosses zero at +1.56 ps at typ (ctl 0.445 V) and +2.54 ps at slow (0.404 V), and
not within the sweep at fast (0.334 V): still +1.27 fC at -1.4 ps, the zero beyond -5 ps. With
the pump's output mirrors at 5 units instead of 3 (circuits/pump.spice): +0.61 ps at typ, +1.59 ps
at slow, and +2.37 fC at -1.4 ps at fast. At typ the slope near the zero is low with 3 units
(0.15 fC/ps, against 0.31 at slow): the transistor loop's slow approach (the note "The transistor
loop at typ: a start-up creep met at the enable, and a weak detector slope"). The fast corner's
zero is still open.

**Later (what the fast corner's error is made of).** The sampler's part, the pump's dummy node
running away in the bench's slide, the hold nodes' memory and the UP path's slowness, with the
candidates tried and their figures: docs/notes/sspd-fast-corner-split.md.
