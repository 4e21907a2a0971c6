# The oscillator ran 2 to 4 % fast in the loop

Seen: in the loop's first open pass at typ, band 7 at ctl = 0.632 V ran at 10.364 GHz, where the
vco bench had given 10.0 GHz (runs build/smoke/run/a1 and build/signoff/vco.sim.vco, typ).

Cause: the vco bench loaded the tank with 70 fF a side of ideal capacitors (the load estimates of
docs/interfaces.md); the real sampler, first divider and output buffer load it with about 57 fF,
and the estimate for the tank's route to them was in the bench, not in any netlist the loop uses.

Fix: the vco bench now loads the tank with the real next stages (sspd_cp, div2_cml, outbuf, on
their own supply so that the oscillator's power stays its own), and the tank's route to them is an
estimated wire load of the vco cell (cw_tp, cw_tn: 8 fF inside the cell plus 15 fF of route), so
that the bench and the loop see the same tank. With it, the vco bench at typ, slow and fast gives
band_low 9.32 / 8.95 / 9.71 GHz, band_high 10.73 / 10.35 / 11.10 GHz and overlap 91 / 49 / 116 %,
and the loop's first pass lands within 40 MHz of its preset. The loop bench also moves the bank
code when its first pass lands more than 0.2 V of Kvco off (benches/loop.sh), as the bank search
would.
