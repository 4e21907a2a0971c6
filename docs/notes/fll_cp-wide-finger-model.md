# fll_cp: the kit's MOS model loses current in wide single fingers

**Seen.** A second cut of the helper pump used single-finger devices 16 to 30 um wide. Narrowing
the PMOS source from w=30u to w=28u (ng=1) *raised* its current from 67 to 78 uA. A width probe
(sg13_lv_pmos, l=1u, Vsg 0.45 V, Vsd 0.7 V, typ) gave 5.5 uA at w=10u, 8.5 uA at 16u, 8.2 uA at
20u, 3.4 uA at 28u and 1.0 uA at 40u with ng=1, but 16.6 uA for w=30u with ng=3. The sg13_lv_nmos
at l=4u carried 2.7 uA/um at w=5u and 3.4 uA/um at w=16u (ng=1), and 47 against 54 uA for
w=16u with ng=2 against ng=1: the current per width moves with the finger width.

**Cause.** The model's width dependence is only valid for fingers of a few um; above about 16 um a
single PMOS finger runs outside it, and the NMOS current per um depends on the finger width, so
mirrors with unequal fingers do not copy their ratio.

**Fix.** Every device of the pump has fingers of 5 um or less (w and ng chosen so), and every
matched set (mirror diodes, sources, replica, output switches) uses one finger width and sets its
ratio by m or ng. The probe ran as the pump's bench at typ and slow
(build/signoff/fll_cp.sim.fll_cp/spec/fll_cp/typ, replaced since by the real bench).
