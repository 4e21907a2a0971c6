# lockcmp: the followers did not recover from the sampler's tracking swing in time

**Seen.** With sp/sn driven as the sampler drives them (tracking a 10 GHz sine of 0.3 V a side while
clk is low, then holding), win stayed 0 for held differences of +-120 mV at every common mode, while
the stepped bench (which holds its sources steady through tracking) passed. At the decision, 0.5 ns
after the hold edge, fp was 0.72 V against 0.78 V settled.

**Cause.** A PMOS follower pulls its output down hard but up only with its current source: during
tracking it rests near the lowest excursion of the sine, and after the hold edge it slews up at I/C
(12 uA into about 50 fF, 0.25 V/ns), then settles through the tap RC.

**Fix.** Follower current raised to about 20 uA with a smaller current-source device (less drain
capacitance), and the evaluation moved to about 1.1 ns after the hold edge by an rppd-cap_cmim RC
delay of both clock edges (evaluation lasts half a cycle, into the next tracking phase, which a
regenerated StrongARM ignores). This also puts the comparators' kickback after the pump's pulse.
With it, +-80 / +-120 mV read 0 / 1 from 0.2 to 0.5 V of common mode at typ and slow (0.2 and 0.28 V
at fast). At 0.6 V the higher current costs headroom and the case still fails at typ and slow.
