// nossclk_lockdet: lock and loss-of-lock detection from the lock comparator's ss_win
//
// ss_win is 1 while the held phase error is outside the lock window. It changes on reference
// edges, asynchronous to clk's phase, so it is retimed by a two-flop synchroniser (reset value 1:
// out of the window). Two run-length counters of the synchronised value, 8 bits, saturating:
//   low_run  counts consecutive clk cycles with ss_win low; any high cycle clears it. It runs only
//            while en_lock (the sequencer's SS state with fll_en low) or en_fll (its FLL state,
//            with the helper and the sub-sampling loop both on), and is cleared otherwise.
//            lock_ok = en_lock && low_run >= LOCK_CNT (a LOCK_CNT of 0 counts as 1): the lock.
//            capture = en_fll && low_run >= CAPTURE_CNT: the sub-sampling loop has the phase in
//            FLL; the sequencer then leaves FLL for SS, which counts LOCK_CNT afresh with the
//            helper off (the count restarts since neither enable is high for a cycle between).
//   high_run counts consecutive cycles with ss_win high; any low cycle clears it. It runs only
//            while en_lol (LOCKED or TRIM) or en_fll.
//            lol_det = en_lol && high_run >= LOL_CNT (0 counts as 1).
//            near = en_fll && high_run >= NEAR_CNT: in FLL a long run of ss_win high means the
//            held error is beating slower than about 1 MHz, or the helper is holding the phase
//            off the lock window against the sub-sampling loop. (ss_win is high for 0.4 to 0.7 of
//            each half period 1/(2 df) of the beat, by the corner's window, so a run of 32 cycles,
//            0.41 us, needs df under 0.5 to 0.9 MHz.)
// A clk cycle is four reference cycles, so the comparator is read at every fourth decision.

module nossclk_lockdet #(
    parameter int CAPTURE_CNT = 32,  // clk cycles of ss_win low that end FLL (see nossclk_seq)
    parameter int NEAR_CNT    = 32   // clk cycles of ss_win high that end FLL (see nossclk_seq)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ss_win,     // asynchronous
    input  logic [7:0] lock_cnt,
    input  logic [7:0] lol_cnt,
    input  logic       en_lock,
    input  logic       en_lol,
    input  logic       en_fll,
    output logic       lock_ok,
    output logic       lol_det,
    output logic       capture,
    output logic       near
);
  logic       win_s;
  logic [7:0] low_run, high_run;
  logic [7:0] lock_need, lol_need;

  nossclk_sync2 #(.RESET_VAL(1'b1)) u_sync_win (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (ss_win),
      .q    (win_s)
  );

  assign lock_need = (lock_cnt == 8'd0) ? 8'd1 : lock_cnt;
  assign lol_need  = (lol_cnt == 8'd0) ? 8'd1 : lol_cnt;
  assign lock_ok   = en_lock && (low_run >= lock_need);
  assign lol_det   = en_lol && (high_run >= lol_need);
  assign capture   = en_fll && (low_run >= 8'(CAPTURE_CNT));
  assign near      = en_fll && (high_run >= 8'(NEAR_CNT));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_run  <= '0;
      high_run <= '0;
    end else begin
      if (!(en_lock || en_fll) || win_s) low_run <= '0;
      else if (low_run != 8'hFF) low_run <= low_run + 8'd1;
      if (!(en_lol || en_fll) || !win_s) high_run <= '0;
      else if (high_run != 8'hFF) high_run <= high_run + 8'd1;
    end
  end
endmodule
