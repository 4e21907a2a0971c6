# fll_cp: the helper pump was larger than its job, and loaded ctl by 0.3 pF in lock

**Seen.** The whole transistor loop bench took about 70 core-minutes a corner in CI. A 20 ns pass
of the loop deck at typ (KLU, 2 ps steps, a copy of the loop deck edited by hand, not kept in the tree, ngspice `rusage`) took 212 core-s
with every block and 157 core-s with fll_cp (84 devices) and lockcmp (78) taken out: a quarter of
the cost for a fifth of the devices; 88 % of the time is the devices' load (`Transient load time`),
so the cost goes with the device count. In lock the disabled pump also held its sense node os
(C_os 0.2 pF plus four gates) tied to out: about 0.3 pF on ctl, 20 % of the filter's C2, which
the lpf bench did not count.

**Cause.** The pump matched up to dn over the whole 0.2 to 1.0 V range with a replica loop and two
OTAs, held its dummy node at out with a second pair of OTAs, and timed the reconnection of the
OTAs' sense gates after an enable (docs/notes/fll_cp-enable-kick.md). The helper only pumps
outside its dead zone during acquisition and rests in lock; a few % of up/dn or charge error
moves its frequency acquisition a little and no figure of the locked loop.

**Fix** (circuits/fll_cp.spice): 28 devices. The same steering switches and sources; the dummy
node is the tap of an rppd divider (about 3.5 kohm at vdd/2) cut with en; no replica, no buffer,
no timer. Bench fll_cp at typ (`signoff sim signoff/nossclk.toml fll_cp --corner typ --out
build/signoff/loop-fll_cp`, schematic): mis_06_pct 1.3, mis_02_pct 9.6, mis_10_pct 8.6;
off_cout_ff 4.9 (the load on ctl in lock); en_kick_mv 0.005 (0.23 before); fllcp_power_uw 257
(435 before). What it gives up: a 1 ns up pulse at out = 1.0 V carries 37 % less than its width's
worth (qerr_up_10_pct -37.2) and a dn pulse at 0.2 V 18.5 % less, as the source's drain node
moves from the dummy's level to out's at each start (docs/notes/fll_cp-dummy-level.md); the
helper's gain falls at the ends of the control range, where the loop's presets do not sit.
At slow and fast (same command, --corner slow/fast): mis_06_pct 2.2 / 0.8, mis_02_pct 15.4 /
12.3, mis_10_pct 22.2 / 5.7 (at slow the PMOS source keeps about 0.1 V at out = 1.0 V on
1.14 V), qerr_up_10_pct -50.3 / -34.5, off_cout_ff 5.0 / 4.8, off_leak_na 1.44 / 0.06 (125 C /
-40 C). The enable kick stays under 0.03 mV from 0.2, 0.52 and 1.0 V at every corner (it was
2.5 to 6 mV at the ends of the range).
The lpf bench now carries the disabled pump on ctl (benches/lpf.sp).

**Seen next** (the bias block's owner, bias alone at typ): opening ib with en low put the bias
block's ib_fll output into triode, and at each enable the charge it gave back moved ib_vco by
+5.3 % 100 ns after the step, +0.6 % after 1 us: the oscillator's creep after start-up that the
loop bench's presets had to allow for (docs/notes/loop-preset-drift.md). **Fix**: with en low, ib
is steered into a second diode of nb's size, so the ib node sits at the same voltage on and off
(bench fll_cp at typ: ib_v = ib_off_v = 0.482 V); the disabled pump now draws its 50 uA of ib
(off_power_uw 59.8).

**Run.** `signoff sim signoff/nossclk.toml fll_cp --corner typ` (and slow, fast).
