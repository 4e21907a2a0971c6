# refbuf: edge figures depend on the time step

**Seen.** With a maximum step of a four-hundredth of the reference period (8 ps), the bench gave
edges about 1.5 ps slower at typical (16.5 against 14.9 ps) and a duty cycle 0.5 % higher than with
a step of a sixteen-hundredth (2 ps); with a step of 0.5 ps the figures moved by 0.15 ps at most
(bench refbuf, typ and slow).

**Cause.** The edges at ref last 11 to 21 ps, under three steps of 8 ps; trap integration then
smears the 10 % and 90 % crossings.

**Fix.** The bench uses a maximum step of T/1600 (2 ps at 312.5 MHz), which is converged, over
12 reference cycles, measured from cycle 8 on.
