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
| nossclk_trim.sv | the pulse-width code after lock: one of two fixed codes, by the search's final band (it does not measure the loop gain) |
| nossclk_lockdet.sv | lock and loss-of-lock detection from ss_win (loss of lock by a score of reads out of the window, or a chain of excursions out of it) |
| nossclk_fgate.sv | the frequency gate: fb_clk counted against clk in FLL and SS (the search's counter), so that capture and lock need fvco within 2 counts of 1024 (0.2 %) of 32 fref |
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
combinational from flip-flops and reg_addr, and every flip-flop takes rst_n asynchronously (div_en
through its own clear, rst_n | fll_en: Sequencer, reset order): all
outputs are defined while rst_n is low and after it. Values in reset: bank 8, ptrim 14 (the
acquisition code), hold 1, ss_en, fll_en, div_en, lock and lol 0.

## Register map (reset values in brackets)

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | rw [0x11] | [0] run, [1] restart (write 1: a one-cycle pulse, reads 0 afterwards), [2] ovr_bank, [3] ovr_trim, [4] trim_en, [5] keep_div; [7:6] read 0 |
| 1 | BANK_OVR | rw [8] | [3:0] the bank while ovr_bank |
| 2 | PTRIM_OVR | rw [14] | [3:0] the trim code while ovr_trim, and before the trim after lock: the code the search, FLL and SS run with (reset: the acquisition code, PTRIM_ACQ of nossclk_ctrl) |
| 3 | LOCK_CNT | rw [32] | clk cycles of ss_win low, consecutive, for lock (0 counts as 1) |
| 4 | LOL_CNT | rw [56] | loss of lock at a score of LOL_CNT: the reads of ss_win out of the window less half the reads in it (0 counts as 1; LOL_CNT reads out in a row reach it); the excursion chain (Lock and loss of lock) does not read it |
| 5 | SEARCH_LOG2W | rw [7] | window W = 2^value clk cycles; a written value is clamped to 4..10; read at each search's start |
| 6 | TRIM_BAND | rw [2] | [3:0] the trim's code is TRIM_CODE_LOW (3) when the search's final band is at or below this code (see Trim); [7:4] read 0 |
| 7 | FLL_WAIT | rw [16] | the longest helper-loop time, in units of 64 clk cycles (counted while fll_en is high; 1024 cycles, 13 us, at reset); FLL ends earlier on the sub-sampling loop's capture or a long high run of ss_win (Sequencer, step 3); the acquisition time-out (4096 clk cycles of FLL and SS) cuts a longer one |
| 8 | STATUS | ro, bit 1 w1c | [0] lock, [1] lol (sticky; a written 1 clears it; a new loss of lock in the same cycle wins), [2] no_band, [3] search_done, [4] trim_done, [5] trim_sat, [6] no_fb, [7] auto_keep |
| 9 | BANK | ro | the bank pin |
| 10 | PTRIM | ro | the ptrim pin |
| 11 | COUNT_LO | ro | count of the final band (the search window that counted it), bits 7:0 |
| 12 | COUNT_HI | ro | the same, bits 13:8 (the count is 14 bits; it cannot fill: at most about 4640) |
| 13 | STATE | ro | [3:0] sequencer state: 0 IDLE, 1 SEARCH, 2 FAIL, 3 FLL, 4 SS, 5 LOCKED, 6 TRIM; [4] acq_timeout (no lock within the acquisition time-out, sticky until the next start); [7:5] read 0 |
| 14 | STEP | ro | the band step at the final band: count(f) - count(f + 1) of the search's final pair, taken to W = 128, saturating at 255; 0 if it does not fall |
| 15 | LOL_EVENTS | ro | number of losses of lock since reset, saturating at 255 |

Writes to read-only addresses are ignored (except the clearing 1 to STATUS bit 1). STATUS bits
2 to 7 and STATE[4] are cleared when the sequencer leaves IDLE (a new start); lol and LOL_EVENTS only
by the clearing write and by rst_n.

## Behaviour

### Frequency count (nossclk_fcount, nossclk_fbcount)
A window is W = 2^SEARCH_LOG2W clk cycles: win_req is high for exactly W clk cycles (a clk-domain
flop). In the fb_clk domain it passes a two-flop synchroniser, and a 14-bit counter counts the
fb_clk rising edges while the synchronised window is high (restarting at the window's first edge;
no saturation: the longest window, W = 1024, at the highest fb_clk / clk ratio, 11.1 GHz / (8 x
306.25 MHz) = 4.53, counts about 4640, well under 16383). The synchronised window, one fb_clk edge later, returns as win_ack through
a two-flop synchroniser in clk. The clk side waits for win_ack to have been high and to be low
again, and only then samples the count, which stopped changing one fb_clk edge before win_ack
fell and stays still until the next window (a value held stable under a four-phase handshake;
never a moving multi-bit value). Both window edges pass the same synchroniser, so the count is
W * fb_clk / clk to within one count: at fvco = 32 fref it is 4W, whatever fref is. If win_ack is
not seen during the window or does not fall within 15 clk cycles after it, the count is 0 and
STATUS.no_fb is set (fb_clk absent). A window takes W + 4 to 6 clk cycles. A window opens only
once win_ack is low (or after 15 clk cycles of waiting), so a window abandoned by a restart is
never continued by the next one; each start of the sequencer abandons any window and any search
under way, and the search then starts again from its first settle. The same counter serves the
frequency gate in FLL and SS (below), with its own window of 256 clk cycles.

For the flow: the fb_clk domain is the synchroniser, win_ack and the counter, with its reset
synchroniser 19 flip-flops; fb_clk is at most fvco/32 = 347 MHz (band 0 at fast, 11.1 GHz). The
paths win_req -> fb_clk, win_ack -> clk, ss_win -> clk and the count bus (fb_clk -> clk) are
asynchronous crossings (clock groups asynchronous); the count bus is sampled only when still.
Clock periods to time at: clk 12.55 ns (fref at most 318.75 MHz, divided by 4), fb_clk 2.88 ns
(fvco at most 11.1 GHz, divided by 32). No clock is gated or generated inside the logic.
div_en's asynchronous clear is the OR of the synchronised reset and fll_en (a flip-flop of clk):
while the reset is released the OR is high whatever fll_en does, so the path fll_en -> div_en's
clear is a recovery and removal arc of one clk period that never acts outside a reset.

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
   Acquisition time-out: the clk cycles spent in FLL and SS since the search's end (or the last
   lock) are counted; 4096 of them (52 us at fref = 312.5 MHz, ACQ_LIMIT of nossclk_seq) without a
   lock -> FAIL with STATE[4] acq_timeout. It bounds a target the search accepted that the loop
   cannot reach (FLL, SS and back for ever); the loop model's slowest cold lock is about 17 us.
