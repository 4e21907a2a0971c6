# fll_cp: a fixed dummy level lost most of a pulse's charge at the ends of the range

**Seen.** With the up source's dummy branch into a diode (about 0.5 V) and the dn source's into
vdd, 1 ns pulses at out = 0.6 V gave their full charge (61 fC), but at out = 1.0 V a 1 ns up
pulse gave 20 fC instead of 62 fC (-67 %), and at out = 0.2 V a 1 ns dn pulse 43 fC instead of
55 fC (-21 %) (bench fll_cp, typ, qerr_up_10_pct, qerr_dn_02_pct).

**Cause.** Each source's drain node carries the drains of six wide source devices and two
switches (about 0.1 pF). Steered to the dummy, it sits at the dummy's level; steered to out, at
out's. At the start of each pulse it has to move by the difference (0.45 V for up at 1.0 V), and
the charge for that comes out of the pulse.

**Fix.** Both sources now steer into one dummy node dum, held at out by a unity-gain buffer (the
replica loop's pair of OTAs, NMOS and PMOS inputs for the whole range, with output mirrors of four
and 1 pF on dum). In the quiet state the two currents into dum cancel, as the replica loop matches
them at out; during a pulse the buffer supplies the other source's 60 uA. The 1 ns charge errors
are now -1.7 to +3.6 % at typ over 0.2, 0.6 and 1.0 V, and at most -8.8 % (up, 1.0 V, slow), for
96 uW more in the quiet state (bench fll_cp, typ, slow, fast).
