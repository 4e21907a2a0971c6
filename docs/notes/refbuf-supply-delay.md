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

**Run.** `signoff sim signoff/nossclk.toml refbuf --corner slow` (and typ, fast): delay_vdd_ps_mv.
