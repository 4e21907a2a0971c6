# The whole loop's operating point did not converge

Seen: the first passes of benches/loop.sh stopped at the operating point ("Transient op failed,
timestep too small ... trouble with xtop.xvco.xq1") while every block's own bench converged.

Causes and fixes, each found by removing one block at a time from a copy of the analog top and
running `op` on the pass's deck:
1. The reference sine started at vdd/2 (phase 0 at t = 0), which holds the eight-inverter refbuf
   at its switching point, a DC gain near 1e10. Fix: the bench's reference is a cosine that rests
   at its peak before its start (sin with a 90 degree phase and a delay, benches/loop.sp), so the
   chain sits at its rails at t = 0; its delay, not its phase, moves the reference edges.
2. With fll_en high at t = 0 the dead-zone PFD's dynamic flip-flops have no defined DC state, and
   through the helper pump they made the operating point fail at some control voltages (slow
   corner at 0.70 V, fast at 0.54 V; it converged at typ at 0.63 V). Removing either div4_tspc or
   fll_cp from the top let it converge. Fix: fll_en rises at 0.5 ns, after the operating point,
   so that the PFD starts from reset; the helper loop is still on for the whole run.
3. A control voltage clamped to 0.15 V (outside the usable range) also failed; the bench now keeps
   its preset between 0.25 and 0.95 V.
Runs: build/signoff/loop_sf/spec/loop/{slow,fast}/a1.log and a2.log (before the fix); the op-only
decks were copies of those passes.

Seen again (the blocks as in the working tree after the helper pump's and the lock comparator's
redesign, with fll_en low at t = 0 in every pass): the first probe at typ and at fast stopped at
"Transient op failed, timestep too small" after "singular matrix: check node
n.xtop.xfcp.xnso.nsg13_lv_nmos#NOI" (PSP's internal noise node of the helper pump's dn output
switch, which is off with its source and drain on floating off-state nodes); the same deck with
the earlier helper pump (HEAD's circuits/fll_cp.spice swapped into the cells) failed in the same
way at another off switch, so it is the operating point of the whole top, not the new pump.
4. Fix: benches/loop.sp sets gmin = 1e-11 (ten times ngspice's default): the same pass then
   converged (dynamic gmin stepping, no other change); 10 pS on each junction moves no figure of
   the loop (0.1 nA into ctl at the most, 5 mV a millisecond on its 21.5 pF). loop.sh fails a
   pass on a singular matrix after the operating point, not on one that gmin stepping met on its
   way to it. Run: hand-edited copies, not kept in the tree (copies of probe1.sp with a 10 ps transient).

## Later: the operating point at fast with the redesigned lock comparator

**Seen.** In CI's clean-clone run of commit 27218d8 the loop bench's lock pass at fast stopped at
its operating point: dynamic and true gmin stepping and source stepping failed, then "Transient op
failed, timestep too small" (its log, build/signoff/nossclk/spec/loop/fast/lock.log of that run);
typ and slow ran. The tree had just taken the lock comparator with a tail for each pair and NMOS
latches on the full supply (docs/notes/lockcmp-window.md), whose latches are what changed in the
deck. The same deck cut to 20 ps (a copy of that run's lock.sp, its .spiceinit, ngspice 45,
development runs): with `.options method=trap klu gmin=1e-11` as the bench has it, the operating
point fails (4 errors); without klu, dynamic gmin stepping converges; with klu and rshunt=1e12 it
converges after true gmin stepping; the same with rshunt, run to 3 ns, ran with no error.

**Cause.** The solver's path to the operating point with KLU, not the circuit: the default solver
finds one for the same netlist, and 1e12 ohm from every node (1 pA a volt, six decades under the
smallest bias current of the top) lets KLU find it too.

**Fix (benches/loop.sh).** A pass whose log says "The operating point could not be simulated" runs
once more with `.options rshunt=1e12` added to its deck (which then stays the deck of the pass); the
failed run's log and CPU time are kept beside it (NAME.op_failed.log, .time) and the pass's CPU is
that of both. The other corners' passes are unchanged. Dropping KLU was not taken: the transient
costs about 1.4 times as much without it, and fast's loop bench is the spec group's longest.
