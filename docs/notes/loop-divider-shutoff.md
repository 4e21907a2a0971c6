# The divider shut-off in lock throws the loop out of lock

**Seen.** The whole transistor loop at typ (`signoff sim signoff/nossclk.toml loop --corner typ
--out build/signoff/loop-typ`, schematic, the blocks of the working tree at about 06:55: bias with
the div_en input that cuts ib_d1 to ib_d3) held lock with the helper enabled (error 1.27 to
1.99 ps over the 10 cycles before the shut-off, 0 helper pulses), then fll_en fell and, 8
reference cycles later, div_en. Within two sampling instants of div_en's fall the error went
+1.9 -> -6.2 -> -26.0 ps (off_err_ps 25.99): the oscillator ran about 60 MHz fast.

**Cause.** A copy of the probe pass (sub-sampling path off) with div_en falling at 12.2 ns and
ib_vco, ib_d1 and the first divider's output d1p saved: the frequency was 9.9988 GHz before
and 10.0046, 10.0475 and 10.0686 GHz over the next three reference periods, still rising, while
ib_d1 decayed from 0.56 to 0.03 V (the divider's filtered bias) and d1p's common mode rose from
0.64 to 0.84 V; ib_vco moved by 2 mV. So the first div2_cml's load on the tank falls with its
current: the input devices' capacitance (their diffusion charge) leaves the tank, about +70 MHz.
At a crossover of 2 to 3 MHz, 1 MHz of step gives about 7 ps of excursion.

**Fix.** Not in the loop's files: the first divider must load the tank the same with div_en low
(its input devices kept biased, or a constant input stage before the latches), or the shut-off
must leave the first stage on. Asked of the divider's owner. Until then the bench reads power
with the dividers off as the specification words it (power_mw) and prints the error over that
window (off_err_ps), which shows the lock lost; the lock rows read the tail before the shut-off.

**Run.** The loop bench at typ: off_err_ps; the trajectory after t_off_s in lock_traj.txt.

**Later.** With the tree at 7123217 (the bias block and div2_cml of c5f5b4d, the oscillator of
223d45f, the sampler and pump of 54e37e2) and the bench's final sequence (div_en falling 26
cycles after the enable, the tail over cycles 30 to 39), the error showed no step at div_en's
fall at typ (3.32, 3.03, 2.75, 2.49 ps around it) or at slow: what moves the tank when the
dividers stop is now below what the loop shows in 14 cycles. Not measured apart (no open-loop
run of the new divider); the bench's tail reads it in every run.
