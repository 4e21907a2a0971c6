# The loop bench's preset frequency was read too early

Seen: the transistor loop at typ (band 7, ctl preset 0.434 V from the bench's own passes) swung
from its 4.7 ps preset error down to -15.4 ps before it turned back, and its tail held -5 to -9 ps
(tail_err_ps 8.65); slow did the same at half the size (5.93 ps). Runs: signoff sim
signoff/nossclk.toml loop --corner typ (and slow), schematic, with the passes enabled at 12 ns.

Cause: the preset pass (a3) read the oscillator's frequency from 6 to 21.6 ns; over that window it
was still rising, 9.99906 GHz from 6 to 12 ns and 10.00022 GHz from 12 to 21.6 ns, and in the lock
pass it ran 1.2 MHz above the target from 13 to 40 ns at the same ctl (32-period spacings of the
crossings: 3199.6 ps against 3200). A loop of about 2 MHz crossover turns 1 MHz of frequency error
into some 10 ps of phase error. The creep is slow settling of the bias (its filtered mirrors have
time constants of tens of ns) and of the oscillator's operating point after start-up.

Fix in benches/loop.sh: the detector is enabled at 50 ns; the preset pass runs to then and reads
its frequency from 30 ns; the lock pass takes one more step of ctl on a3's residual error, and the
reference placement allows for the phase that step moves. Not yet fixed at its root: the bias
block's slow settling after start-up.
