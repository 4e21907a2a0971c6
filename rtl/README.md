# nossclk logic (rtl/)

Synthesisable SystemVerilog of nossclk's control logic, top module `nossclk_ctrl`, clocked by
clk = fref/4. This file is the contract between the logic and the C++ loop model, which Verilates
`nossclk_ctrl` (`verilator --cc rtl/*.sv --top-module nossclk_ctrl`).

| file | block |
|---|---|
| nossclk_ctrl.sv | top: the blocks below, the two reset synchronisers, the override muxes of bank and ptrim |
| nossclk_seq.sv | start-up sequencer and the helper-loop interlock (fll_en / div_en order) |
| nossclk_fcount.sv | frequency counter, clk side: the window, the handshake, the capture of the count |
| nossclk_fbcount.sv | frequency counter, fb_clk side: the counter (the only logic clocked by fb_clk) |
| nossclk_search.sv | bank search by frequency count, and the no-band flag |
| nossclk_trim.sv | band-step fit (least squares) and the pulse-width trim of the loop gain (table lookup) |
| nossclk_lockdet.sv | lock and loss-of-lock detection from ss_win |
| nossclk_regs.sv | register block |
| nossclk_sync2.sv, nossclk_rstsync.sv | two-flop synchroniser; reset synchroniser |

