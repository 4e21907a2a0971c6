# logic: the reset test saw every output unknown with rst_n low from time 0

Seen: the first `bash tests/reset/run.sh` printed `reset_unknown_bits = 113` and
`reset_value_errors = 1`: at time 1 every output of nossclk_ctrl was x (bank xxxx, ptrim xxxx,
hold x, ...), although rst_n was low.

Cause: the bench, not the logic. rst_n was declared `logic rst_n = 1'b0`, low from time 0, so it
never had a falling edge; every flip-flop is `always_ff @(posedge clk or negedge rst_n)`, which a
simulator runs only on an edge, and before the first clk edge nothing had run. (On silicon the
reset is a level and clears the flops at once; a simulator needs the edge.)

Fix: tests/reset/tb_reset.sv starts rst_n high and drops it at time 2, before any clock edge, so
the check one time unit later tests the asynchronous assertion itself; the test also resets again
in the middle of the bank search. A mutation run on a copy (the search's reset value of bank
removed) printed `reset_unknown_bits = 32` and failed, so the count is live.

Run: `bash tests/reset/run.sh` (or `make -C rtl reset`): `reset_checks = 20`,
`reset_value_errors = 0`, `reset_unknown_bits = 0`.
