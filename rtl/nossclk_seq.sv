// nossclk_seq: start-up sequencer and the helper-loop interlock
//
// States (STATE register codes):
//   0 IDLE    run low (or one cycle after restart): hold = 1, helpers off, ss_en = 0, lock = 0.
//   1 SEARCH  hold = 1 (ctl at mid-supply), div_en = 1, fll_en = 0, ss_en = 0: nossclk_search
//             runs. Then FAIL on no_band, otherwise FLL.
//   2 FAIL    no band reaches the target (STATUS.no_band), or no lock within ACQ_LIMIT clk
//             cycles of FLL and SS (acq_timeout, STATE[4]): outputs as in SEARCH (hold = 1,
//             fll_en = ss_en = 0, lock = 0), until CTRL.restart (or run low).
//   3 FLL     hold = 0, fll_en = 1, div_en = 1, and ss_en = 1: the helper loop and the
//             sub-sampling loop run together. The helper's dead zone covers nearly the whole
//             reference period, so it corrects the frequency only when the divided edge drifts
//             out of it, and leaves a few MHz each time; the sub-sampling loop pulls in the part of
//             that on one side (its detector's offset drifts the frequency the other way: pulled in
//             if that drift brings it to zero, otherwise carried to the helper's next correction,
//             which sends it back across). FLL ends, for SS, at the first of:
//               - ss_win low for CAPTURE_CNT (nossclk_lockdet, 32) consecutive clk cycles (the
//                 sub-sampling loop has the phase: it captured while the helper rests in its
//                 dead zone), with fvco counted at 32 fref (nossclk_fgate's freq_ok, about 262
//                 clk cycles after FLL starts at the earliest: no capture at a harmonic or an
//                 aliased read);
//               - ss_win high for NEAR_CNT (nossclk_lockdet, 32) consecutive clk cycles: the beat of
//                 the held error is slower than about 1 MHz, or the helper holds the phase just
//                 outside its dead zone against the sub-sampling loop (the two pumps balance with
//                 a static error outside the lock window); either way the sub-sampling loop alone
//                 takes it from there;
//               - FLL_WAIT x 64 clk cycles with fll_en high (a bound, 1024 cycles or 13 us at the
//                 reset value 16).
//             ptrim is not trimmed here: SEARCH, FLL and SS run at PTRIM_OVR, the acquisition
//             code at reset (the trim comes after lock).
//   4 SS      ss_en = 1, fll_en = 0, div_en still 1: the helper is switched off on entry, since
//             the sub-sampling loop moves the phase by up to half an oscillator period and can
//             leave the helper PFD just outside its dead zone, where it would pump against the
//             main loop every cycle. Lock after ss_win low for LOCK_CNT consecutive clk cycles,
//             counted once fll_en is low, with nossclk_fgate's freq_ok. No lock within LOCK_CNT +
//             SS_EXTRA clk cycles (96 at the reset value of LOCK_CNT, 1.2 us; from a capture in
//             FLL lock takes LOCK_CNT and
//             two or three cycles of the synchroniser): back to FLL (ss_en stays 1), then SS
//             again. A short SS costs little when FLL ended on an aliased ss_win (ss_win is read
//             once a clk cycle, every fourth decision: near df = n fref/8 its samples can stay
//             alike for a while).
//   5 LOCKED  lock = 1; the dividers are switched off (div_en falls; fll_en is already low since
//             SS) unless CTRL.keep_div keeps div_en. For LOL_BLANK clk cycles after the helper is
//             off, loss of lock is not looked for and the trim waits: the shut-off moves the
//             tank's load and so the oscillator a little, and the loop's answer to that step is
//             a transient (a few loop time constants, about 0.5 us), not a loss of lock; a real
//             one is still seen, LOL_BLANK cycles later. Then TRIM, if CTRL.trim_en and not
//             CTRL.ovr_trim and a search gave a step and the trim is not done yet.
//             A loss of lock within WATCH clk cycles of the shut-off sets auto_keep (sticky until
//             the next start, STATUS[7]): from then on lock keeps div_en high as CTRL.keep_div
//             does, so that a shut-off that the loop cannot ride does not repeat lock, shut-off,
//             loss of lock for ever.
//   6 TRIM    as LOCKED; nossclk_trim moves ptrim from the acquisition code to its target, one
//             code every 16 clk cycles, then back to LOCKED. The trim runs after lock only: the
//             cold lock is acquired at the fixed acquisition code, the trim then sets the locked
//             loop's gain (see nossclk_trim).
//   Acquisition time-out: the clk cycles spent in FLL and SS since the search's end (or since the
//   last lock) are counted; at ACQ_LIMIT (4096, 52 us at fref = 312.5 MHz) without a lock the
//   sequencer gives up for FAIL and sets acq_timeout (sticky until the next start). It bounds a
//   target that the search accepted but the loop cannot reach (FLL, SS and back for ever): the
//   loop model's slowest cold lock is about 17 us from the reset's release, the search included,
//   and FLL's own bound (FLL_WAIT at reset) 1024 cycles, so the limit leaves about 3 full rounds.
//   In LOCKED and TRIM, lol_det of nossclk_lockdet (its score at LOL_CNT, or three excursions out of the
//   window in a row) is a loss of lock: lock = 0, lol_set
//   (STATUS.lol, sticky), helper back on (div_en, then fll_en), ss_en stays 1, state FLL with the
//   same bank, then SS. CTRL.ovr_bank skips the search: SEARCH then only holds ctl for HOLD_WAIT
//   clk cycles (the same settle as before a search's first window), so that the helper loop
//   starts from mid-supply with BANK_OVR, not from wherever ctl was (0 V at power-up).
// Helper interlock (whatever the state asks): fll_en rises only after div_en has been high for
// GAP+1 clk cycles, and falls at once when it is not wanted; div_en rises at once and falls only
// after fll_en has been low for GAP+1 cycles. So fll_en is never high without div_en, fll_en falls
// before div_en and div_en rises before fll_en, at least 2 clk cycles apart (GAP = 3 gives 4): the
// helper PFD's flip-flops are dynamic and must be clocked whenever it is enabled.
// Reset order: rst_n low clears fll_en at once, and div_en's flip-flop is cleared only by rst_n
// low AND fll_en low (div_rst_n = rst_n | fll_en): under any reset, with or without clocks,
// div_en falls after fll_en has fallen (one flip-flop's clear-to-output and one gate later), so
// the dividers never stop while the helper PFD is enabled (circuits/pfd_dz.spice: with en low
// every node is driven; with en high and a stopped clock its dynamic nodes float). The release
// (rst_n rising, synchronised) is one edge for both, and both are then low.
// Every output is a flip-flop (no decoding glitch reaches the analog controls).