Checks (from the project's root): `make -C rtl lint` (Verilator --lint-only -Wall), `make -C rtl
synth` (Yosys read_slang + synth: no latch, no warning, prints the cell count), `make -C rtl cc`,
`make -C rtl reset` (the Icarus reset test, tests/reset/run.sh), `make -C rtl units` (the unit
bench, tests/rtl/run.sh), `make -C rtl all`.

## Ports (in this order)

| port | dir | meaning |
|---|---|---|
| clk | in | fref/4 (76.6 to 79.7 MHz) from the analog top |
| rst_n | in | asynchronous reset, active low; its release is synchronised inside, in each clock domain |
| fb_clk | in | fvco/32 from the helper dividers; toggles only while div_en is high |
| ss_win | in | lock comparator: 1 while the held error is outside the lock window; asynchronous (two-flop synchroniser inside, reset value 1) |
| bank[3:0] | out | bank code; 0 = top band (highest frequency), 15 = lowest |
| ptrim[3:0] | out | pulse-width trim code (larger = wider pulse = more loop gain) |
| ss_en | out | sub-sampling path (pulser) enable |
| fll_en | out | helper loop (pfd_dz, fll_cp) enable |
| div_en | out | helper dividers enable |
| hold | out | 1: the filter ties ctl to mid-supply (loop open) |
| lock | out | 1 in lock |
| lol | out | the sticky STATUS.lol bit (a loss of lock happened; write 1 to STATUS bit 1 to clear) |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register port; a write happens on clk's rising edge while reg_we is high |
| reg_rdata[7:0] | out | **combinational** from reg_addr (no read latency) |

Every output is a flip-flop, or (reg_rdata, bank and ptrim through their override muxes)
combinational from flip-flops and reg_addr, and every flip-flop takes rst_n asynchronously: all
outputs are defined while rst_n is low and after it. Values in reset: bank 8, ptrim 14 (the
acquisition code), hold 1, ss_en, fll_en, div_en, lock and lol 0.

## Register map (reset values in brackets)

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | rw [0x11] | [0] run, [1] restart (write 1: a one-cycle pulse, reads 0 afterwards), [2] ovr_bank, [3] ovr_trim, [4] trim_en, [5] keep_div; [7:6] read 0 |
| 1 | BANK_OVR | rw [8] | [3:0] the bank while ovr_bank |
| 2 | PTRIM_OVR | rw [14] | [3:0] the trim code while ovr_trim, and before the trim after lock: the code the search, FLL and SS run with (reset: the acquisition code, PTRIM_ACQ of nossclk_ctrl) |
| 3 | LOCK_CNT | rw [32] | clk cycles of ss_win low, consecutive, for lock (0 counts as 1) |
| 4 | LOL_CNT | rw [4] | clk cycles of ss_win high, consecutive, for a loss of lock (0 counts as 1) |
| 5 | SEARCH_LOG2W | rw [7] | window W = 2^value clk cycles; a written value is clamped to 4..10; read at each search's start |
| 6 | TRIM_K | rw [12] | the trim table's index base (see Trim), from the loop model |
| 7 | FLL_WAIT | rw [16] | the longest helper-loop time, in units of 64 clk cycles (counted while fll_en is high; 1024 cycles, 13 us, at reset); FLL ends earlier on the sub-sampling loop's capture or a long high run of ss_win (Sequencer, step 3) |
| 8 | STATUS | ro, bit 1 w1c | [0] lock, [1] lol (sticky; a written 1 clears it; a new loss of lock in the same cycle wins), [2] no_band, [3] search_done, [4] trim_done, [5] trim_sat, [6] no_fb, [7] auto_keep |
| 9 | BANK | ro | the bank pin |
| 10 | PTRIM | ro | the ptrim pin |
| 11 | COUNT_LO | ro | count of the final band (the search window that counted it), bits 7:0 |
| 12 | COUNT_HI | ro | the same, bits 13:8 (the count is 14 bits, saturating) |
| 13 | STATE | ro | sequencer state: 0 IDLE, 1 SEARCH, 2 FAIL, 3 FLL, 4 SS, 5 LOCKED, 6 TRIM |
| 14 | STEP | ro | fitted band step, counts per code (integer part), saturating at 255; 0 if the fit found no falling step |
| 15 | LOL_EVENTS | ro | number of losses of lock since reset, saturating at 255 |

Writes to read-only addresses are ignored (except the clearing 1 to STATUS bit 1). STATUS bits
2 to 7 are cleared when the sequencer leaves IDLE (a new start); lol and LOL_EVENTS only by the
clearing write and by rst_n.

## Behaviour

### Frequency count (nossclk_fcount, nossclk_fbcount)
A window is W = 2^SEARCH_LOG2W clk cycles: win_req is high for exactly W clk cycles (a clk-domain
flop). In the fb_clk domain it passes a two-flop synchroniser, and a 14-bit counter counts the
fb_clk rising edges while the synchronised window is high (restarting at the window's first edge,
saturating at 16383). The synchronised window, one fb_clk edge later, returns as win_ack through
a two-flop synchroniser in clk. The clk side waits for win_ack to have been high and to be low
again, and only then samples the count, which stopped changing one fb_clk edge before win_ack
fell and stays still until the next window (a value held stable under a four-phase handshake;
never a moving multi-bit value). Both window edges pass the same synchroniser, so the count is
W * fb_clk / clk to within one count: at fvco = 32 fref it is 4W, whatever fref is. If win_ack is
not seen during the window or does not fall within 15 clk cycles after it, the count is 0 and
STATUS.no_fb is set (fb_clk absent). A window takes W + 4 to 6 clk cycles. A window opens only
once win_ack is low (or after 15 clk cycles of waiting), so a window abandoned by a restart is
never continued by the next one; each start of the sequencer abandons any window and any search
under way, and the search then starts again from its first settle.

For the flow: the fb_clk domain is the synchroniser, win_ack and the counter, with its reset
synchroniser 19 flip-flops; fb_clk is at most fvco/32 = 347 MHz (band 0 at fast, 11.1 GHz). The
paths win_req -> fb_clk, win_ack -> clk, ss_win -> clk and the count bus (fb_clk -> clk) are
asynchronous crossings (clock groups asynchronous); the count bus is sampled only when still.
Clock periods to time at: clk 12.55 ns (fref at most 318.75 MHz, divided by 4), fb_clk 2.88 ns
(fvco at most 11.1 GHz, divided by 32). No clock is gated or generated inside the logic.

### Sequencer (nossclk_seq), after reset with CTRL.run = 1
Outputs per state (all registered; they follow the state by one clk cycle, fll_en and div_en
through the helper interlock below):

| state | hold | div_en | fll_en | ss_en | lock |
|---|---|---|---|---|---|
| 0 IDLE | 1 | 0 | 0 | 0 | 0 |
| 1 SEARCH | 1 | 1 | 0 | 0 | 0 |
| 2 FAIL | 1 | 1 | 0 | 0 | 0 |
| 3 FLL | 0 | 1 | 1 | 1 | 0 |
| 4 SS | 0 | 1 | 0 | 1 | 0 |
| 5 LOCKED | 0 | 0 (1 with keep_div or auto_keep) | 0 | 1 | 1 |
| 6 TRIM | 0 | 0 (1 with keep_div or auto_keep) | 0 | 1 | 1 |

1. IDLE -> SEARCH at once. With CTRL.ovr_bank there is no search (and so no trim): SEARCH only
   holds ctl at mid-supply for 128 clk cycles with BANK_OVR, then FLL.
2. SEARCH: the bank search (below). no_band -> FAIL, which holds until CTRL.restart or run low.
3. FLL: the helper loop and the sub-sampling loop together (fll_en and ss_en high). The helper's
   dead zone covers nearly the whole reference period, so it corrects the frequency only when the
   divided edge drifts out of it, and leaves a few MHz each time; the sub-sampling loop pulls in
   what lies on one side of zero, and its detector's offset drifts the rest away until the helper's
   next correction sends it across (docs/notes/model-fll-residual.md gives the traces). FLL ends,
   for SS, at the first of: ss_win (synchronised) low for CAPTURE_CNT = 32 consecutive clk cycles
   (the sub-sampling loop has the phase); ss_win high for NEAR_CNT = 32 consecutive cycles (the
   held error beats slower than about 1 MHz, or the two pumps balance with the phase just outside
   the helper's dead zone and a static error outside the lock window:
   docs/notes/model-fll-ss-deadlock.md); FLL_WAIT x 64 clk cycles with fll_en high (1024, 13 us,
   at reset: a bound). CAPTURE_CNT and NEAR_CNT are parameters of nossclk_lockdet.
   SEARCH, FLL and SS run at ptrim = PTRIM_OVR, the acquisition code 14 at reset (see Trim); the
   trim does not move before lock.
4. SS: ss_en = 1, and the helper is switched off (fll_en falls, div_en stays): the sub-sampling
   loop moves the phase by up to half an oscillator period, which can leave the helper PFD just
   outside its dead zone, pumping against the main loop every cycle. Lock after ss_win
   (synchronised) low for LOCK_CNT consecutive clk cycles, counted once fll_en is low; any high
   cycle restarts the count. No lock within LOCK_CNT + 64 clk cycles (96 at the reset value,
   1.2 us; SS_EXTRA of nossclk_seq): back to FLL (ss_en stays 1), then SS again. From a capture
   or a deadlock in FLL, lock comes LOCK_CNT and two or three synchroniser cycles after SS starts;
   a short SS costs little when FLL ended on an aliased ss_win (read once a clk cycle, every
   fourth decision: near df = n fref/8 its samples can stay alike for tens of cycles).
5. LOCKED: lock = 1; div_en falls (not with keep_div; fll_en is already low since SS, and were
   it not, div_en would fall 4 clk cycles after it). For 128 clk cycles (1.6 us, LOL_BLANK of
   nossclk_seq) after the helper is off, loss of lock is not looked for and the trim waits: the
   shut-off changes the tank's load, so the oscillator steps a little and the loop answers with
   a transient of a few loop time constants (about 0.5 us), which is not a loss of lock; a real
   one is still seen, 128 cycles later. Then TRIM if CTRL.trim_en and not CTRL.ovr_trim and the
   search gave a fitted step and the trim is not done yet. A loss of lock within 1024 clk cycles
   (13 us, WATCH of nossclk_seq) of the shut-off sets STATUS.auto_keep (bit 7, sticky until the
   next start): from then on lock keeps div_en high as CTRL.keep_div does, so that a shut-off the
   loop cannot ride does not repeat lock, shut-off, loss of lock for ever.
6. TRIM (after lock only): ptrim moves from the acquisition code one code every 16 clk cycles to
   its target, then trim_done and LOCKED. Lock is declared at the acquisition code; the trim's
   time is not part of the cold lock (the specification's cold-lock row counts the bank search
   and excludes the gain trim).
7. In LOCKED and TRIM (after the 128 cycles of step 5): ss_win high for LOL_CNT consecutive clk
   cycles is a loss of lock: lock = 0
   at once, STATUS.lol = 1 (and the lol pin), LOL_EVENTS + 1, div_en rises, fll_en 4 clk cycles
   later, ss_en stays 1, back to FLL with the same bank (and ptrim), then SS.
8. CTRL.restart (or run low) -> IDLE from any state; with run = 1 a new start follows.

Helper interlock (whatever the state asks): fll_en rises only after div_en has been high for 4 clk
cycles and falls at once; div_en rises at once and falls only after fll_en has been low for 4 clk
cycles. So fll_en is never high while div_en is low, and fll_en always falls before div_en and
rises after it, 4 clk cycles apart (the contract asks for at least 2: the helper PFD's
flip-flops are dynamic).

Timing at the reset values (W = 128, no fifth window), as the unit bench runs it with an ideal
oscillator and ss_win low 20 cycles after ss_en: reset release to LOCKED in about 780 clk cycles
(10 us at fref = 312.5 MHz): the first settle 128, the search about 4 x (8 + W + 7), FLL
20 + 32 + 4 (capture), SS 2 + 32. Register writes in the first 2 clk cycles after rst_n rises are lost (the
release is synchronised): write from the third cycle on.

### Bank search (nossclk_search)
SEARCH_LOG2W is read at the start and held for the whole search (and for the trim's
normalisation). For each trial code the bank is set, 8 clk cycles pass (settle; 128 before the
first window, while hold brings ctl to mid-supply from wherever it was, 0 V at power-up: the
filter's time constant is about 0.44 us at typ), then one window is counted. A 4-step binary
search from code 8: count > 4W (too fast) keeps the trial bit (a higher code, a lower band).
After the four trials f is the highest code whose count exceeded 4W (0 if none did). Both
neighbours of the target are then counted already: band f at its own trial
(f > 0) and band f+1 at the trial of f's lowest zero bit (f < 15). The final band is the one
whose count is nearer 4W (a tie keeps f). At the ends (TOL = 4W/64 = W/16):
- f = 15: band 15 is too fast; no_band if its count > 4W + TOL.
- f = 0: band 0 was never counted, so a **fifth window** counts it; if it is slow, band 0 is final
  and no_band if its count < 4W - TOL; if it is fast, the nearer of bands 0 and 1 is final.
no_band sends the sequencer to FAIL. A missing fb_clk gives counts of 0, so it ends as no_band
(band 0) with STATUS.no_fb. COUNT is the count of the final band.

### Trim (nossclk_trim)
When it moves: after lock only, in the sequencer's TRIM state, which LOCKED enters 128 clk cycles
(LOL_BLANK) after the helper's shut-off; one code every 16 clk cycles (MOVE_CYCLES, about 0.2 us)
from the acquisition code to the target; a loss of lock during the trim sends the loop to FLL at
the code reached and the trim finishes after the relock. Until the trim starts, ptrim is PTRIM_OVR,
whose reset value is the **acquisition code 14** (PTRIM_ACQ of nossclk_ctrl): the bank search, the
helper loop and the sub-sampling loop's acquisition all run at that fixed code.

Why: the trim sets the locked loop's gain (bandwidth and phase margin, and so its jitter), which is
what the band step predicts. Acquisition wants something else: the sub-sampling loop must pull in
the frequency error the helper loop leaves, and its pull-in grows with its gain, so with the pulse
width. The acquisition code is the loop model's choice of the code with the best worst-case cold
lock over typ, slow and fast. Loop-model figures (the C++ event model around this logic, not a
circuit simulation): `build/model/nossclk_model run --params tests/cases/model/params_typ.txt`
(and params_est_slow.txt, params_est_fast.txt: typ from the block benches, slow and fast
estimated from typ), lock_us the worst of 17 divider phases, run on copies of the tree at commit
410bb1a with PTRIM_ACQ set to each code, read cold locks (typ / slow / fast) of
26.7 / 25.6 / 22.0 us at code 8, 20.2 / 25.3 / 21.5 at 10, 20.0 / 25.7 / 27.8 at 11, 19.7 / 19.0 /
28.0 at 12, 19.7 / 19.7 / 22.0 at 13, 19.8 / 19.0 / 21.5 at 14 and 19.8 / 19.2 / 22.3 at 15 (the
loop model's own sweep with PTRIM_OVR written agrees): 14 has the lowest worst, 21.5 us at fast,
and none keeps all three under 20 us. That sweep predates the present FLL (the sub-sampling
loop on in it, Sequencer step 3); with it, `build/model/nossclk_model trace --params P --reg 2=C`
(PTRIM_OVR written before the FLL) on the block runs then recorded in
tests/cases/model/params_typ.txt, params_slow.txt and params_fast.txt (commit 0c44660's, the pump
at 3 units; the files now hold the runs with the pump at 5 units, on which the code 14 reads
13.01 / 15.01 / 13.55 us) read 15.08 / 16.54 / 17.56 us at code 12, 14.92 / 16.47 / 17.64 at 13,
15.22 / 16.21 / 17.80 at 14 and 15.19 / 16.09 / 16.23 at 15 (loop model, worst of 17 divider
phases): 15 would be 1.6 us better at fast; 14 is kept, the reset value the reset test holds. A pulse-width step of one code changes the pump's charge
per cycle and leaves its zero (the locked phase) where it is.

What it measures: the band step, as the least-squares slope of count against code over the
search's windows (4, or 5 with the fifth window): step = -(n Sxy - Sx Sy) / (n Sxx - Sx^2), with 4
fraction bits (a serial multiplier and a restoring divider, under 70 clk cycles after the search).
STEP holds its integer part. Why: on one tank df = -(f/2) dC/C, so the band step (the bank's
cap_cmim unit) and Kvco (the sg13_hv MOS varactor's dC/dV) both go as f^3 and fall as the tank's
total capacitance rises: the band step follows Kvco from band to band and with the tank's total
capacitance, and is the oscillator-gain proxy the logic can count. It does not see the detector
gain (sampler and pump), nor the varactor's own process spread against the cap_cmim unit.

The code is a **table lookup**: s_norm = step x 2^(11 - SEARCH_LOG2W) is the step relative to 4W in
units of 2^-13 (W-independent; 1 unit = 0.0122 % of fvco per code); index = floor(s_norm / 4) -
TRIM_K, clamped to 0..15; target = TRIM_TABLE[index]. A clamped index, or a fit with no falling
step, sets trim_sat (with no falling step the target is PTRIM_OVR). The table is the module
parameter TRIM_TABLE of nossclk_trim (entry i in bits 4i+3..4i).

**From the loop model**: TRIM_TABLE = 9,8,7,7,7,7,7,6,5,4,3,2,1,0,0,0 (index 0 to 15;
64'h0001_2345_6777_7789) and TRIM_K = 12 (index 0 at a step of 0.59 % of fvco per code, index 15 at
1.32 %) are the loop model's choice (`nossclk_model trim`, `trim-table` and `run`) from the block
runs of the current circuits at typ, slow and fast (tests/cases/model/params_*.txt: the filter at
6 kohm, 40 pF and 3 pF, kss from a sweep up and back down). The detector's gain, which the band
step does not see, is about twice as high at fast as at typ, so the table is flat at code 7 where
the searches land (indices 2 to 6): code 7 gives 3.19 MHz and 59.5 deg at typ and 4.47 MHz and
59.8 deg at fast; slow's search lands on index 7, code 6: 3.66 MHz and 59.7 deg. It is a lookup
fitted to three corners, not a law.

Error budget of the step (W = 128, one band about 5 counts): +-1 count a window gives about
0.1 count per code on the fit (2 % of the step); the fit averages the band steps over the 4 to 8
codes it spans (the f^3 law and the binary bank's step errors): up to about 10 % between the fitted
step and the final band's own; the table's index is 0.049 % of fvco per code, about 5 % of the
step.

### Lock and loss of lock (nossclk_lockdet)
ss_win through a two-flop synchroniser (reset value 1, out of the window), read once a clk cycle
(every fourth reference decision). Two 8-bit saturating run-length counters: consecutive lows in
SS (lock at LOCK_CNT) and in FLL (capture at CAPTURE_CNT = 32), consecutive highs in LOCKED and
TRIM (loss of lock at LOL_CNT) and in FLL (near at NEAR_CNT = 32).

## Changes from the first contract
- The search's final band is the nearer of the two bands around the target (both counted in the
  four windows); a fifth window counts band 0 when the binary search ends there.
- COUNT_LO/HI hold the final band's count; STATUS bit 6 is no_fb, bit 7 auto_keep.
- TRIM_K is the trim table's index base (reset 12, from the loop model); trim_sat means the index was
  clamped or the fit found no falling step.
- fll_en and div_en are 4 clk cycles apart (at least 2 asked). FAIL keeps div_en = 1.
- SS runs with fll_en = 0 (div_en stays 1 until LOCKED), and SS gives up after LOCK_CNT + 64
  clk cycles for FLL; the first window of a search waits 128 clk cycles (the others 8).
- FLL runs with ss_en = 1 (before only after a loss of lock) and ends on capture (ss_win low
  32 cycles) or near (ss_win high 32 cycles) or after FLL_WAIT x 64 clk cycles; FLL_WAIT resets
  to 16 (13 us, a bound; it was the fixed FLL time in units of 16 cycles, 3.3 us).
- PTRIM_OVR resets to 14, the acquisition code (the search, FLL and SS run at it; the trim after
  lock moves from it), not 8.
- Loss of lock is looked for only from 128 clk cycles after the helper's shut-off in lock (the
  trim starts then too); a loss within 1024 clk cycles of the shut-off sets STATUS[7] auto_keep,
  and the dividers then stay on in lock until the next start.
- ovr_bank runs no search, so no trim (ptrim stays PTRIM_OVR); its SEARCH state only holds ctl
  for 128 clk cycles before FLL.
- LOCK_CNT and LOL_CNT of 0 count as 1; SEARCH_LOG2W writes are clamped to 4..10.
