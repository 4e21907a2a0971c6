# pulser: the first pulse after enable was four times too long

Seen: with en gating the local reference (a PMOS switch in series with the resistor) and holding the
delay node high, the first pulse after en rose (code 8, typ) lasted 1181 ps against 298 ps for the
fourth and 294 ps settled, and the fourth was still 1.4 % long.

Cause: with en low the reference was off and vbn sat at 0 V. After en rose, the resistor had to
charge the 290 fF on vbn to 0.58 V through the diode, which takes about one reference period, so the
first pulses ran on a starved bias. The loop would see several reference cycles of wrong gain at each
enable.

Fix: the reference runs whenever vdd is up (switch and its inverter removed, resistor lengthened to
keep the current), and the delay cell runs with it; en acts only on the threshold gate (b =
nand(a, en)), which holds c and so pul low. The first pulse after en now matches the fourth within
0.04 % at every corner. The cost is the block's power with en low: 50 uW at typ instead of 1.2 uW.

Run: `signoff sim signoff/nossclk.toml pulser --corner typ,slow,fast -j 1`, figures
en_first_tau_ps, en_fourth_tau_ps, en_settle_err_pct.
