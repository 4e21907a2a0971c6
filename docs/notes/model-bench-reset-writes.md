# The logic bench's first register writes were lost after the reset

Seen: `build/model/nossclk_model logic ...` printed `LOCK_CNT does not read back` and
`trim_sat not set with TRIM_K = 250` in its first version.
Cause: the bench wrote its registers on the first clk edges after rst_n rose; the logic releases
its reset through two flops of clk (rtl/nossclk_rstsync.sv), so those writes found the register
block still in reset. The logic is right; the bench was wrong.
Fix: model/bench.cpp (Harness::power_on) runs 6 clk cycles after the release before any write.
Run: `make -C model && bash benches/logic.sh` (cases lock_cnt_register, trim_sat_*).
