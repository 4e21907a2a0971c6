# The dead-zone deck paired copy A's fb edges with the ref edge after them at a skewed corner

Seen: benches/blockruns.sh (the tree of commit acabe53) at fast NMOS with slow PMOS: the kit's
mos_fs section of cornerMOSlv.lib and cornerMOShv.lib, every other library typical, 27 C, vdd 1.2 V,
vcc 1.5 V, fref 312.5 MHz (a development header, build/dev/hdr_fs.spice: CI's typ header with
mos_tt replaced by mos_fs), on the netlist of CI's block runs of commit 9cd783c (schematic blocks,
the sampler-and-pump cell extracted), SIGNOFF_DIR=build/dev/fs_before, LIB_JOBS=3 (with spare
cores granted through CORE_SPARE_DIR, benches/ngspice_gate.sh). It stopped
with `blockruns: no lag dead-zone edge inside the sweep (pfd/cycles.txt)`. In its pfd/pfd.wave
copy A's up stays under 51 uV and its dn has one runt of 0.18 V (at 6.99 ns); copy A's pump charge
stays under 0.0003 fC in each of the 16 cycles (lags 1.579 to 1.733 ns). Copy B's charge passes
0.5 fC between leads of 1.664 and 1.674 ns, as at the other corners.

Cause: the state the operating point leaves in the PFD's raw flip-flops. en does not clear them:
the reset is r = upr and dnr and en (circuits/pfd_dz.spice: a NAND of x0 with en, then an
inverter), and en low only holds up and dn low. A three-state PFD keeps the pairing it starts in.
The raw outputs, saved in the deck (v(xpfda.upr), v(xpfda.dnr), the same for copy B), read at
t = 0: upr set and dnr clear in both copies at typ, slow and fast; dnr set and upr clear at the
skewed corner. From dnr set, the first ref edge (3.568 ns) clears the PFD, copy A's first fb edge
(5.146 ns) opens the fb-first window and the next ref edge closes it: every fb edge of copy A
meets the ref edge after it, fb ahead by Tref - lag (1.62 ns, shrinking into the fb-first dead zone as
the lag grows: one dn runt, then nothing), and up never rises. Copy B does not depend on it: its
extra pulse and its train's first edge are two fb edges with no ref edge between, which leave the
PFD in the fb-first window from any state.
Besides, the deck placed both trains from TS1, the tune run's first rising ref edge, whose ref
carries another load: the dead-zone deck's own edge came 1.85 ps later at the skewed corner, and
2.29, 2.66 and 2.19 ps later at typ, slow and fast, so each corner swept its own grid of offsets.
That alone did not break the pairing: a run with the trains placed from the deck's own edge and
nothing else (the first version of the fix below) stopped at the skewed corner on the new pairing
check: `blockruns: copy A's fb edge of cycle 2 does not meet ref edge 2 before it (upr dnr 01
before the ref edge, 00 before the fb edge; want 00, 10): the pairing is wrong, no dead zone read
(pfd/pairing.txt)` (build/dev/fs_after_h, its first run).

Fix (benches/char/pfd.sp and the dead-zone part of benches/blockruns.sh):
- The deck's control block (written by the script) runs a first transient to 1 ns + 1.5 Tref with
  every fb source idle, measures tr0, the first rising ref edge after 1 ns (en is high by 0.7 ns),
  sets tfa, tfx and tfb from it (alterparam, reset), runs the sweep's transient from the start and
  writes tr0 to pfd/placed.txt. The script reads the sweep's ref edges from 1 ns and stops unless
  the first is tr0 and both trains' first edges sit at their offsets from it (each within 2 ps).
- Copy A's train starts one period later, at tr0 + Tref + (Tref/2 - 20 ps), after two ref edges:
  two ref edges with no fb edge between leave the PFD in the ref-first window from any state, so
  the train's first edge closes it and each later edge meets the ref edge before it. Copy A is
  read from cycle 3, at the same offsets as before (Tref/2 - 10 ps, then 10 ps a cycle, 15
  cycles), copy B from cycle 2 as before; the run lasts one reference period more.
- Before any dead zone is read, every cycle read is checked in the raw flip-flops (the mean over
  80 ps ending 40 ps before the edge, within vdd/4 of a rail): copy A upr dnr = 00 before ref edge
  k and 10 before its fb edge (that fb edge meets ref edge k); copy B 00 before its fb edge and 01
  before ref edge k + 1 (it meets ref edge k + 1). Any other state stops the run with a message
  that names the copy, the cycle and the states, and no figure is written (pfd/pairing.txt holds
  the states read).
- Cost: the first transient (its own operating point, which takes gmin and source stepping) and
  the extra period: the pfd run's CPU at fast 41.5 -> 56.5 s, the two decks run side by side
  (build/dev/cpux/a, b: ngspice -b on copies of the two run decks), about 0.25 core-minutes a
  corner on 20 to 37. Altering the fb sources' pulse vectors without a reset, to keep the first
  operating point, was tried once: the second transient took its operating point again, and in
  the form tried the source's delay came out wrong (first fb edge at 75 ps); not kept.
