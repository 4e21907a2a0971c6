# div2_cml: lv clock switches overstressed with en low

**Seen.** With en low the bench's chain D (tank still running) showed 1.27 V between drain and
gate of the lv clock switches of the first cell at typ (lv_max_v in benches/div2_cml.sp; run
build/signoff/div2_cml.sim.div2_cml/spec/div2_cml/typ/, which now holds the fixed design's run), and more at the fast corner with a
1.0 V peak tank: over the 1.32 V that lv devices may see.

**Cause.** The first cut pulled the clock-gate bias g to ground when off. With no tail current the
latch emitters float up to vcc less a leakage Vbe (about 1.12 to 1.19 V), while the tank, through
the coupling caps, still swings the gates about 0.35 V either side of ground. A second try held g
with an hv NMOS follower from vcc (gate enb), but g then sat at 0.8 to 1.06 V and the gate peaks
reached 1.30 V (typ) and 1.38 V (fast).

**Fix.** The hv follower feeds g through two diode-connected lv NMOS, so with en low g sits at 0.55
to 0.73 V with no DC current (the replica branch is opened by an lv switch on en, and its top hv
PMOS is off). Gate, drain and emitter nodes then stay within 1.25 V at every corner, with a 1.0 V
peak tank at the fast corner (worst case, lv_max_v = 1.24 to 1.27 V).
