# The gain trim left fast's phase margin at 55.2 deg, 0.2 deg over the limit

Seen: `build/model/nossclk_model run --params tests/cases/model/params_fast.txt` (the loop model
on the block runs recorded from CI's run of commit 0c44660) read pm_deg 55.19 and bw_mhz 2.57 at
fast, at the trimmed code 9; `nossclk_model trim` on the same file: code 8 gives 54.2 deg, code 11
57.1 deg and 3.00 MHz. Any small move of the block figures would have failed the row phase_margin.

Cause: the trim table (rtl/nossclk_trim.sv) had been chosen on typ and slow only, when fast's
block runs did not complete; its entry 3, where fast's search lands, held code 9.

Fix: entries 0 to 3 now hold 12, 12, 12, 11 (64'h3445_5667_7888_BCCC; tests/rtl/tb_units.sv
TB_TABLE with it). Fast trims to code 11: 3.00 MHz, 57.06 deg, jitter 0.157 ps. Typ and slow land
on entries 4 to 6 and keep code 8 (3.19 MHz and 59.2 deg, 4.52 MHz and 58.3 deg).
`nossclk_model trim-table` on the three files shows that no entry index 2 or 3 is reached by typ
or slow over the reference range; fast over the range still has references where no code keeps
57 deg (listed by that command). The transistor loop bench still runs at its fixed code 8.

Run: `make -C model && build/model/nossclk_model run --params tests/cases/model/params_fast.txt`;
`signoff sim signoff/nossclk.toml logic` (failures 0, cases 66).
