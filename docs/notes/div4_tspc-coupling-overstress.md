# div4_tspc: rail-to-rail clock coupled onto the amplifier's gates

**Seen.** With a plain 150 fF coupling capacitor, the bench's new lv_max_v figure read 1.85 V at the
fast corner: node a of the use-2 copy (rail-to-rail clock on ip) reached 1.85 V against ground on
the first rising edge of the clock, and the restarting copy showed 1.34 V between ps and b
(benches/div4_tspc.sp, --corner fast --at cml_amp=0.3, build/signoff/div4_tspc.sim.div4_tspc/spec/
div4_tspc/fast_cml_amp_0.3/).

**Cause.** The coupling passed 96 % of the input swing. A clock that starts after a pause longer than
the coupling time constant steps a from its bias x (0.65 V) by the whole 1.26 V swing; in steady
state a still spans x +- 0.6 V. The lv gates of mn1 and mp1 then see well over 1.32 V.

**Fix.** A capacitive divider: 30 fF in series and 24 fF to ground (cap_cmim) pass about 0.45 of the
swing, and the bias resistors grew to about 78 kohm to keep the high-pass corner near 30 MHz. The
first edge now lifts a to 1.22 V at most (fast corner), lv_max_v reads vdd at every corner, the
smallest CML input (0.3 V peak-to-peak a side) still divides and restarts, and the input load is
15 to 18 fF a side.
