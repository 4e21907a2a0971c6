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

Later: with the pump's output mirrors at 5 units (docs/notes/loop-static-error.md) the detector's
gain rose about 2.3 times, and the model bench on that tree (`signoff sim signoff/nossclk.toml
model --corner C`, schematic block runs) read bandwidth 6.90 / 7.59 / 6.69 MHz and phase margin
56.1 / 51.4 / 58.3 deg at typ / slow / fast with that table (codes 8, 8, 11). The table is now
4,3,2,1 at indices 0 to 3 and 0 above (64'h0000_0000_0000_1234): codes 0, 0, 1 give 3.88 MHz and
59.6 deg, 4.52 MHz and 58.4 deg, 3.11 MHz and 57.5 deg (`nossclk_model run` on those block runs,
recorded in tests/cases/model/params_*.txt). The trim now sits at the bottom of its range at typ
and slow.
