// nossclk_ctrl: the logic of nossclk (top), clocked by clk = fref/4
//
// Ports as in rtl/README.md (the contract with the loop model). Two clock domains:
//   clk     everything but the fb_clk counter: reset synchroniser, sequencer, search, trim,
//           lock detector, register block, and the clk side of the frequency counter.
//   fb_clk  nossclk_fbcount only (fvco/32, toggling only while div_en is high), with its own
//           reset synchroniser. Crossings: win_req (one bit, two-flop synchroniser in fb_clk),
//           win_ack (one bit, two-flop synchroniser in clk), and the count (a multi-bit value
//           sampled in clk only while win_ack is low, when it is held still: see nossclk_fbcount).
//           ss_win is asynchronous and has its own two-flop synchroniser (nossclk_lockdet).
// Reset: rst_n low resets every flip-flop at once (asynchronous assert); its release reaches each
// domain through two flops of that domain's clock (synchronous deassert). Every output is a
// flip-flop, or (reg_rdata) combinational from reg_addr and flip-flops, so all are defined
// while and after rst_n is low. Each block is one file: see rtl/README.md.
// The frequency counter (nossclk_fcount, nossclk_fbcount) serves two users that never overlap:
// the bank search in SEARCH, and in FLL and SS (div_en high) the frequency gate (nossclk_fgate),
// whose freq_ok (the last count over 2^FGATE_LOG2W = 256 clk cycles within 2 of 1024, fvco at
// 32 fref) capture and lock need. The counter's start is the OR of the two, its window the gate's
// while the gate is busy. (Each start of the sequencer aborts the counter and clears the gate.)
// PTRIM_ACQ is the acquisition code: PTRIM_OVR's reset value, the pulse-width code that the bank
// search, the helper loop (FLL) and the sub-sampling loop's acquisition (SS) run with, before the
// trim after lock moves ptrim to the band step's code (nossclk_trim). It is the loop model's
// choice of the code with the best worst-case cold lock over the corners: a wider pulse gives the
// sub-sampling loop more gain and so more pull-in of the frequency error the helper leaves
// (the pull-in grows about as the square of the pulse width, the detector offset's drift against
// it only as the width), and a faster drift to the helper's next correction when it does not
// capture.

