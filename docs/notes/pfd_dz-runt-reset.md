# pfd_dz: a one-gate reset release gave a runt reset that missed a latch

**Seen.** An intermediate version released the PFD's reset one gate after either raw output
cleared (r from an OAI gate with three PMOS in series) and still reset the static resampling
flip-flops with r. Bench pfd_dz at 2.4 ns lag (typ, also slow and fast): r was a pulse of about
0.2 ns that peaked at 0.91 V of 1.2 V; up went high once and stayed high for the rest of the run
(width 22 ns counted as one pulse).

**Cause.** The runt r cleared the slave but not the master of the static flip-flop, whose loop
(NAND and inverter through a transmission gate) needs a full-swing reset for longer: after the
reset the slave passed the master's 1 again.

**Fix.** The dead-zone flip-flops are no longer reset by r but held in reset by their own window
(NAND3 of the raw outputs and en), a full-swing level that lasts until the window opens again,
and they use the same D = 1 cell as the PFD, which a single NMOS clears. The PFD's r is a NOR,
a NAND with en and an inverter (full swing, 0.27 ns wide at slow). See pfd_dz-reset-loop.md.
