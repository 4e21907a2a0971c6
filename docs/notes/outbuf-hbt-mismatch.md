# outbuf: duty spread set by the kit's per-instance HBT mismatch

**Seen.** The first cut of the output buffer (stage 1 one Nx=1 device a side, stage 2 one Nx=3 device
a side, each load one rppd) held the binding duty row but missed the stretch row at typ: 10 mismatch
samples from 48.93 to 50.62 % (sigma 0.51 %), `signoff sim signoff/nossclk.toml outbuf --corner typ
--samples 10`, run folder build/signoff/outbuf.sim.outbuf/spec/outbuf/typ_sample_*.

**Cause.** The kit's mismatch model for npn13G2 draws one area factor per instance,
`agauss(1, 0.1)`, whatever Nx is: a larger emitter does not match better in the model, so sizing a pair
up for offset does nothing. The rppd model likewise draws 1.5 % of sheet resistance per instance. Runs
with mismatch switched off (mm_ok=0) on all but one group of devices, at slow with 10 samples, gave
the duty sigma of each group: stage-2 HBTs 0.27 %, stage-1 HBTs 0.13 %, stage-1 loads 0.03 %,
stage-2 loads 0.03 %, the rest (coupling, bias) 0.02 %.

**Fix.** Each side of each pair is now four separate Nx=1 instances (a multi-emitter layout), and each
load is three or four rppd pieces in parallel: the per-side area error drops by sqrt(n), as it does on
silicon. The stage-1 tail went from 1.25 to 1.6 mA and the stage-1 loads to narrow 1 um pieces, so
that the stage-2 input slews faster and is less loaded. Slow corner, 20 samples: sigma 0.33 % before
(3 + 4 devices a side), 0.23 % with faster stage 1 (variant A), 0.19 % with 4 + 4 devices and a 5 um
coupling cap (variant C, adopted). The figures at each corner are in circuits/outbuf.spice.

The stage-2 device count alone did not help: 6 instead of 4 a side gave 0.24 % against 0.23 %, since
the extra base capacitance slows the stage-1 edge as much as the averaging gains.

The final block (variant C with a resistor added in the vb mirror's drain) gave, with 10 samples at
each corner, 49.85 to 50.36 % (typ), 49.74 to 50.69 % (slow) and 49.91 to 50.21 % (fast):
build/signoff/outbuf.mm_typ, outbuf.mm_slow, outbuf.mm_fast. The slow corner leaves the least room
to the 49 to 51 % stretch row (0.31 %).
