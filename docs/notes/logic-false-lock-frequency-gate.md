# logic: a forced band locked at 30.25 fref; capture and lock now need the frequency count

Seen: after the model took the detector's gain measured at the acquisition code (kss_acq), the
logic bench (`bash benches/logic.sh`, model, typ's block runs of tests/cases/model/params_typ.txt)
failed acq_timeout: "band 15 forced: not in FAIL within 80 us on band 15 (state 4); lock rose on a
band that cannot reach the target". Band 15 tunes from 9.285 to 9.426 GHz over ctl = 0.2 to 1.0 V
against the 10 GHz target.

Cause: not a harmonic lock at 30 fref, but an aliased read of the lock comparator. `nossclk_model
trace --params tests/cases/model/params_typ.txt --reg 1=15 --reg 0=23 --series 6.5` (BANK_OVR 15,
CTRL run, restart, ovr_bank, trim_en) shows the helper (FLL) pushing ctl through 9.375 GHz (30
fref, at about 0.69 V, 2.2 us after the hold) without a pause, and on to the rail, ctl = 1.2 V,
where the model's tuning (the 0.9 to 1.0 V segment carried on) gives 9.4534 GHz, 0.3 MHz above
30.25 fref (9.453125 GHz). There the sampled phase steps a quarter cycle a reference cycle, and
half of the reference cycles read out of the window (the series' share column: 0.50), but ss_win
is read once a clk cycle, every fourth decision, and every read sees nearly the same phase. When
it sits in the window, low_run reaches CAPTURE_CNT in FLL, the helper goes off, and SS counts
LOCK_CNT to a lock at 30.25 fref. All 17 divider phases of that trace locked so, between 8.5 and
48 us. Which figure of the kss_acq table made the read hold still long enough is not checked.

Forcing every band at each corner (the same trace with --reg 1=B, the logic before the fix) found
five bands that cannot reach the target and locked anyway: typ band 15 at 30.25 fref (every
phase) and band 0 at 33.5 fref (6 of 17, ctl below 0.2 V); slow band 13 at 28.875 fref (16 of 17); fast
band 5 at 34 fref and band 1 at 35 fref (every phase; true harmonic locks, band 1's below 0.2 V, the sub-sampling loop
holding the phase against the helper's pump). The aliases are (N + k/4) fref, where each read sees
one phase, and (N + k/8) fref for odd k, where the reads see two phases half a cycle apart, which
the window (on |sin|) reads alike.

In a normal cold start too: the model's trace at typ (`nossclk_model trace --params
tests/cases/model/params_typ.txt`), divider phase 22.5, ends FLL 0.68 us after it starts, on near
(ss_win high for 32 reads), at -38.5 MHz, about -fref/8 (31.875 fref): an aliased read next to the
target. SS did not lock there, and FLL ran again; that phase is the corner's slowest cold lock,
16.61 us. No false lock was seen in the 51 cold starts (17 phases at each corner), but before the
fix nothing stopped one: a read at 31.875 fref that sat in the window for LOCK_CNT reads in SS
would have been a lock 39 MHz off.

Fix: rtl/nossclk_fgate.sv (new), wired in rtl/nossclk_ctrl.sv; rtl/nossclk_lockdet.sv's capture and
lock_ok need its freq_ok. In FLL and SS (div_en high) the search's frequency counter is idle; the
gate counts fb_clk against clk in back-to-back windows of 256 clk cycles and holds freq_ok while
the last count was 1024 +- 2 (32 fref's count is 1024 +- 1). A window with a mean error under 0.1 %
(9.8 MHz) always passes and one with 0.29 % or more never does: the harmonics (3.1 %), the quarter
aliases (0.78 %) and the eighth aliases (0.39 %) next to the target are refused; 32 +- 1/16 fref
(0.195 %) is not (there the reads step a quarter cycle, and both |sin| and |cos| of the phase must
sit in the window). near and the FLL_WAIT bound still end FLL without it (they hand over to SS,
where lock needs it). No register changes; rtl/nossclk_trim.sv is untouched.
- Attempt 1: a window of 128 clk cycles, TOL 2 (512 +- 2): every logic bench case passed and the
  cold start was unchanged (16.61 / 14.45 / 12.39 us), but 31.875 fref counts 510 +- 1, within
  TOL, so the eighth alias that the typ cold start visits would not always be refused.
- Attempt 2 (kept): 256 clk cycles, TOL 2. The first verdict comes about 262 clk cycles (3.4 us)
  after FLL starts, and a capture or lock waits for it.

Runs (model, the block runs of tests/cases/model/params_{typ,slow,fast}.txt):
- `build/model/nossclk_model run --params tests/cases/model/params_C.txt`, lock_us before / after:
  typ 16.61 / 16.61, slow 14.45 / 14.45, fast 12.39 / 13.05 us (`nossclk_model trace`, the 17
  phases: typ 12.42 to 16.61 before, 12.63 to 16.61 after; slow 13.66 to 14.45, 14.15 to 14.45;
  fast 10.10 to 12.39, 12.44 to 13.05: fast's FLL ended as early as 0.65 us and now waits for the
  verdict).
  jitter_ps is unchanged (0.212 / 0.225 / 0.187).
- `bash benches/logic.sh`: before, cases = 99, failures = 1 (acq_timeout), misses = 26; after,
  cases = 108, failures = 0, misses = 26. acq_timeout: FAIL 54.09 us after the start, STATE 0x12,
  no lock. New cases forced_bands_typ, _slow, _fast force each of the 16 bands: the bands that reach
  the target lock at 32 fref (typ 6 and 7, slow 0 and 1, fast 13 to 15), every other ends in FAIL
  with STATE[4]. With freq_ok ignored in rtl/nossclk_lockdet.sv they fail on exactly the five bands
  above (typ 0 at 33.502 and 15 at 30.247 fref, slow 13 at 28.876, fast 1 at 35.000 and 5 at
  34.000). Unit bench (tests/rtl): top_fgate_harmonic_31_refused, _harmonic_33_refused,
  _alias_32q_refused (32.25 fref), _alias_32e_refused (31.875 fref), _3_counts_refused (3.2 counts
  of 1024) each time out in FAIL with lock never high; top_fgate_1_count_accepted locks. The unit
  bench's oscillator now runs at exactly 32 fref once its scripted ss_win is in the window (the
  loop's capture), as the loop would; before, its nearest band stayed 0.28 % off (2.9 counts),
  which the gate refuses. top_fll_ends_on_capture now expects FLL to last the first verdict (263 cycles).
- Area and timing: Yosys `make -C rtl synth`, cells 2640 -> 2721, flip-flops 328 -> 332 (the
  gate's four). Routed, `signoff sim signoff/nossclk.toml pnr --corner typ --out build/dev/pnr1`
  (its summary.txt), against the last routed figures (docs/notes/logic-lol-score.md, the same RTL
  less the gate): 51520 um2 (50023; u_fgate 432 um2, 28 cells) in the same die (379.19 um), setup
  slack 0.585 / 1.951 ns at slow / fast (0.651 / 1.991), hold 0.285 / 0.100 ns (0.275 / 0.116),
  derate 5 %, no route violation: every row of the bench met.
