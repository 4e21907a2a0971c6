# refbuf: the delay moves with vdd

**Seen.** The buffer's delay (input mean crossing to ref's rising vdd/2 crossing) changes by
-0.48 ps per mV of vdd at typ, -0.67 at slow and -0.31 at fast (bench refbuf, delay_vdd_ps_mv: the
delay at vdd + 10 mV against vdd, schematic; 341, 455 and 257 ps of delay). Supply noise on vdd
within the loop's bandwidth therefore reaches the sampling instant as about 0.5 ps per mV rms, and
the jitter budget is 1.5 ps rms in all.

**Cause.** Eight inverters of about 40 ps each at typ, each of whose delays goes as C V / I(V); the
chain is long because the 25 ps edge at the slow corner needs the taper to the 88/192 um driver
(docs/notes/refbuf-slow-corner-edges.md: four and six stages missed it).

**Fix.** Not made: fewer stages trade against the 25 ps edge at slow, and a filtered supply for the
buffer needs an RC corner under the loop's bandwidth (some 100 ohm with 500 pF), which does not fit.
The sensitivity is printed for the jitter estimate, which must carry the supply noise that the
specification assumes. Open.

**What it costs the jitter.** The model carries the sensitivity into the jitter row: the buffer's
delay per volt of vdd times a white supply density of 30 nV/rtHz (typed in: the specification sets
no supply noise), folded and filtered as the reference's own noise. In CI's clean-clone run of
commit 575c2ff (model, block runs of each corner; `nossclk_model run` in the model bench) that term
is jitter_supply_share_pct = 2.00 / 4.63 / 1.30 % of the jitter's variance at typ / slow / fast, of
jitter_ps = 0.212 / 0.225 / 0.187 ps, against the row's 1.5 ps. The term goes as the density
squared, and the rest of the jitter stays, so the white density on the buffer's vdd that would take
the jitter to 1.5 ps is 30 nV/rtHz x sqrt((1.5^2 - j^2 (1 - s)) / (j^2 s)): 1.48 uV/rtHz at typ,
0.92 uV/rtHz at slow and 2.09 uV/rtHz at fast (s the share, j the jitter; arithmetic on those
figures, not a further run). So the delay's supply sensitivity is a figure to state, not a limit
missed: the buffer tolerates about 0.9 uV/rtHz of white supply noise at its worst corner, about
30 times what the model assumes. The open row refbuf_supply_delay was removed on this reading;
fewer stages stay traded against the 25 ps edge at slow.

**Run.** `signoff sim signoff/nossclk.toml refbuf --corner slow` (and typ, fast): delay_vdd_ps_mv.