module nossclk_seq #(
    parameter int GAP        = 3,
    parameter int SS_EXTRA   = 64,
    parameter int HOLD_WAIT  = 128,
    parameter int LOL_BLANK  = 128,
    parameter int WATCH      = 1024,
    parameter int ACQ_LIMIT  = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       restart,
    input  logic       ovr_bank,
    input  logic       ovr_trim,
    input  logic       trim_en,
    input  logic       keep_div,
    input  logic [7:0] fll_wait,
    input  logic [7:0] lock_cnt,
    input  logic       search_done,   // pulse
    input  logic       no_band,
    input  logic       lock_ok,
    input  logic       lol_det,
    input  logic       capture,       // ss_win low for CAPTURE_CNT cycles while en_fll
    input  logic       near,          // ss_win high for NEAR_CNT cycles while en_fll
    input  logic       trim_ready,
    input  logic       trim_done,
    output logic [3:0] state,
    output logic       start,         // pulse: leave IDLE (clears the search and trim flags)
    output logic       search_start,  // pulse: begin a search
    output logic       search_flag,   // STATUS.search_done
    output logic       en_lock,
    output logic       en_lol,
    output logic       en_fll,
    output logic       trim_go,
    output logic       lol_set,       // pulse
    output logic       auto_keep,     // STATUS[7]: the dividers stay on in lock
    output logic       acq_timeout,   // STATE[4]: no lock within ACQ_LIMIT clk cycles of FLL and SS
    output logic       hold,
    output logic       ss_en,
    output logic       fll_en,
    output logic       div_en,
    output logic       lock
);
  localparam logic [3:0] ST_IDLE = 4'd0, ST_SEARCH = 4'd1, ST_FAIL = 4'd2, ST_FLL = 4'd3,
                         ST_SS = 4'd4, ST_LOCKED = 4'd5, ST_TRIM = 4'd6;

  logic        skip;       // this start skips the search (CTRL.ovr_bank at the start)
  logic [13:0] fll_timer;  // clk cycles with fll_en high in FLL; clk cycles in SS
  logic        want_div, want_fll;
  logic [1:0]  div_age, fll_off_age;
  logic        helper_off;
  logic [10:0] lk_age;     // clk cycles in LOCKED/TRIM with the helper off, saturating at WATCH
  logic        settled;    // lk_age has reached LOL_BLANK
  logic        early;      // lk_age is under WATCH
  logic [11:0] acq_age;    // clk cycles in FLL and SS since the search's end or the last lock
  logic        acq_out;    // acq_age has reached ACQ_LIMIT - 1
  logic        div_rst_n;  // div_en's clear: rst_n low with fll_en already low

  assign acq_out = (acq_age == 12'(ACQ_LIMIT - 1));

  assign en_lock    = (state == ST_SS) && !fll_en;
  assign en_fll     = (state == ST_FLL) && fll_en && ss_en;  // capture and near: FLL's ends
  assign settled    = (lk_age >= 11'(LOL_BLANK));
  assign early      = (lk_age < 11'(WATCH));
  assign en_lol     = ((state == ST_LOCKED) || (state == ST_TRIM)) && settled;
  // the trim moves ptrim in TRIM only, after lock (acquisition runs at the acquisition code)
  assign trim_go    = (state == ST_TRIM);
  assign helper_off = !fll_en && (keep_div || auto_keep || !div_en);

  always_comb begin
    want_div = 1'b0;
    want_fll = 1'b0;
    case (state)
      ST_SEARCH, ST_FAIL, ST_SS: want_div = 1'b1;
      ST_FLL: begin
        want_div = 1'b1;
        want_fll = 1'b1;
      end
      ST_LOCKED, ST_TRIM: want_div = keep_div || auto_keep;
      default: ;
    endcase
  end

  // ---- state machine ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= ST_IDLE;
      start        <= 1'b0;
      search_start <= 1'b0;
      search_flag  <= 1'b0;
      lol_set      <= 1'b0;
      skip         <= 1'b0;
      auto_keep    <= 1'b0;
      acq_timeout  <= 1'b0;
      fll_timer    <= '0;
    end else begin
      start        <= 1'b0;
      search_start <= 1'b0;
      lol_set      <= 1'b0;
      if (search_done) search_flag <= 1'b1;
      if (!run || restart) begin
        state <= ST_IDLE;
      end else begin
        case (state)
          ST_IDLE: begin
            start       <= 1'b1;
            search_flag <= 1'b0;
            fll_timer   <= '0;
            state       <= ST_SEARCH;
            skip        <= ovr_bank;
            auto_keep   <= 1'b0;
            acq_timeout <= 1'b0;
            if (!ovr_bank) search_start <= 1'b1;
          end
          ST_SEARCH: begin
            if (skip) begin
              if (fll_timer == 14'(HOLD_WAIT - 1)) begin
                state     <= ST_FLL;
                fll_timer <= '0;
              end else begin
                fll_timer <= fll_timer + 14'd1;
              end
            end else begin
              if (search_done) state <= no_band ? ST_FAIL : ST_FLL;
              fll_timer <= '0;
            end
          end
          ST_FAIL: ;
          ST_FLL: begin
            if (acq_out) begin
              state       <= ST_FAIL;
              acq_timeout <= 1'b1;
            end else if (fll_en) begin
              if (capture || near || (fll_timer >= {fll_wait, 6'h00})) begin
                state     <= ST_SS;
                fll_timer <= '0;
              end else begin
                fll_timer <= fll_timer + 14'd1;
              end
            end
          end
          ST_SS: begin
            if (lock_ok) begin
              state <= ST_LOCKED;
            end else if (acq_out) begin
              state       <= ST_FAIL;
              acq_timeout <= 1'b1;
            end else if (fll_timer >= 14'(lock_cnt) + 14'(SS_EXTRA - 1)) begin
              state     <= ST_FLL;
              fll_timer <= '0;
            end else begin
              fll_timer <= fll_timer + 14'd1;
            end
          end
          ST_LOCKED, ST_TRIM: begin
            if (lol_det) begin
              state     <= ST_FLL;
              lol_set   <= 1'b1;
              fll_timer <= '0;
              if (early && !keep_div && !auto_keep) auto_keep <= 1'b1;
            end else if (state == ST_LOCKED) begin
              if (settled && trim_en && !ovr_trim && trim_ready && !trim_done) state <= ST_TRIM;
            end else if (trim_done || ovr_trim || !trim_en) begin
              state <= ST_LOCKED;
            end
          end
          default: state <= ST_IDLE;
        endcase
      end
    end
  end

  // ---- time in lock since the helper went off ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lk_age <= '0;
    else if (!((state == ST_LOCKED) || (state == ST_TRIM)) || !helper_off) lk_age <= '0;
    else if (early) lk_age <= lk_age + 11'd1;
  end

  // ---- acquisition time: clk cycles in FLL and SS without a lock ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) acq_age <= '0;
    else if (!((state == ST_FLL) || (state == ST_SS))) acq_age <= '0;
    else if (!acq_out) acq_age <= acq_age + 12'd1;
  end

  // ---- registered outputs, decoded from the state ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold  <= 1'b1;
      ss_en <= 1'b0;
      lock  <= 1'b0;
    end else begin
      hold  <= (state == ST_IDLE) || (state == ST_SEARCH) || (state == ST_FAIL);
      ss_en <= (state == ST_FLL) || (state == ST_SS) || (state == ST_LOCKED) || (state == ST_TRIM);
      lock  <= ((state == ST_LOCKED) || (state == ST_TRIM)) && !lol_det;
    end
  end

  // ---- helper interlock: div_en before fll_en on the way up, after it on the way down ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fll_en      <= 1'b0;
      div_age     <= '0;
      fll_off_age <= '0;
    end else begin
      div_age     <= !div_en ? 2'd0 : (div_age == 2'(GAP)) ? div_age : div_age + 2'd1;
      fll_off_age <= fll_en ? 2'd0 : (fll_off_age == 2'(GAP)) ? fll_off_age : fll_off_age + 2'd1;
      fll_en      <= want_fll && want_div && div_en && (div_age == 2'(GAP));
    end
  end

  // div_en's own clear waits for fll_en to be low (see Reset order above)
  assign div_rst_n = rst_n | fll_en;
  always_ff @(posedge clk or negedge div_rst_n) begin
    if (!div_rst_n) div_en <= 1'b0;
    else div_en <= want_div || fll_en || (div_en && (fll_off_age != 2'(GAP)));
  end
endmodule
