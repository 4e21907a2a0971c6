# refbuf: output edges too slow at the slow corner

**Seen.** The first chains of four inverters (stage 1 N 8/P 28 um at L = 0.3 um, then N 1.5/P 4, N
3/P 8, driver N 8/P 20 at L = 0.13 um) gave 10-90 % edges at ref of 41 to 57 ps at typical, and 47
ps at slow with a driver of N 14/P 36 (bench refbuf, `signoff sim signoff/nossclk.toml refbuf --corner slow`),
against 25 ps at most. Making the driver larger alone (N 32/P 80) still gave 33 ps at slow. (These early runs used a
8 ps step, which reads edges about 1.5 ps slow: docs/notes/refbuf-time-step.md.)

**Cause.** At the slow corner (ss, 125 C, 1.14 V) the lv NMOS gives 253 uA/um and the PMOS 143 uA/um
(saturation, |Vgs| = |Vds| = vdd). An inverter chain then settles on a 10-90 % edge of 45 to 60 ps
at a fan-out of 1.6 to 2.5, whatever edge it is fed; the edge at ref is that pre-driver edge
sharpened once by the driver. A driver of N 48/P 96 fed by a step makes 13 to 15 ps into 65 fF, so the driver was
not the limit: its input edge was.

**Fix.** Eight inverters: the low-noise first stage, a taper of about 2.5 from N 2/P 4.4 to N 20/P
50, then N 40/P 60 and N 76/P 112 skewed to the NMOS, and a driver of N 88/P 192 whose own
capacitance dwarfs the 65 fF load. The last widths came from a local search at slow that minimised
the slower edge plus 0.004 ps per uW. Result at slow: 20.4 ps rise, 21.1 ps fall (typ 14.9/15.1,
fast 11.2/11.4), at 930 uW at typical. Fingers are about 2 um with ng even, where the kit's drain
area per width is smallest (odd ng gives a larger drain).