module nossclk_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       ss_win,
    output logic [3:0] bank,
    output logic [3:0] ptrim,
    output logic       ss_en,
    output logic       fll_en,
    output logic       div_en,
    output logic       hold,
    output logic       lock,
    output logic       lol,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);
  localparam int         CW        = 14;
  localparam logic [3:0] PTRIM_ACQ = 4'd14;  // the acquisition code (see above)

  logic rst_c_n, rst_f_n;

  nossclk_rstsync u_rst_clk (
      .clk      (clk),
      .rst_n_in (rst_n),
      .rst_n_out(rst_c_n)
  );
  nossclk_rstsync u_rst_fb (
      .clk      (fb_clk),
      .rst_n_in (rst_n),
      .rst_n_out(rst_f_n)
  );

  // register block outputs
  logic run, restart, ovr_bank, ovr_trim, trim_en, keep_div;
  logic [3:0] bank_ovr, ptrim_ovr, log2w, trim_band;
  logic [7:0] lock_cnt, lol_cnt, fll_wait;

  // frequency counter
  logic          win_req, win_ack;
  logic [CW-1:0] count_fb, meas_count;
  logic          meas_start, meas_done, meas_no_fb;
  logic          fc_start;   // the counter's start: the search's or the frequency gate's
  logic [3:0]    fc_log2w;   // the counter's window: the gate's while it is busy, else the search's

  // frequency gate (capture and lock need fvco within TOL of 32 fref: nossclk_fgate)
  localparam int FGATE_LOG2W = 8;
  logic          fgate_on, fgate_busy, fgate_start, freq_ok;

  // search
  logic [3:0]    bank_search, log2w_q;
  logic [CW-1:0] count_final;
  logic [7:0]    search_step;
  logic          search_done, no_band, no_fb;

  // trim
  logic [3:0] ptrim_q;
  logic [7:0] step;
  logic       trim_ready, trim_done, trim_sat;

  // lock detector and sequencer
  logic       lock_ok, lol_det, capture, near, en_lock, en_lol, en_fll, trim_go, lol_set, auto_keep;
  logic       acq_timeout;
  logic [3:0] state;
  logic       seq_start, search_start, search_flag;

  nossclk_fbcount #(.CW(CW)) u_fbcount (
      .fb_clk (fb_clk),
      .rst_n  (rst_f_n),
      .win_req(win_req),
      .win_ack(win_ack),
      .count  (count_fb)
  );

  nossclk_fcount #(.CW(CW)) u_fcount (
      .clk     (clk),
      .rst_n   (rst_c_n),
      .abort   (seq_start),
      .start   (fc_start),
      .log2w   (fc_log2w),
      .win_req (win_req),
      .win_ack (win_ack),
      .count_fb(count_fb),
      .done    (meas_done),
      .count   (meas_count),
      .no_fb   (meas_no_fb)
  );

  // the search runs only in SEARCH and the gate only in FLL and SS: they never share a window
  assign fc_start = meas_start | fgate_start;
  assign fc_log2w = fgate_busy ? 4'(FGATE_LOG2W) : log2w_q;
  // FLL (state 3) or SS (state 4) with the dividers on
  assign fgate_on = ((state == 4'd3) || (state == 4'd4)) && div_en;

  nossclk_fgate #(.CW(CW), .LOG2W(FGATE_LOG2W), .TOL(2)) u_fgate (
      .clk       (clk),
      .rst_n     (rst_c_n),
      .clear     (seq_start),
      .active    (fgate_on),
      .busy      (fgate_busy),
      .meas_start(fgate_start),
      .meas_done (meas_done),
      .meas_count(meas_count),
      .meas_no_fb(meas_no_fb),
      .freq_ok   (freq_ok)
  );

  nossclk_search #(.CW(CW)) u_search (
      .clk        (clk),
      .rst_n      (rst_c_n),
      .clear      (seq_start),
      .start      (search_start),
      .log2w      (log2w),
      .log2w_q    (log2w_q),
      .bank       (bank_search),
      .meas_start (meas_start),
      .meas_done  (meas_done),
      .meas_count (meas_count),
      .meas_no_fb (meas_no_fb),
      .done       (search_done),
      .no_band    (no_band),
      .no_fb      (no_fb),
      .count_final(count_final),
      .step       (search_step)
  );

  nossclk_trim #(.PTRIM_ACQ(PTRIM_ACQ)) u_trim (
      .clk       (clk),
      .rst_n     (rst_c_n),
      .clear     (seq_start),
      .calc      (search_done),
      .step_in   (search_step),
      .bank      (bank_search),
      .log2w     (log2w_q),
      .trim_band (trim_band),
      .ptrim_ovr (ptrim_ovr),
      .go        (trim_go),
      .ptrim_q   (ptrim_q),
      .step      (step),
      .trim_ready(trim_ready),
      .trim_done (trim_done),
      .trim_sat  (trim_sat)
  );

  nossclk_lockdet u_lockdet (
      .clk     (clk),
      .rst_n   (rst_c_n),
      .ss_win  (ss_win),
      .lock_cnt(lock_cnt),
      .lol_cnt (lol_cnt),
      .en_lock (en_lock),
      .en_lol  (en_lol),
      .en_fll  (en_fll),
      .freq_ok (freq_ok),
      .lock_ok (lock_ok),
      .lol_det (lol_det),
      .capture (capture),
      .near    (near)
  );

  nossclk_seq u_seq (
      .clk         (clk),
      .rst_n       (rst_c_n),
      .run         (run),
      .restart     (restart),
      .ovr_bank    (ovr_bank),
      .ovr_trim    (ovr_trim),
      .trim_en     (trim_en),
      .keep_div    (keep_div),
      .fll_wait    (fll_wait),
      .lock_cnt    (lock_cnt),
      .search_done (search_done),
      .no_band     (no_band),
      .lock_ok     (lock_ok),
      .lol_det     (lol_det),
      .capture     (capture),
      .near        (near),
      .trim_ready  (trim_ready),
      .trim_done   (trim_done),
      .state       (state),
      .start       (seq_start),
      .search_start(search_start),
      .search_flag (search_flag),
      .en_lock     (en_lock),
      .en_lol      (en_lol),
      .en_fll      (en_fll),
      .trim_go     (trim_go),
      .lol_set     (lol_set),
      .auto_keep   (auto_keep),
      .acq_timeout (acq_timeout),
      .hold        (hold),
      .ss_en       (ss_en),
      .fll_en      (fll_en),
      .div_en      (div_en),
      .lock        (lock)
  );

  nossclk_regs #(.CW(CW), .PTRIM_ACQ(PTRIM_ACQ)) u_regs (
      .clk           (clk),
      .rst_n         (rst_c_n),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_we        (reg_we),
      .reg_rdata     (reg_rdata),
      .run           (run),
      .restart       (restart),
      .ovr_bank      (ovr_bank),
      .ovr_trim      (ovr_trim),
      .trim_en       (trim_en),
      .keep_div      (keep_div),
      .bank_ovr      (bank_ovr),
      .ptrim_ovr     (ptrim_ovr),
      .lock_cnt      (lock_cnt),
      .lol_cnt       (lol_cnt),
      .log2w         (log2w),
      .trim_band     (trim_band),
      .fll_wait      (fll_wait),
      .st_lock       (lock),
      .lol_set       (lol_set),
      .st_no_band    (no_band),
      .st_search_done(search_flag),
      .st_trim_done  (trim_done),
      .st_trim_sat   (trim_sat),
      .st_no_fb      (no_fb),
      .st_auto_keep  (auto_keep),
      .st_acq_timeout(acq_timeout),
      .st_bank       (bank),
      .st_ptrim      (ptrim),
      .st_count      (count_final),
      .st_state      (state),
      .st_step       (step),
      .lol           (lol)
  );

  // bank and ptrim: the override registers when CTRL asks for them (live), else the search's
  // band and the trim's code (PTRIM_OVR, the acquisition code at reset, until the trim after lock
  // starts)
  assign bank  = ovr_bank ? bank_ovr : bank_search;
  assign ptrim = ovr_trim ? ptrim_ovr : ptrim_q;
endmodule
