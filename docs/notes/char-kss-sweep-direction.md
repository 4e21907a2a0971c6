# The detector's zero moves with the direction and rate of the kss sweep

**Seen.** The loop bench's phase step ran faster on transistors than in the model at the same code,
and the model put the static error where the transistor loop did not (docs/notes/model-agreement-typ.md;
docs/notes/loop-static-error.md: the loop held +1.25 ps at code 8, where the block runs' kss and ioff
at ctl 0.5 V put the zero near +6 ps). Copies of the kss5 deck of a block run at typ (the tree of
commit f8e567f, schematic; ctl 0.5 V, code 8, the stand-in at the lock amplitude 0.729 V), each run
by ngspice alone and read as the script reads it (charge over each reference period against
nossclk_meas phase --dir rise), differing only in the stand-in's phase sequence:

| sweep | zero (charge per cycle = 0) | slope near the zero |
|---|---|---|
| up, 3 ps a cycle (-9 to +9 ps; the script's sweep) | +7.0 ps | 0.40 fC/ps |
| up, 1 ps a cycle (+1 to +7 ps) | +4.2 ps | 0.30 fC/ps |
| down, 3 ps a cycle (+12 to -6 ps) | -1.5 ps | 0.28 fC/ps |

**Cause.** The charge of a cycle depends on the phase of the cycle before it: the zero moves by
about 1.4 ps for every ps a cycle of sweep rate, linearly (the three runs fit zero = 2.75 ps + 1.42
x rate). A sweep in one direction therefore reads a zero shifted by its own rate; at a phase that
stands still (lock) the zero is near +2.75 ps at this control voltage, on the stand-in. Where the
memory sits in the cell (the pump's slow UP mirror, its dummy node, the sampler's hold) was not
measured.

**Fix.** benches/char/kss.sp takes tri = 1: up through seven values and back down through six;
benches/blockruns.sh fits each direction's zero and slope and keeps their means (kss_table.txt
prints both). The run is 17 reference periods instead of 11, about 55 % more CPU for kss.

**Run.** The three decks are copies of build/dev/blk_typ/spec/blocks/typ/kss5/run.sp (in a worktree
of commit f8e567f) with p0/pstep set to 3e-12/-3e-12 and 4e-12/1e-12; development runs, not kept.