3. FLL: the helper loop and the sub-sampling loop together (fll_en and ss_en high). The helper's
   dead zone covers nearly the whole reference period, so it corrects the frequency only when the
   divided edge drifts out of it, and leaves a few MHz each time; the sub-sampling loop pulls in
   what lies on one side of zero, and its detector's offset drifts the rest away until the helper's
   next correction sends it across (docs/notes/model-fll-residual.md gives the traces). FLL ends,
   for SS, at the first of: ss_win (synchronised) low for CAPTURE_CNT = 32 consecutive clk cycles
   (the sub-sampling loop has the phase), with the frequency gate's verdict that fvco is 32 fref
   (Frequency gate, below); ss_win high for NEAR_CNT = 32 consecutive cycles (the
   held error beats slower than about 1 MHz, or the two pumps balance with the phase just outside
   the helper's dead zone and a static error outside the lock window:
   docs/notes/model-fll-ss-deadlock.md); FLL_WAIT x 64 clk cycles with fll_en high (1024, 13 us,
   at reset: a bound). CAPTURE_CNT and NEAR_CNT are parameters of nossclk_lockdet.
   SEARCH, FLL and SS run at ptrim = PTRIM_OVR, the acquisition code 14 at reset (see Trim); the
   trim does not move before lock.
4. SS: ss_en = 1, and the helper is switched off (fll_en falls, div_en stays): the sub-sampling
   loop moves the phase by up to half an oscillator period, which can leave the helper PFD just
   outside its dead zone, pumping against the main loop every cycle. Lock after ss_win
   (synchronised) low for LOCK_CNT consecutive clk cycles, counted once fll_en is low, with the
   frequency gate's verdict; any high cycle restarts the count. No lock within LOCK_CNT + 64 clk cycles (96 at the reset value,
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
7. In LOCKED and TRIM (after the 128 cycles of step 5): a loss-of-lock score of LOL_CNT, or three
   excursions out of the window in a row (Lock and loss of lock, below), is a loss of lock: lock = 0
   at once, STATUS.lol = 1 (and the lol pin), LOL_EVENTS + 1, div_en rises, fll_en 4 clk cycles
   later, ss_en stays 1, back to FLL with the same bank (and ptrim), then SS.
