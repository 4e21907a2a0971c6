# sspd bench: ideal bias, clock and pulse had hidden the cell's real static phase error and gain

**Seen.** The first sspd bench fed ib_sf and ib_cp from 50 uA sources with 100 kohm shunts (about
57 uA into the cell), the clock from a 20 ps PULSE source, the pulse from ideal 300 ps sources and
the tank at 0.8 V at every corner. It printed -0.25 ps and Kss = 1.37 uA/rad at typ. With the real
bias block (49.6 uA), the real reference buffer, the real pulser at code 8 (295 ps at typ, 414 slow,
214 fast) and the real lock comparator, the same cell gave about +5 ps at typ and Kss = 0.8 uA/rad,
and the held common mode fell by 30 mV: most of the pump's pulse went to a common-mode transient
at the hold edge (docs/notes/sspd-hold-edge-kick.md).

A second trap: with a fixed-phase tank the charge per cycle took four to five reference cycles to
settle after the operating point (the coupling capacitors' bias, about 2 ns, and the held common
mode), so a slide that starts after two cycles reads the zero on a drifting baseline (1 to 2 ps
off).

**Cause.** The bench stood in for exactly the things that set the error: the bias current (the
followers' lag and the pump's speed), the clock edge (the sampler's opening instant), the pulse's
width and start (how much of the pump's settling falls inside it) and the amplitude (the held
slope, 8 mV/ps at slow against 14 at typ).

**Fix** (benches/sspd.sp, benches/sspd_post.sh). The bench takes ib_sf and ib_cp from
circuits/bias.spice, clk from circuits/refbuf.spice fed by a 0.8 V peak-to-peak sine from 50 ohm,
pul/pulb from circuits/pulser.spice at code 8, sp/sn into circuits/lockcmp.spice, and the tank from
sinusoids behind 150 ohm at each corner's amplitude (0.60 / 0.82 / 1.15 V differential peak at
slow / typ / fast). Three warm-up cycles, then a slide of 10 cycles at 2 ps a cycle (about +10.5
to -7.5 ps); then the phase stops and out goes to 0.2 V and (slowly, as ctl moves) to 1.0 V for the
pump's error current at the ends, one measured cycle each. The deck writes its per-cycle tables; the post script takes the static phase error
from `nossclk_meas zero` and the slopes from the cycles nearest the zero. In ngspice's control
language, `gt`, `ge`, `lt` and `le` are operators: a vector named so makes a statement invalid.

**Accuracy.** The cell remembers a few cycles (the held common mode, the coupling capacitors'
bias), so the zero depends a little on the slide's rate: +2.10 ps at typ with four warm-up cycles
and 1.25 ps a cycle, +1.23 ps with three and 2 ps a cycle. The bench reads to about 1 ps.

**Cost.** About 3.3 core-minutes a sample at typ on this machine (run folder times, two runs at once) (the bias block, buffer, pulser and
comparator are three quarters of the devices); 30 samples in CI. Later shortened to the slide alone
in CI's runs, the cycles at out = 0.2 V and 1.0 V with `--at tail=1` only (docs/notes/sspd-bench-cost.md).

**Run.** `signoff sim signoff/nossclk.toml sspd --corner typ` (with the bench's cells and post script
as asked for in signoff/nossclk.toml). Figures: docs/datasheet.md (generated).
