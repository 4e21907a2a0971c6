# div2_cml: switching the dividers off moved the oscillator by some 100 MHz

Seen: the whole top with the loop open (benches/dev/creep.sp, typ, hold high, ss_en low), div_en
falling at 60 Tref with all three div2_cml cells and their ib cut: the oscillator's frequency over
the 6-Tref window from 66 Tref less that from 54 Tref was +148 MHz (bias of c5f5b4d, fll_en rising
at 0.5 ns; `signoff sim benches/dev/creep.toml creep_fll --corner typ`, divoff_jump_mhz); +65 MHz
with the first landing's circuits and fll_en low. The loop bench's own probe found +70 MHz and
still rising while ib_d1 decayed over some 8 ns. The logic drops div_en in lock, so the loop cannot
follow such a step.

Cause: the first cell is the tank's load: its clock switches' gates hang on the tank through
121 fF. With the tail current gone and g moved to its off-state level, the switches' gate
capacitance (channel, and the Miller part from their drains) changes, and so does the tank's
capacitance, by a few fF: about 100 MHz.

Fix (circuits/nossclk_analog.spice, circuits/bias.spice): the first divider stays on (its en tied
to vdd; ib_d1 moved to the bias block's always-on vcc gate line); div_en cuts ib_d2 and ib_d3 and
switches the second and third cells and the divide-by-4 off. The first cell's output then drives a
cell that is off, which moves the tank by far less. Whole top, typ (bias of 156cd6b, fll_en low):
divoff_jump_mhz = +0.094 MHz, and the vcc current falls from 10.25 to 7.95 mA. The price: the first
cell's 1.6 mW stays on in lock.

Run: `signoff sim benches/dev/creep.toml creep --corner typ --out build/signoff/bias-creep-typ`
(divoff_jump_mhz, icc_on_ma, icc_off_ma).

Later: five attempts to cut more of the first cell in lock (a lower tail, its followers stopped)
are in docs/notes/div2_cml-lock-load.md; none holds at every corner.
