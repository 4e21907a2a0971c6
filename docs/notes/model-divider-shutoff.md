# The divider shut-off in lock: a frequency step the loop sees in oscillator radians

Seen: `build/model/nossclk_model logic` on tests/cases/model/params_hand_typ.txt with a line
`vco_df_div_off_hz D` added (rtl of 4d3e9ab): case corner_typ failed for D = -0.5, +-1, +-2, +-3,
+-5 and -60 MHz (only +0.5 MHz passed): lock, then div_en falls, then lol, FLL, lock, shut-off,
lol, without end. The transistor loop showed the oscillator jumping about 60 MHz when div_en fell
(the first divider's tank load changing with its current).
Cause: the sub-sampling detector compares the oscillator's own phase ("A Low Noise Sub-Sampling
PLL ...", Section III-A: no 1/N), so a frequency step df at the shut-off gives a peak phase error of
about 0.46 df / fn in oscillator radians (fn about 1.7 MHz): about 2 ps for 0.5 MHz at 10 GHz, the
size of the hand-made lock window (2.3 ps), and the logic declared a loss of lock at once.
Fix: three, by their owners: the logic does not look for a loss of lock for 128 clk cycles after
the shut-off (rtl 54f70fc; the model then rides +-5 MHz) and keeps the dividers on after a loss
soon after the shut-off (auto_keep, rtl 0ea9033; case shutoff_livelock checks it with -20 MHz);
the bias block keeps the first divider on with div_en low (156cd6b), so the tank's load does not
change. The model takes the shift as the optional key vco_df_div_off_hz; the block runs do not
measure it yet (0 when absent).
Run: `make -C model && bash benches/logic.sh` (case shutoff_livelock).
