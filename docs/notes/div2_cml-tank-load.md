# div2_cml: tank load above 20 fF with 10 um clock switches

**Seen.** With 121 fF coupling caps and 10 um clock switches (two gates on each clock line), the
small-signal input capacitance of one cell at its balanced bias point was 25 fF a side at 10 GHz
(scratch AC run of one cell: differential 1 V drive, -Im(I)/(2 pi f V)), above the 20 fF allowed on
each tank node.

**Cause.** The series coupling cap hides little when it is made large for the interstage swing: the
load is Cc*Cg/(Cc+Cg), about Cg (some 30 fF of gate and overlap for two 10 um lv gates).

**Fix.** Switches of 6 um (and the gate-bias replica scaled to 0.6 um, the same current density):
17.4 to 17.9 fF a side at 10 GHz over the three corners, with the divider still working from 3 to
16 GHz at every corner.
