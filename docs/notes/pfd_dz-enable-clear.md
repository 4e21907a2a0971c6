# The helper PFD's enable did not clear its flip-flops

Seen: circuits/pfd_dz.spice's header said that en low clears every flip-flop, but its reset was
r = upr and dnr and en (a NOR of upb and dnb, a NAND with en, an inverter): en low held up and dn low
through the output flip-flops' resets and left the raw flip-flops upr and dnr as they were. The
operating points of the model's dead-zone deck (benches/char/pfd.sp, development runs described in
pfd-deadzone-placed-edges.md) showed upr set at typ, slow and fast and dnr set at fast NMOS with slow
PMOS, with en low. A three-state PFD keeps the pairing it starts in, so the helper started in
whichever pairing the operating point, or its last cycle before a shut-off, left behind.

Cause: the enable was gated into the reset with an AND where the design meant an OR with its
complement.

Fix (circuits/pfd_dz.spice): r = (upr and dnr) or not en, as a NOR of x0 (= upr and dnr) with enb
(en through one inverter) and the same inverter after it. The reset path keeps its two gates after
the AND; the NAND2 cell it no longer uses is gone. Device count unchanged (78).
The pfd_dz bench gains en_raw_max_v: the highest of v(xdut.upr) and v(xdut.dnr) from the third
reference cycle on, with en low and both clocks running at 2.4 ns lag and lead.

Figures, pfd_dz bench at typ, schematic (signoff sim signoff/nossclk.toml pfd_dz --corner typ; before:
commit 4fefa9d, after: this change):

| figure | before | after |
|---|---|---|
| dz_lag_ns / dz_lead_ns | 1.61875 / 1.65625 | 1.61875 / 1.65625 |
| pulses_inside, wrong_pulses, en_hold_pulses | 0, 0, 0 | 0, 0, 0 |
| up_width_2p4_ns, slopes | 0.884, 1 and 1 | 0.884, 1 and 1 |
| rearm_ns | 0.3896 | 0.3961 |
| pfd_power_uw | 33.19 | 33.49 |
| en_raw_max_v | (not in the bench) | 0.0027 |

Slow and fast were not run on the bench here; CI's block runs and loop benches run the block at
every corner. The dead-zone deck of the block runs places its trains so that they do not depend on
the starting state (pfd-deadzone-placed-edges.md), so its figures should not move with this change.
In the loop bench fll_en rises at the preset's tfl: the helper now starts from the idle state there.
