# vco bench: cost, ideal bias and a tracking sampler

**Seen.** The tuning bench ran 80 transients a corner (16 bands x 5 control voltages, 5.2 ns each,
plus two 15 ns start-ups), about 20 core-minutes a corner, and the fault tests/faults/vco_msb_half
.patch reran it at every corner. It fed ib from a 50 uA source with a 100 kohm shunt (46.7 uA into
the diode), and held the sampler's clock low, so the sampler always tracked: its track/hold load
moves the mean frequency by about 45 MHz between always-tracking and clocked (docs/notes/loop-
reference-spur.md), which the tuning curves missed.

**Cause.** One transient a point, each from its own operating point, with a settling time longer
than its measurement; the bench's stand-ins for the bias and the clock.

**Fix (benches/vco.sp, benches/vco_post.sh).** ib comes from the real bias block, through a 0 V
ammeter (the power uses the measured ib); the sampler is clocked at fref by the real refbuf from a
50 ohm sine; the pump's output sits on ctl. One transient a band: a 60 fC start, one reference
period at ctl 0.2 V, a step, one period at 1.0 V (whole periods, because the track/hold load moves
the frequency within each period). The frequencies come from nossclk_meas in the post script.
Four short runs give the sensitivities to ib, vcc and vdd at code 7, and one start-up run from
0.6 fC gives the start-up time, the device voltages while the amplitude loop settles, and the
drift from about 20 ns. What is left: the bench still costs 14.2, 12.7 and 18.0 CPU-minutes at
typ, slow and fast (user time of `signoff sim`, on a machine loaded with 8 to 10 runs; 15, 15 and
21 minutes of wall time): 16 band runs of about 11 ns, four of 8 ns and one of 27 ns, some 270 ns
in all with about 260 kit devices, at 2 to 4 s of CPU per ns. That is against about 5 wanted; the
two-point curves give each band's mean Kvco, not its local slope. The fault reruns it at each
corner. Where that time goes, and why it stays there at the same figures: the note 'vco bench: its
cost a corner stays near 13 core-minutes at the same figures'.

**Run.** `signoff sim signoff/nossclk.toml vco --corner typ` (and slow, fast); tuning.txt in the
run folder.

**Later.** The fault no longer reruns this bench: the second circuit fault is now
tests/faults/outbuf_load_miswired.patch (a load piece of the output buffer's first stage wired to
the wrong collector), caught by the row duty_cycle in the output buffer bench, about 0.35
core-minutes a sample (43.7 to 44.5 % at typ over its 10 samples under the fault, schematic,
`signoff sim signoff/nossclk.toml outbuf --corner typ` in a copy of the tree with the patch
applied). The bank fault tests/faults/vco_msb_half.patch, caught by band_low at typ and fast, was
removed with it: it cost about 45 core-minutes of CI for a row that the vco bench already holds.
