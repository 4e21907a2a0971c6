# The helper loop and the sub-sampling loop can hold each other off lock

Seen: `bash benches/logic.sh`, case register_overrides (hand-made typ params, BANK_OVR = 8):
`no lock with the bank override`. Traced in the model: the frequency settles at exactly 32 fref,
the sequencer sits in SS, the helper PFD gives a dn pulse of about 12 ps every reference cycle
(fb leading ref by 1.672 ns against a lead dead zone of 1.66 ns), the sub-sampling loop holds a
static error of +3.7 ps against it, above the 2.3 ps lock window, so ss_win stays high and lock
never comes (model, Verilated rtl of commit 6e67798).
Cause: the dead zone (1.62 ns lag, 1.66 ns lead at typ) lies only 20 to 60 ps beyond Tref/2, and
the three-state PFD keeps the pairing (fb first or ref first) it was in. The helper stops pulsing
at the edge of its dead zone; the sub-sampling loop then moves the oscillator to the nearest
rising crossing (up to half an oscillator period, 50 ps), which can put the divided edge just
outside the dead zone again. The two pumps then balance, with the helper's pulse shrinking as the
phase moves, so neither wins ("A Low Noise Sub-Sampling PLL ...", Section III-D assumes the phase
falls well inside the dead zone once near lock).
Fix: asked of the logic: drop fll_en on entering SS (div_en may stay until LOCKED, the order kept),
or hold the lock detector off until fll_en has been low some cycles. The analog alternative, a
dead zone nearer Tref, is not open to a three-state PFD. Open; the case stays in.
Since then (rtl/nossclk_seq.sv): SS runs with fll_en low and lock is counted only with fll_en low;
FLL now runs with the sub-sampling loop on (docs/notes/model-fll-residual.md), where the same
balance appears as ss_win staying high with the frequency locked, and FLL ends for SS after 32 clk
cycles of it (NEAR_CNT of nossclk_lockdet), where the helper is off.
Run: `make -C model && bash benches/logic.sh` (case register_overrides).
