# fll_cp: plain mirrors left up and dn 14 to 21 % apart at the ends of the range

**Seen.** With plain mirrors (NMOS l=4u, PMOS l=1u) the up and dn currents were within 3 to 7 %
at out = 0.6 V but 14 % (slow) to 21 % (fast) apart at 0.2 V and 10 % at 1.0 V slow
(bench fll_cp, second cut).

**Cause.** At out = 0.2 V the NMOS source keeps only about 0.17 V and loses 12 to 14 % of its
current (drain-induced barrier lowering, even at l=4u); at 1.0 V and vdd = 1.14 V the PMOS source
keeps about 0.1 V and falls into triode. The two move in opposite directions.

**Fix.** A replica of the output path (one third: PMOS source, on-switch, node x, on-switch, NMOS
source) and two OTAs (NMOS-input for the top of the range, PMOS-input for the bottom) that trim
the PMOS bias vbp until x equals out, so both replica halves and both output paths see the same
drain voltages. A first version let each OTA drive vbp single-ended: when one OTA's input pair
cut off at its end of the range, its standing half current was lost and x stopped tracking
(x = 0.36 V at out = 0.2 V, 0.80 V at 1.0 V, bench fll_cp, typ). Each OTA now folds both halves
onto vbp through mirrors, so its output is zero when balanced and zero when cut off. The
replica's capacitor first went from x to gnd: a 0.2 V step of out in 1 ns then drove iup to
128 uA for about 50 ns while the replica slewed x (bench fll_cp, typ, step run); it now goes
from x to out, so x follows out without any replica current and the loop need not slew; a transmission gate ties x to out while en is low, so the
capacitor holds no charge to dump into out when the pump is enabled. With PMOS source units
widened from 20u to 30u (5 um fingers) the mismatch is now at most 4.6 % at 0.2 V (slow) and
5.7 % at 1.0 V (slow, where the PMOS keeps about 0.1 V); 0.2 % at 0.6 V (bench fll_cp).
