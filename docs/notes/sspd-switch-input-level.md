# sampler: switch opening and track delay moved together over corners

**Seen.** With the hold switch driven straight from the source follower, the static phase error was
-0.3 ps at typical, +4.7 ps at slow and -3.8 ps at fast (`signoff sim signoff/nossclk.toml sspd
--corner slow --samples 0`, then fast), and resizing the inverter or the switch only moved the whole
set (for instance -4.3, -1.0, -6.9 ps). The follower also clipped at the slow corner (follower gain
0.34 to 0.49 on the fundamental).

**Cause.** The switch input common mode was vcc - Vgs of the hv follower: 0.21 V at slow (vcc 1.425 V,
hot), 0.43 V at fast (vcc 1.575 V, cold). An NMOS switch opens when its gate falls below input plus
threshold, so a high input opens it early; and a high input leaves it a small overdrive, so its track
delay grows. At fast both made the error more negative; at slow both made it more positive, on top of
the inverter's own slow-corner delay.

**Fix.** Couple the follower to the switch through a cap_cmim (96 fF) and bias the switch input from
an rppd divider of vdd (about 0.21 vdd, 20 kohm feed). The switch's opening threshold, its
on-resistance and the inverter delay now all follow vdd and the lv devices. The corner results became
-0.44 ps (typ), +0.52 ps (slow), -1.25 ps (fast), with the divider level chosen to centre typical.
The follower current was also lowered from 1 mA to 400 uA, which raises its output and clips less.