Still open: circuits/pfd_dz.spice's header says en low "clears every flip-flop" and that the reset
is "(upr and dnr) or (not en)"; its gates give upr and dnr and en, and the deck's operating points
above show flip-flops set with en low. In the loop the helper therefore starts in whichever pairing
its flip-flops hold when fll_en rises. The block is not changed here.

Run. Every run is schematic with the sampler-and-pump cell extracted (CI's netlist
build/signoff/nossclk/spec/model/C/cells.spice of that run, the same file at each corner);
figures of the dead-zone deck are simulated, lock_us is the C++ model's.
- Skewed corner, before: `benches/blockruns.sh` from an export of the benches of commit acabe53,
  SIGNOFF_DIR=build/dev/fs_before, SIGNOFF_HEADER=build/dev/hdr_fs.spice, CORNER=fs, VDD=1.2,
  VCC=1.5, TEMP=27, FREF=312500000.0, LIB_JOBS=3 (the full set). After: the same on a copy of that
  folder with this tree and LIB_REUSE=1 (build/dev/fs_after; only the dead-zone deck and the kss
  runs that the script re-centres ran again), and the dead-zone lines alone (below) in
  build/dev/fs_after_h.
- The three corners: the dead-zone lines alone, before (the tree of acabe53) and after (this
  tree), in copies of CI's block-run folders (build/dev/pfd_before_C, build/dev/pfd_after_C): the
  script's own lines from "both sweeps start about 20 ps inside Tref/2" to the divider decks and
  from "helper dead zone" to DZ_LEAD, cut out with sed and run with TS1 from the folder's
  tune0/re.txt, SIGNOFF_HEADER and SIGNOFF_NETLIST those of CI's run. The before runs give CI's
  figures to every digit. The model: `build/model/nossclk_model run --params FILE` and its `step`
  (as benches/model.sh runs it) on CI's params.txt of each corner, and on a copy with the two new
  dz keys put in (build/dev/model/params_new_C.txt).

| corner | run | fll_dz_lag_s (ns) | fll_dz_lead_s (ns) | pairing | lock_us (model) |
|---|---|---|---|---|---|
| fs | before, build/dev/fs_before | none: the run stopped | (1.664 .. 1.674 in cycles.txt) | A paired with the next ref edge | none |
| fs | after, first version (placement only), build/dev/fs_after_h | none: the run stopped | none | stopped: A, cycle 2, 01 / 00 | none |
| fs | after, build/dev/fs_after (full set) and fs_after_h (alone) | 1.65776 | 1.66692 | 31 checks right | 15.9417 |

At the skewed corner the model on build/dev/fs_after/params.txt also gives bw_mhz 3.93305, pm_deg
59.9133, jitter_ps 0.204 (an estimate), lock band 7, ptrim 7. The corner is a development corner,
not one of signoff's three.

The cost rule at signoff's corners (the dz keys' resolution is the sweep's step, 10 ps: the figure
is the midpoint between two cycles 10 ps apart; each move is the grid's shift, tr0 - TS1, with or
without one step):

| corner | key | before (CI's) | after | change | tr0 - TS1 | allowed |
|---|---|---|---|---|---|---|
| typ | fll_dz_lag_s | 1.65406 ns | 1.65658 ns | +2.52 ps | +2.29 ps | 10 ps |
| typ | fll_dz_lead_s | 1.66086 ns | 1.66845 ns | +7.59 ps | | 10 ps |
| slow | fll_dz_lag_s | 1.65219 ns | 1.64469 ns | -7.50 ps | +2.66 ps | 10 ps |
| slow | fll_dz_lead_s | 1.65980 ns | 1.65767 ns | -2.13 ps | | 10 ps |
| fast | fll_dz_lag_s | 1.66664 ns | 1.66930 ns | +2.66 ps | +2.19 ps | 10 ps |
| fast | fll_dz_lead_s | 1.68312 ns | 1.68106 ns | -2.06 ps | | 10 ps |

| corner | lock_us before | after | change | a tenth of the margin to 20 us | verdict |
|---|---|---|---|---|---|
| typ | 13.5225 | 13.5225 | 0 | 0.648 | met, unchanged |
| slow | 16.5197 | 16.5574 | +0.23 % | 0.348 | met, unchanged |
| fast | 12.7017 | 12.6887 | -0.10 % | 0.730 | met, unchanged |

Of the model's other figures only lock_best_us moved (typ 12.0633 -> 12.0761, slow 13.6334 ->
13.6209 us); every figure of `run` and of `step` else is the same to every digit. The lock window
comes from its own deck (lockwin), which this change does not touch. Not run: the model and loop
benches through signoff at any corner (the three corners' full sets were not run again: the
dead-zone lines alone were, in copies of CI's folders), the loop set (BLOCKRUNS_SET=loop), and the
pfd_dz unit bench at the skewed corner.