8. CTRL.restart (or run low) -> IDLE from any state; with run = 1 a new start follows.

Helper interlock (whatever the state asks): fll_en rises only after div_en has been high for 4 clk
cycles and falls at once; div_en rises at once and falls only after fll_en has been low for 4 clk
cycles. So fll_en is never high while div_en is low, and fll_en always falls before div_en and
rises after it, 4 clk cycles apart (the contract asks for at least 2: the helper PFD's
flip-flops are dynamic). The one path on which the interlock holds div_en after fll_en is FLL to
IDLE (run low; on a restart SEARCH follows at once and div_en stays high): the logic bench's case
fll_to_idle and the unit bench's top_fll_to_idle_run_low and top_fll_to_idle_restart run it.
Reset order: rst_n low clears fll_en at once; div_en's flip-flop is cleared by rst_n low AND
fll_en low (its clear is rst_n | fll_en), so under any reset, clocks running or not, div_en falls
only after fll_en has (one flip-flop's clear and one gate later) and the dividers never stop with
the helper PFD enabled (circuits/pfd_dz.spice: en low drives every node). The unit bench's
top_reset_order holds fll_en high through a reset and checks that div_en stays high.

Timing at the reset values (W = 128, no fifth window), as the unit bench runs it with an ideal
oscillator (at 32 fref once ss_win is in the window) and ss_win low 20 cycles after ss_en: reset
release to LOCKED in about 1000 clk cycles (12.8 us at fref = 312.5 MHz): the first settle 128, the
search about 4 x (8 + W + 7), FLL about 262 (the frequency gate's first verdict: its window of
256 cycles and the counter's handshake; the capture, 20 + 32, is in by then), SS 2 + 32. Register
writes in the first 2 clk cycles after rst_n rises are lost (the release is synchronised): write
from the third cycle on.

### Bank search (nossclk_search)
SEARCH_LOG2W is read at the start and held for the whole search (and for the trim's
normalisation). For each trial code the bank is set, 8 clk cycles pass (settle; 128 before the
first window, while hold brings ctl to mid-supply from wherever it was, 0 V at power-up: the
filter's time constant is about 0.44 us at typ), then one window is counted. A 4-step binary
search from code 8: count > 4W (too fast) keeps the trial bit (a higher code, a lower band).
After the four trials f is the highest code whose count exceeded 4W (0 if none did). Both
neighbours of the target are then counted already: band f at its own trial
(f > 0) and band f+1 at the trial of f's lowest zero bit (f < 15). The final band is the one
whose count is nearer 4W (a tie keeps f). At the ends (TOL = 4W/512 = W/128: one count at W = 128,
0.195 % of fvco; 0 for W under 128):
- f = 15: band 15 is too fast; no_band if its count > 4W + TOL.
- f = 0: band 0 was never counted, so a **fifth window** counts it; if it is slow, band 0 is final
  and no_band if its count < 4W - TOL; if it is fast, the nearer of bands 0 and 1 is final.
no_band sends the sequencer to FAIL. A missing fb_clk gives counts of 0, so it ends as no_band
(band 0) with STATUS.no_fb. COUNT is the count of the final band. STEP is the step of the final
pair (f and f + 1; 14 and 15 when f = 15; 0 and 1 after the fifth window).
Why TOL is one count: the loop locks between ctl = 0.2 and 1.0 V, and from the hold voltage band 0
reaches up by 0.77 to 0.90 % and band 15 down by 0.48 to 0.61 % over the corners
(tests/cases/model/params_*.txt; 0.67 to 0.88 % and 0.70 to 0.92 % on CI's block runs of commit
ff31849). A target accepted at TOL is within TOL plus one count (0.39 %) of the end band's hold
frequency, inside the least reach, 0.48 % (band 15 at slow). The old TOL, 4W/64 = 1.56 %, accepted
a 9.64 GHz target at fast (band 15 holds 9.726 GHz and reaches 9.678 GHz at 0.2 V): FLL and SS
took turns for ever (docs/notes/logic-band-edge-tolerance.md).

### Trim (nossclk_trim)
What it does, plainly: after lock it sets one of two fixed pulse-width codes, 7 (TRIM_CODE), or 3
(TRIM_CODE_LOW) when the search's final band is at or below TRIM_BAND (reset 2: the top three
bands, where the slow corner lands). It does not measure the loop gain: that goes as the detector
gain (sampler and pump) times Kvco, and the logic counts only the band step, which does not see
the detector gain: that spreads by nearly a factor of 2 at one band and one code (in band 7 at
code 7, 1.79 uA/rad at tt_lv_cold against 3.17 at tt_hv_cold; model, docs/sweeps/crossings.md). The final band's code stands for the band step (within a corner the step
falls with the code by the f^3 law), since the counted step of the final pair (two windows of W =
128, within +-1 count, sigma 0.41) cannot tell typ's 4.29 counts from slow's 5.07: the loop
model's typ start reads 5. A step that does not fall (no fb_clk, equal counts) sets trim_sat and
the code stays PTRIM_OVR.

When it moves: after lock only, in the sequencer's TRIM state, which LOCKED enters 128 clk cycles
(LOL_BLANK) after the helper's shut-off; one code every 16 clk cycles (MOVE_CYCLES, about 0.2 us)
from the acquisition code to the target; a loss of lock during the trim sends the loop to FLL at
the code reached and the trim finishes after the relock. Until the trim starts, ptrim is PTRIM_OVR,
whose reset value is the **acquisition code 14** (PTRIM_ACQ of nossclk_ctrl): the bank search, the
helper loop and the sub-sampling loop's acquisition all run at that fixed code.

Why: the trim sets the locked loop's gain (bandwidth and phase margin, and so its jitter).
Acquisition wants something else: the sub-sampling loop must pull in the frequency error the
helper loop leaves, and its pull-in grows with its gain, so with the pulse width. The acquisition
code is the loop model's choice of the code with the best worst-case cold lock over typ, slow and
fast (the sweep that chose it: docs/notes/logic-trim-after-lock.md). A pulse-width step changes
the pump's charge per cycle, and its zero (the locked phase) moves with it by some tenths of a ps
a code. Why 3 at the top bands: with the detector's gain read as the locked loop sees it (the
phase standing still), slow at the former 6 gave 5.16 MHz, over the row; at slow the charge per
radian falls with the code (ctl 0.7 V: 7.54 / 6.90 / 6.46 fC/rad at codes 6 / 4 / 3), and code 3
puts it near 4.4 MHz. A lower code does not lower the gain at every corner (at typ and fast code 4
gave more charge per radian than code 7), so the other bands keep 7
(docs/notes/loop-bandwidth-settled-pump.md).

