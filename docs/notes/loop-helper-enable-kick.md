# Enabling the helper pump threw the loop off

Seen: in the first closed transistor loop at typ (fll_en and ss_en rising together at 12 ns), the
phase error grew from 4.4 ps through 20 ps and slipped cycles; ctl fell 130 mV within 20 ns of the
enable although no up or dn pulse left the PFD. The same run with ss_en held low (helper only)
moved ctl the same way; with fll_en held low (sub-sampling path only) the error fell from 4.8 to
3.3 ps over 10 cycles as the behavioural loop predicts. Runs: build/smoke/run/x_fll and x_ss
(copies of the lock pass, 44 ns).

Cause: fll_cp's replica capacitor ran from its replica node to out; the replica loop starts from
the rails when en rises, and its node swung about 0.4 V, coupling about half a picocoulomb into
ctl. Fix (in fll_cp, docs/notes/fll_cp-enable-kick.md): the capacitor goes to the buffered copy of
out, and the gates that sense out reconnect only after a timer once the internal loops have
settled; the enable kick fell from about 100 mV to 0.3 mV at 0.52 V. The loop bench also now holds
fll_en high through the whole run, as at the end of acquisition, rather than raising it with ss_en.
