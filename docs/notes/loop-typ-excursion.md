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
the pump's output error current, which the sspd bench measures at 0.6 V only.

Next: run the sspd bench with the filter node at 0.4 and 0.8 V, and the loop at band 7 and band 8
side by side; not done yet. The row lock_typ stays in signoff/pending with this figure.
