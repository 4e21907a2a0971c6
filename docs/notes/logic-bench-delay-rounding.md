# logic: the unit bench's oscillator ran at the wrong frequency

Seen: the first `vvp` of tests/rtl/tb_units.sv (built with `iverilog -g2012`) printed, among
others, `case count_fast_ratio_W128: FAIL (... expected 559.36, last 546 ...)` and every
band-search case chose a wrong band with `COUNT 512`: 20 passed, 13 failed.

Cause: the bench. With no timescale Icarus rounds each delay to a whole time unit: a half period
of 14.64 units became 15 (a ratio of 4.27, not 4.37), and the behavioural oscillator's half period
of 16/rel(bank) rounded to 16 whatever the bank, so every band counted exactly 512.

Fix: tests/rtl/tb_units.sv uses a unit of 10 ps (clk period 1280 units) and schedules the fb_clk
edges on absolute real times (`t_next += period/2; #(t_next - $realtime)`), so the rounding is
under one unit and never accumulates. Reading the bench afterwards also showed that its helper-
order monitor updated 'cycles since fll_en fell' after testing div_en's fall, so a div_en falling
on the same edge as fll_en would have passed; it now updates first. (An earlier planted fault that
dropped div_en with fll_en made `top_helper_order` fail with 5 violations; the planted fault now,
tests/faults/logic_fll_before_div.patch, raises fll_en with div_en and makes it fail with 2.)

Run: `bash tests/rtl/run.sh` (or `make -C rtl units`): `42 passed, 0 failed` (the bench has grown
since; every case passes).