Loop figures (`nossclk_model run` in the model bench, the sampled linear loop at the trimmed
point, each corner at its own reference; model, the sampler and pump extracted;
docs/sweeps/crossings.md): typ band 7, code 7: 3.70 MHz, 59.9 deg; slow band 1, code 3: 4.43 MHz,
58.8 deg; fast band 14, code 7: 3.39 MHz, 58.6 deg. At the crossings of the supply and temperature
ends with tt, ss and ff the same record lists every set; those still over 5 MHz are an open
finding (signoff/pending, trim_bandwidth_spread). `nossclk_model trim` lists the sampled loop at
every code for a params file, and `nossclk_model trim-table` the rule's code and the codes inside
the rows for every reference from 306.25 to 318.75 MHz (both scale kss by the width away from the
measured codes, which the measured charge does not follow at every corner).

Error budget (W = 128, one count 0.195 % of fvco): the band choice is within one count, so a band
next to TRIM_BAND's edge lands either side (at slow code 3 or 7: 4.43 against about 5.5 MHz); the
band step as an oscillator-gain proxy misses the varactor's curve at the locked ctl (up to about
10 % between bands); the detector gain is not measured: its effective transconductance spreads by
about a factor of 2 over the corners and crossings.

### Frequency gate (nossclk_fgate)
The lock comparator sees only the sampled phase, read once a clk cycle (every fourth reference
decision), so a phase held at a harmonic (fvco = N fref, N not 32) reads in the window as a lock
does, and so does a beat whose reads alias to a still phase (fvco = (N + k/4) fref, or (N + k/8)
fref, where the two phases read are half a cycle apart and the window, on |sin|, reads them
alike). In FLL and SS (with div_en high: the dividers run) the search's counter is idle; the gate
counts fb_clk in back-to-back windows of 256 clk cycles (FGATE_LOG2W = 8 of nossclk_ctrl,
whatever SEARCH_LOG2W holds) and holds freq_ok while the last window counted 1024 +- 2 (TOL = 2).
capture (FLL) and lock (SS) need freq_ok; near and the FLL_WAIT bound do not (they only hand FLL to
SS). The count at 32 fref is 1024 +- 1, so a window with a mean error under 0.1 % (9.8 MHz) always
passes and one with 0.29 % or more never does: the harmonics (3.1 %), the quarter aliases (32 +-
1/4 fref, 0.78 %) and the eighth aliases (32 +- 1/8 fref, 0.39 %) are refused; 32 +- 1/16 fref
(0.195 %) is not. A window that was not in FLL or SS from start to end gives no verdict, freq_ok
is 0 outside FLL and SS, and each start of the sequencer drops the gate's window. The first
verdict comes about 262 clk cycles (3.4 us) after FLL starts. Before the gate, forcing each band
by BANK_OVR (the logic bench's forced_bands_CORNER) locked five bands that cannot reach the
target: typ 15 at 30.25 fref and 0 at 33.5, slow 13 at 28.875, fast 5 at 34 and 1 at 35 fref
(docs/notes/logic-false-lock-frequency-gate.md). No register: the gate is always on.

### Lock and loss of lock (nossclk_lockdet)
ss_win through a two-flop synchroniser (reset value 1, out of the window), read once a clk cycle
(every fourth reference decision). Two 8-bit saturating run-length counters: consecutive lows in
SS (lock at LOCK_CNT) and in FLL (capture at CAPTURE_CNT = 32), each only with the frequency gate's
freq_ok, consecutive highs in FLL (near at NEAR_CNT = 32). Loss of lock, in LOCKED and TRIM after the blank, is the first of two:
- a score (9 bits, half reads): +2 for each read out of the window, -1 for each read in it,
  floored at 0; a loss at 2 x LOL_CNT. So LOL_CNT reads out in a row declare it, and so does a
  longer stretch with more than a third of its reads out;
- an excursion chain: the window state debounced (out after 2 reads out in a row, in after 2 in
  a row; out after 3 before attempt 3, which missed the slips at slow); a loss at the third excursion out of the window in a row, each starting at most
  SLIP_GAP = 32 reads (0.41 us) after the last one ended (SLIP_CNT = 2 returns; parameters of
  nossclk_lockdet). A cycle slip reads so: out, in across the half cycle (where |sin| is small
  too), out, in across zero, out.

Why (the loop model's answer to frequency kicks of the oscillator, `nossclk_model kick`, with the
logic's outputs held from the kick on so that the loop gives its own answer and the logic its
verdict; tests/cases/model/params_{typ,slow,fast}.txt, CI's block runs of commit 575c2ff with
the drawn cell extracted, the model's comparator about the held zero; model;
docs/notes/logic-lol-score.md, attempts 1 to 3). A designer's
rule: loss of lock before the kick ends if the loop slipped a cycle in it; never if it slipped none.
- the disturbances the loop absorbs are one excursion out of the window: over the table's 184
  kicks with no slip, up to 35 reads out in a row (fast, 3 MHz for 500 ns) and a score of up to 99
  half reads (typ, 4 MHz for 300 ns): LOL_CNT = 56 (112) is 1.13 times the largest;
- the score alone raised 72 of the 81 offsets of 10 us that slip (2 to 300 MHz either way) before
  their end; it missed those that slip 1 to 30 cycles and hold again (typ +5, -3.5, -4 MHz, slow
  +7, +10, +15, -4 MHz, fast -7 MHz) and +300 MHz at fast, which pulls onto 33 fref (a harmonic
  lock: the comparator reads it in the window). With the chain all 81 rise (attempt 2). With the
  model's comparator about the held zero, slow's window holds about two thirds of the cycle's
  phases and a slip's excursions last about 2 reads: with the 3-read debounce slow -4, -7 and
  -10 MHz for 10 us (1, 176, 218 slips) were never raised. With the 2-read debounce (attempt 3) all
  81 rise in the offset, 0.18 to 3.36 us in at typ, 0.30 to 7.95 at slow, 0.27 to 1.55 at fast; of
  the 55 kicks of 50 ns to 3 us that slip, 32 rise before their end, and 23 after it or never (a
  slip, one or two, in 100 to 300 ns reads like a kick that takes the phase near the half cycle
  and back); no kick without a slip raises it. The logic bench holds the whole table
  (lol_kicks_{typ,slow,fast}, lol_offsets_{typ,slow,fast}; the 23 kicks that break the rule are
  listed misses), beside lol_rides_kicks_{typ,slow,fast} and lol_on_loss_{typ,slow,fast} on the
  older block runs.
- a frequency check in lock (fb_clk counted against clk, as the search does) would see the
  harmonic lock too, but fb_clk needs the helper dividers, which the specification shuts off in
  lock, and it asks for loss of lock from the sub-sampling path; it is not built.

## Changes from the first contract
- The search's final band is the nearer of the two bands around the target (both counted in the
  four windows); a fifth window counts band 0 when the binary search ends there.
