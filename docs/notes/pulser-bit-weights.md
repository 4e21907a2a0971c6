# pulser: the upper code bits weighed more than binary

Seen: steps between adjacent codes jumped at the carries: at typ 7 to 8 took 34 ps between steps of
17 ps and 23 ps, and 11 to 12 took 50 ps between 31 ps and 44 ps.

Cause: every gate selector switch (vbn to a branch's mirror gates) was 0.5 um wide, so the 8-unit
branch had four times the RC of the 2-unit one; the step on s at each edge kicked its gate further,
and the larger branches carried relatively more current than their unit count. The cap bank switches
were not binary either, so the off-state junction capacitance did not scale with the capacitors.

Fix: selector and capacitor-switch widths binary (0.3, 0.6, 1.2, 2.4 um). The 7 to 8 step is now
28 ps between 20 ps and 26 ps, and the rest of the table is smooth.

Run: `signoff sim signoff/nossclk.toml pulser --corner typ`, pulser_codes.txt in the run folder.
