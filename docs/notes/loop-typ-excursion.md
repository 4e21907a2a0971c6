# The typical loop swings 7 ps past lock after the detector's enable

Seen: the transistor loop at typ as CI runs it (benches/loop.sh: band 7, ctl 0.428 V after the
preset passes, detector enabled at 50 ns, 60 reference cycles) went from its 4.1 ps preset error
through zero at cycle 9 to -7.5 ps at cycle 30, and was at -2.6 ps at cycle 60: tail_err_ps 4.37,
over the 3 ps of the row lock_typ. ctl ended 7 mV under its preset, so the oscillator ran about
1.7 MHz fast at the preset ctl once the detector was on. The same bench at slow (band 1, ctl
0.547 V) stayed within 2.3 to 4.5 ps and ended at 2.64 ps. An earlier typ run of an older bench,
at band 8 and ctl 0.833 V, settled to 0.1 ps by cycle 30 and held 0.48 ps, with ctl moving 1.3 mV.

What is known: the preset pass (a3, detector off) reads the target frequency to 0.01 MHz, and the
helper loop gives no pulse, so the shift comes with the sub-sampling path's activity, and it is
larger at ctl 0.43 V than at 0.83 V. Candidates: the pump's dummy-node buffer not holding the
dummy at ctl near 0.43 V (charge shared at each switch-over acts as a ctl-dependent leakage), and
the pump's output error current, which the sspd bench then measured at 0.6 V only (it now reads it at 0.2 and 1.0 V too, with tail = 1).

Next: run the sspd bench with the filter node at 0.4 and 0.8 V, and the loop at band 7 and band 8
side by side; not done yet. The row lock_typ stays in signoff/pending with this figure.

## What the later runs showed

Cause found (the bias block's owner, the bias block alone at typ): with en low the helper pump
opened its ib input, which put the bias block's ib_fll output into triode; when fll_en rose (at
0.5 ns in that bench) the charge given back through the bias block's 40 kohm / 7 pF gate filter
moved ib_vco by +5.3 % 100 ns after the step and +0.6 % after 1 us. So the oscillator crept for
hundreds of ns after the helper's enable, not after start-up as such; with fll_en held low the top
showed no creep. The 1.7 MHz "after the detector's enable" was that creep.

Run of the reworked bench (benches/loop.sh: probes and the lock pass with fll_en rising 2 Tref
before the enable, detector enabled at 15.7 ns, 16 + 10 cycles to the helper shut-off;
`signoff sim signoff/nossclk.toml loop --corner typ --out build/signoff/loop-typ`, schematic,
working-tree blocks of about 06:55, the helper pump still opening ib): from 4.34 ps the error fell
without overshoot to 1.27 ps at cycle 21 and then drifted up to 1.99 ps by cycle 29 (the creep
after the helper's enable); tail_err_ps 1.51 over cycles 16 to 25, cycle_slips 0, no helper
pulse. Fix: circuits/fll_cp.spice steers ib into a second diode with en low, so that the bias
block sees no step (docs/notes/fll_cp-redesign.md).

With the helper pump's fix and the final bench (tree 7123217, bench 3b726dd, `signoff sim
signoff/nossclk.toml loop --corner typ --out build/signoff/loop-typ-f`): from a 9.42 ps start the
error fell without overshoot to 0.31 ps at the 40th cycle, through the helper shut-off and the
divider shut-off with no step; tail_err_ps 1.99, the row lock_typ met in the bench's own run.
The excursion of the landed bench is gone.