- COUNT_LO/HI hold the final band's count; STATUS bit 6 is no_fb, bit 7 auto_keep.
- TRIM_K (the old trim table's index base) is now TRIM_BAND (reset 2); the least-squares fit, its
  divider and the table are gone; trim_sat means the final pair's step did not fall.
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
- Loss of lock is a score of reads out of the window (+2 out, -1 in), LOL_CNT resets to 56 (was 4
  consecutive highs).
- Loss of lock is also raised by three excursions out of the window in a row (each within 32 reads
  of the last), which the score missed in cycle slips that the loop holds again after. An
  excursion starts at 2 reads out in a row (was 3): at slow the window holds about two thirds of
  the cycle's phases and a slip's excursions last about 2 reads.
- The search's end tolerance is 4W/512 (was 4W/64); an acquisition time-out (4096 clk cycles of
  FLL and SS without a lock) ends in FAIL with STATE[4] acq_timeout.
- div_en's asynchronous clear waits for fll_en low (the reset order); the fb_clk counter has no
  saturation.
- Capture in FLL and lock in SS need the frequency gate's verdict (nossclk_fgate: the count of
  fb_clk over 256 clk cycles within 2 of 1024), which refuses a harmonic or aliased hold of the
  phase; the counter is shared with the search (it runs only in FLL and SS).
