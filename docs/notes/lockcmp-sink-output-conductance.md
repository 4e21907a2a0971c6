# lockcmp: the level shift grew with common mode

**Seen.** The DC shift fp - fpd rose from 123 mV to 138 mV as the input common mode went from 0.2 to
0.6 V (typ, operating point of the lockcmp bench), and the two sides differed by 6 %.

**Cause.** The shift is Isink * Rs; the rppd resistor has no voltage coefficient (checked at 0.5 and
1.0 V), but the plain NMOS sink (4 um / 2 um in weak inversion) changed its current 13 % between
0.45 and 0.85 V of drain voltage, and l = 4 um was no better.

**Fix.** A cascode on each sink (gate ncas from a small PMOS mirror into a long NMOS diode). The shift
is now 109.5 to 110.5 mV from 0.2 to 0.6 V at typ, 107 to 108 slow, 116 to 117 fast, before trimming.
