# The detector's charge per cycle depends on the cycles before it

Seen: benches/char/kss.sp on the tree of about 08:00 UTC at typ (schematic;
build/signoff/char-typ2, `signoff sim signoff/nossclk.toml blocks --corner typ` then the script again
with LIB_REUSE=1). At ctl 0.6 V, a sweep of nine phases 3 ps apart in one direction (kss0) gave a
charge per cycle rising through zero at -0.3 ps, 0.94 fC per 3 ps near it. Groups of three phases
(-3, 0, +3 ps about that zero, after one settling cycle, ctl 0.3, 0.5, 0.7, 0.9 V) gave charges
0.3 to 0.7 fC higher at the same phases, a slope half as steep at 0.5 V, and at 0.3 V (the first
group, 13 to 19 ns after the operating point) a charge that is not monotonic in phase (1.80, 1.58,
2.00 fC). Read only to the pulse's end, instead of over the whole period, the charges came out
0.5 to 0.7 fC higher still: after the pulse the pump's output carries a current for some hundreds
of ps. With these kss and ioff figures the loop model found no lock within 60 us.

Cause: not found. The pump's output current after its pulse, its dummy node's settling after a
ctl step, and the first few cycles after the operating point each move the charge by tenths of a
fC, the size of the signal at 3 ps; in the earlier tree (07:05 UTC, build/signoff/char-typ) the
same deck gave a clean, nearly linear charge against phase at every ctl.

Fix: not yet. A sweep in one direction at each ctl (as kss0), after more cycles of warm-up, is the
next step (about 40 s of CPU a control voltage). The kss and ioff keys of the runs on the later
tree are not fit for the model until then.

Run: the command above; kss0/cycles.txt and kss/cycles.txt in the run folder hold the charges.
