# bias: a constant-gm core alone spreads too far over the corners

Seen: the first core alone (beta multiplier, MN1 2/2 um, MN2 four times wider, R = rppd 1 x 50 um,
no mirrors) drew 17.7 uA at typ, 21.3 uA at slow and 16.3 uA at fast: +20 % and -8 %. A later
version with the constant-gm current and a Vgs/R current in equal parts held the three corners to
+-3 %, but at the typical process alone it moved from 46 uA at -40 C to 57.4 uA at 125 C (+15 %), and
at the fast process with 125 C it would have reached about 66 uA.

Cause: a constant-gm current goes as 1/(mu Cox R^2). Mobility falls with temperature, so the current
roughly doubles from -40 C to 125 C (the core's resistor voltage went from 88 mV to 173 mV at tt).
At the slow corner the high rppd (+10 %) partly cancels the hot rise, at the fast corner the low rppd
partly cancels the cold fall, which hid most of it at the three corners.

Fix: the output is the sum of half the core current (4.7 uA) and a Vgs/R current (14.6 uA: the
weak-inversion Vgs of MNa, 0.28 V, held across R2 by the follower MNb), a quarter and three quarters.
The Vgs/R part falls by about 16 % from -40 C to 125 C and cancels the core's rise. Now, with ib_vco at
0.6 V and the supplies of each corner: tt 50.3 / 49.8 / 51.4 uA, ss 48.5 / 47.6 / 47.9 uA, ff 52.9 /
53.0 / 56.5 uA at -40 / 27 / 125 C, and 46.6 to 53.1 uA over all outputs and the sweep at the three
corners. What is left is the resistor's own spread (every R-based current goes as 1/R).

Runs that showed it: `signoff sim signoff/nossclk.toml bias --corner typ|slow|fast`, first with the core
alone, then with `--at temp=-40,27,125` on the equal mix and on the final mix.
