# Cold lock: the helper loop can leave a few MHz, which the sub-sampling loop pulls in slowly

Seen: a cold start in the model at the slow corner's hand-made params with the reference moved to
312.5 MHz (model/bench.cpp cold_start, a development sweep of fref 306.25 to 318.75 MHz in
1.25 MHz steps at typ, slow and fast, rtl of 4d3e9ab): 21.3 us to lock against the row's 20 us;
every other point of the sweep locked in 12.6 to 17.0 us. Traced: the search ended at 8.8 us, the
helper loop ran its FLL_WAIT (16 x 16 clk cycles, to 12.1 us) and left the oscillator 5.8 MHz low,
and the sub-sampling loop took 9.2 us more to pull that in before ss_win stayed low.
Cause: the helper PFD's dead zone covers nearly the whole reference period (1.60 + 1.64 ns of
3.14 ns at slow), so the helper corrects the frequency only when the divided edge drifts out of
it; with a few MHz left the drift takes microseconds a beat ("A Low Noise Sub-Sampling PLL ...",
Section III-D: the FLL brings the frequency in, then rests). What it leaves depends on the phase
at which it last left the dead zone, so the residual and the lock time vary from start to start.
Fix: none yet. The signed-off cold_lock figure (bench model, lock_us) is the worst of 17
divider start phases at the corner's own reference. Ways to shorten the tail, for the logic and the
helper loop's owners: a longer FLL_WAIT does not help by itself (the helper is idle in its dead
zone); a smaller helper current with the same dead zone overshoots less; a frequency check by count
before SS (the search's counter, one window) could send the sequencer back to FLL.
Run: the sweep is not a bench; the single case is `build/model/nossclk_model run --params P` with
P = tests/cases/model/params_hand_slow.txt edited to fref_hz 312.5e6.
