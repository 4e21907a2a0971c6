// tb_units: self-checking Icarus bench of the logic's parts
//
// Four groups of cases, each printed as 'case NAME: pass|FAIL (detail)', then one closing line
// 'N passed, M failed':
//   count  the frequency counter and its crossing (nossclk_fcount + nossclk_fbcount, own clocks):
//          counts at several fb_clk/clk ratios and window lengths within one count of the
//          expected W * Tclk / Tfb; a stopped fb_clk (no_fb, count 0); recovery after it; and a
//          monitor that the clk side captures the fb_clk count only after it has been still for
//          at least one clk period.
//   regs   the register block alone: reset values, read-back, the SEARCH_LOG2W clamp, read-only
//          addresses, the restart pulse, STATUS.lol write-1-to-clear and its priority,
//          LOL_EVENTS saturation, the STATUS bit positions.
//   lockdet the lock detector alone, its loss of lock from scripted runs of reads of ss_win: a cycle
//          slip as the loop model reads it (three excursions), two excursions, gaps over and under
//          SLIP_GAP, chatter at an excursion's ends, the chain cleared by en_lol, the score alone.
//   top    nossclk_ctrl around a behavioural oscillator (fb_clk period set by the bank code, no
//          ctl), a scripted ss_win and the register port: band choice, no_band at both ends,
//          band 0 through the fifth window, a dead fb_clk, lock, the helper shut-off order, the
//          trim (after lock only: search, FLL and SS run at the acquisition code, PTRIM_OVR's
//          reset value), loss of lock and relock, the bank override, keep_div and run low, and
//          the frequency gate (nossclk_fgate: a forced band held at 31, 33, 32.25, 31.875 fref
//          or 3.2 counts of 1024 off with ss_win in the window never locks and times out; one
//          count off locks).
// Time unit: one unit stands for 10 ps (no timescale); clk has a period of 1280 units. The fb_clk
// edges are scheduled on absolute real times, so that rounding to whole units never accumulates.

module tb_units;
  integer passed = 0, failed = 0;

  function automatic bit bitof(input logic [7:0] v, input integer i);
    return v[i];
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed = passed + 1;
    else failed = failed + 1;
    $display("case %s: %s (%s)", name, ok ? "pass" : "FAIL", detail);
  endtask

  // =====================================================================================
  // count: the frequency counter and its crossing
  // =====================================================================================
  logic  cclk = 1'b0, fclk = 1'b0, c_rst_n = 1'b1;
  real   tf = 320.0;  // fb_clk period
  bit    f_run = 1'b1;
  always #640 cclk = ~cclk;
  initial begin : fb_gen
    real t_next;
    t_next = 70.0;
    forever begin
      t_next = t_next + tf / 2.0;
      #(t_next - $realtime);
      if (f_run) fclk = ~fclk;
    end
  end

  logic        c_start = 1'b0, c_abort = 1'b0;
  logic [3:0]  c_log2w = 4'd7;
  wire         c_req, c_ack, c_done, c_no_fb;
  wire  [13:0] c_count_fb, c_count;
  wire         c_rst_f_n;

  nossclk_rstsync u_c_rstf (.clk(fclk), .rst_n_in(c_rst_n), .rst_n_out(c_rst_f_n));
  nossclk_fbcount #(.CW(14)) u_c_fb (
      .fb_clk(fclk), .rst_n(c_rst_f_n), .win_req(c_req), .win_ack(c_ack), .count(c_count_fb));
  nossclk_fcount #(.CW(14)) u_c_fc (
      .clk(cclk), .rst_n(c_rst_n), .abort(c_abort), .start(c_start), .log2w(c_log2w), .win_req(c_req),
      .win_ack(c_ack), .count_fb(c_count_fb), .done(c_done), .count(c_count), .no_fb(c_no_fb));

  // crossing monitor: time of the last change of the fb_clk count, checked at each capture
  realtime t_fb_change = 0.0;
  integer  cross_bad = 0, captures = 0;
  always @(c_count_fb) t_fb_change = $realtime;
  always @(posedge cclk) begin
    if (u_c_fc.st == 2'd2 && u_c_fc.seen && !u_c_fc.ack_s) begin
      captures = captures + 1;
      if ($realtime - t_fb_change < 1280.0) cross_bad = cross_bad + 1;
    end
  end

  task automatic measure(input logic [3:0] l, output integer cnt, output bit nofb);
    integer guard;
    c_log2w = l;
    @(negedge cclk) c_start = 1'b1;
    @(negedge cclk) c_start = 1'b0;
    guard = 0;
    while (!c_done && guard < 3000) begin
      @(negedge cclk);
      guard = guard + 1;
    end
    cnt  = c_count;
    nofb = c_no_fb;
  endtask

  task automatic count_case(input string name, input real period, input logic [3:0] l,
                            input integer reps);
    integer k, cnt, worst;
    bit nofb, ok;
    real expect_c, e;
    tf = period;
    expect_c = (2.0 ** l) * 1280.0 / period;
    ok = 1'b1;
    worst = 0;
    for (k = 0; k < reps; k = k + 1) begin
      measure(l, cnt, nofb);
      e = cnt - expect_c;
      if (e < 0) e = -e;
      if (e > 1.0 || nofb) ok = 1'b0;
      if (k == 0 || e > worst) worst = cnt;
    end
    report(name, ok, $sformatf("W %0d, fb_clk %0.3f x clk, expected %0.2f, last %0d, %0d windows",
                               2 ** l, 1280.0 / period, expect_c, cnt, reps));
  endtask

  // =====================================================================================
  // regs: the register block alone
  // =====================================================================================
  logic       r_rst_n = 1'b1;
  logic [3:0] r_addr = 4'd0;
  logic [7:0] r_wdata = 8'd0;
  logic       r_we = 1'b0;
  wire  [7:0] r_rdata;
  wire        r_run, r_restart, r_ovr_bank, r_ovr_trim, r_trim_en, r_keep_div, r_lol;
  wire  [3:0] r_bank_ovr, r_ptrim_ovr, r_log2w, r_trim_band;
  wire  [7:0] r_lock_cnt, r_lol_cnt, r_fll_wait;
  logic       r_lock = 1'b0, r_lol_set = 1'b0, r_no_band = 1'b0, r_sdone = 1'b0, r_tdone = 1'b0;
  logic       r_tsat = 1'b0, r_no_fb = 1'b0, r_akeep = 1'b0, r_acqto = 1'b0;
  logic [3:0] r_sbank = 4'd5, r_sptrim = 4'd9, r_state = 4'd6;
  logic [13:0] r_count = 14'h2A5C;
  logic [7:0] r_step = 8'd77;

  // the bench's copy of the acquisition code (nossclk_ctrl's PTRIM_ACQ, PTRIM_OVR's reset value;
  // the case acq_code_matches checks that the two agree)
  localparam logic [3:0] TB_ACQ = 4'd14;

  nossclk_regs #(.CW(14), .PTRIM_ACQ(TB_ACQ)) u_regs (
      .clk(cclk), .rst_n(r_rst_n), .reg_addr(r_addr), .reg_wdata(r_wdata), .reg_we(r_we),
      .reg_rdata(r_rdata), .run(r_run), .restart(r_restart), .ovr_bank(r_ovr_bank),
      .ovr_trim(r_ovr_trim), .trim_en(r_trim_en), .keep_div(r_keep_div), .bank_ovr(r_bank_ovr),
      .ptrim_ovr(r_ptrim_ovr), .lock_cnt(r_lock_cnt), .lol_cnt(r_lol_cnt), .log2w(r_log2w),
      .trim_band(r_trim_band), .fll_wait(r_fll_wait), .st_lock(r_lock), .lol_set(r_lol_set),
      .st_no_band(r_no_band), .st_search_done(r_sdone), .st_trim_done(r_tdone),
      .st_trim_sat(r_tsat), .st_no_fb(r_no_fb), .st_auto_keep(r_akeep), .st_acq_timeout(r_acqto),
      .st_bank(r_sbank), .st_ptrim(r_sptrim),
      .st_count(r_count), .st_state(r_state), .st_step(r_step), .lol(r_lol));

  task automatic rwrite(input logic [3:0] a, input logic [7:0] d);
    @(negedge cclk);
    r_addr = a; r_wdata = d; r_we = 1'b1;
    @(negedge cclk);
    r_we = 1'b0;
  endtask

  // a snapshot of all 16 read values (reg_rdata is combinational from the address)
  logic [7:0] rv[16];
  task automatic snap_r();
    integer a;
    for (a = 0; a < 16; a = a + 1) begin
      r_addr = a[3:0];
      #10 rv[a] = r_rdata;
    end
  endtask

  // =====================================================================================
  // lockdet: the lock detector alone, its loss of lock (en_lol high): ss_win played as runs of
  // reads, one a clk cycle, set at each falling edge
  // =====================================================================================
  logic       d_rst_n = 1'b1, d_win = 1'b0, d_en_lol = 1'b0;
  logic [7:0] d_lol_cnt = 8'd255;
  wire        d_lock_ok, d_lol, d_capture, d_near;

  nossclk_lockdet u_lockdet (
      .clk(cclk), .rst_n(d_rst_n), .ss_win(d_win), .lock_cnt(8'd32), .lol_cnt(d_lol_cnt),
      .en_lock(1'b0), .en_lol(d_en_lol), .en_fll(1'b0), .freq_ok(1'b1), .lock_ok(d_lock_ok), .lol_det(d_lol),
      .capture(d_capture), .near(d_near));

  // play n runs of reads, out of the window first (runs alternate out, in, out, ...), then 8 reads
  // in; the runs are bytes, the first the most significant of the n ({8'd9, 8'd7, ...}); first:
  // the read (counted from 1) at which lol_det was first seen high, 0 if never
  task automatic play_runs(input logic [127:0] runs, input integer n, output integer first);
    integer i, j, k;
    first = 0;
    k = 0;
    for (i = 0; i <= n; i = i + 1)
      for (j = 0; j < ((i < n) ? integer'(runs[8*(n-1-i)+:8]) : 8); j = j + 1) begin
        @(negedge cclk);
        if (d_lol && first == 0) first = k;
        d_win = (i < n) && (i % 2 == 0);
        k = k + 1;
      end
    repeat (3) begin
      @(negedge cclk);
      if (d_lol && first == 0) first = k;
      k = k + 1;
    end
    d_win = 1'b0;
  endtask

  task automatic lockdet_restart(input logic [7:0] lol_cnt);
    @(negedge cclk);
    d_en_lol = 1'b0;
    d_win = 1'b0;
    d_lol_cnt = lol_cnt;
    repeat (4) @(negedge cclk);
    d_en_lol = 1'b1;
    repeat (4) @(negedge cclk);
  endtask

  // =====================================================================================
  // top: nossclk_ctrl around a behavioural oscillator
  // =====================================================================================
  logic       t_rst_n = 1'b1, t_fb = 1'b0, t_win = 1'b1;
  logic [3:0] t_addr = 4'd0;
  logic [7:0] t_wdata = 8'd0;
  logic       t_we = 1'b0;
  wire  [3:0] t_bank, t_ptrim;
  wire        t_ss_en, t_fll_en, t_div_en, t_hold, t_lock, t_lol;
  wire  [7:0] t_rdata;

  nossclk_ctrl u_top (
      .clk(cclk), .rst_n(t_rst_n), .fb_clk(t_fb), .ss_win(t_win), .bank(t_bank),
      .ptrim(t_ptrim), .ss_en(t_ss_en), .fll_en(t_fll_en), .div_en(t_div_en), .hold(t_hold),
      .lock(t_lock), .lol(t_lol), .reg_addr(t_addr), .reg_wdata(t_wdata), .reg_we(t_we),
      .reg_rdata(t_rdata));

  // oscillator: fvco / (32 fref) = base * (1 + rel_step * (7.3 - bank)); fb_clk = 4x that of clk.
  // The bench's ss_win goes into the window 20 clk cycles after ss_en rises (below), which stands
  // for the loop's capture: from then on, while ss_en is high and hold low, the oscillator runs at
  // exactly 32 fref (the loop has pulled the band's offset in), unless pull_in is cleared (the
  // frequency gate's cases hold a wrong frequency with ss_win in the window)
  real   base = 1.0, rel_step = 0.0093;
  bit    osc_dead = 1'b0, pull_in = 1'b1;
  integer ss_age = 0;
  function automatic real rel(input integer b);
    return base * (1.0 + rel_step * (7.3 - b));
  endfunction
  function automatic real rel_now(input integer b);
    return (pull_in && t_ss_en === 1'b1 && t_hold === 1'b0 && ss_age >= 20) ? 1.0 : rel(b);
  endfunction
  initial begin : osc_gen
    real t_next;
    t_next = 30.0;
    forever begin
      t_next = t_next + 1280.0 / (4.0 * rel_now(t_bank)) / 2.0;
      #(t_next - $realtime);
      if (t_div_en && !osc_dead) t_fb = ~t_fb;
    end
  end

  // ss_win: 1 until ss_en has been high for 20 clk cycles, then 0, unless the bench forces it
  // (chatter: one high cycle in every 20, shorter runs of lows than LOCK_CNT = 32)
  // (pattern: out for pat_out of every pat_len clk cycles while pat_on)
  integer pat_len = 3, pat_out = 2;
  bit     force_out = 1'b0, chatter = 1'b0, pat_on = 1'b0;
  always @(posedge cclk) ss_age <= t_ss_en ? ss_age + 1 : 0;
  always @(posedge cclk) #300 t_win = force_out || (ss_age < 20) || (chatter && (ss_age % 20 == 0)) ||
                                      (pat_on && (ss_age % pat_len < pat_out));

  // helper-order monitor over the whole top run
  integer order_bad = 0, since_fll_fall = 1000, since_div_rise = 1000;
  logic   p_fll = 1'b0, p_div = 1'b0;
  // (since_* = 0 when both changed on the same edge; a falling div_en needs since_fll_fall >= 2)
  always @(posedge cclk) begin
    if (t_rst_n) begin
      since_fll_fall = (p_fll && !t_fll_en) ? 0 : since_fll_fall + 1;
      since_div_rise = (!p_div && t_div_en) ? 0 : since_div_rise + 1;
      if (t_fll_en && !t_div_en) order_bad = order_bad + 1;
      if (p_div && !t_div_en && since_fll_fall < 2) order_bad = order_bad + 1;
      if (!p_fll && t_fll_en && since_div_rise < 2) order_bad = order_bad + 1;
    end
    p_fll = t_fll_en;
    p_div = t_div_en;
  end

  // the sequencer's state, for the monitor below (GATE: the top is Yosys's flattened netlist,
  // make -C rtl gl, whose wire keeps the flattened name)
  wire [3:0] top_state;
`ifdef GATE
  assign top_state = u_top.\u_seq.state ;
`else
  assign top_state = u_top.u_seq.state;
`endif

  // ptrim-move monitor: clk cycles between changes of ptrim while trimming; and any change of
  // ptrim outside TRIM while the loop is locked (LOCKED: the trim moves in TRIM only)
  integer ptrim_fast_moves = 0, since_ptrim = 1000, ptrim_moves_locked = 0;
  logic [3:0] p_ptrim = TB_ACQ;
  always @(posedge cclk) begin
    if (t_ptrim !== p_ptrim) begin
      if (top_state == 4'd6 && since_ptrim < 16) ptrim_fast_moves = ptrim_fast_moves + 1;
      if (top_state == 4'd5) ptrim_moves_locked = ptrim_moves_locked + 1;
      since_ptrim = 1;
    end else since_ptrim = since_ptrim + 1;
    p_ptrim = t_ptrim;
  end

  // acquisition monitor: from each start (STATE 0, or rst_n low) until the first lock, ptrim must
  // be PTRIM_OVR (acq_expect: the acquisition code at reset, or what a case wrote there) in FLL
  // and SS (the trim comes after lock); counted over the whole top run (acq_cycles: the cycles
  // checked, so that the check is not empty)
  integer acq_bad = 0, acq_cycles = 0, acq_locks = 0;
  bit     been_locked = 1'b0;
  logic [3:0] acq_expect = TB_ACQ;
  always @(posedge cclk) begin
    if (!t_rst_n || top_state == 4'd0) been_locked = 1'b0;
    else if (top_state == 4'd5 || top_state == 4'd6) begin
      if (!been_locked) begin
        acq_locks = acq_locks + 1;
        if (t_ptrim !== acq_expect) acq_bad = acq_bad + 1;  // lock is declared at the acquisition code
      end
      been_locked = 1'b1;
    end else if (!been_locked && (top_state == 4'd3 || top_state == 4'd4)) begin
      acq_cycles = acq_cycles + 1;
      if (t_ptrim !== acq_expect) acq_bad = acq_bad + 1;
    end
  end

  task automatic twrite(input logic [3:0] a, input logic [7:0] d);
    @(negedge cclk);
    t_addr = a; t_wdata = d; t_we = 1'b1;
    @(negedge cclk);
    t_we = 1'b0;
  endtask

  logic [7:0] tv[16];
  task automatic snap_t();
    integer a;
    for (a = 0; a < 16; a = a + 1) begin
      t_addr = a[3:0];
      #10 tv[a] = t_rdata;
    end
    t_addr = 4'd0;
  endtask

  // wait until STATE reads s (or a number of clk cycles passes); returns the cycles waited
  task automatic wait_state(input logic [3:0] s, input integer limit, output integer waited);
    waited = 0;
    snap_t();
    while (tv[13][3:0] != s && waited < limit) begin
      @(negedge cclk);
      waited = waited + 1;
      snap_t();
    end
  endtask

  // wait for FLL (STATE 3, at most 4000 clk cycles: waited), then up to 20 clk cycles for fll_en
  // high (it follows div_en by the interlock's gap)
  task automatic wait_fll_on(output integer waited);
    integer j;
    wait_state(4'd3, 4000, waited);
    j = 0;
    while (!t_fll_en && j < 20) begin
      @(negedge cclk);
      j = j + 1;
    end
  endtask

  // from a reset: wait for FLL (STATE 3, at most 4000 clk cycles: waited), then count its clk
  // cycles until STATE leaves 3 (n, at most 3000), and those of them with fll_en high and ss_en
  // low (solo)
  task automatic fll_length(output integer waited, output integer n, output integer solo);
    top_reset();
    wait_state(4'd3, 4000, waited);
    n = 0;
    solo = 0;
    snap_t();
    while (tv[13] == 8'd3 && n < 3000) begin
      @(negedge cclk);
      n = n + 1;
      if (t_fll_en && !t_ss_en) solo = solo + 1;
      snap_t();
    end
  endtask

  task automatic top_reset();
    @(negedge cclk) t_rst_n = 1'b0;
    repeat (3) @(negedge cclk);
    t_rst_n = 1'b1;
  endtask

  // the band whose count is nearest 4W (ties and one-count quantisation: a set of two)
  function automatic integer nearest_band(input integer w);
    integer b, best;
    real e, be;
    best = 0;
    be = 1.0e9;
    for (b = 0; b < 16; b = b + 1) begin
      e = rel(b) - 1.0;
      if (e < 0) e = -e;
      if (e < be) begin
        be = e;
        best = b;
      end
    end
    return best;
  endfunction

  function automatic bit band_ok(input integer got, input integer w);
    integer best;
    real eg, eb;
    best = nearest_band(w);
    eg = rel(got) - 1.0;
    if (eg < 0) eg = -eg;
    eb = rel(best) - 1.0;
    if (eb < 0) eb = -eb;
    // within two counts (of 4W) of the best band's error
    return (got == best) || (eg - eb <= 2.0 / (4.0 * w));
  endfunction

  task automatic search_case(input string name, input real b0, input bit want_no_band);
    integer waited, got, w;
    bit ok;
    logic [7:0] st;
    base = b0;
    w = 128;
    top_reset();
    wait_state(4'd3, 4000, waited);  // FLL
    if (waited >= 4000) wait_state(4'd2, 10, waited);
    snap_t();
    st  = tv[8];
    got = tv[9];
    if (want_no_band)
      ok = (tv[13] == 8'd2) && st[2] && st[3] && !t_lock && !t_fll_en && t_hold && !t_ss_en;
    else ok = (tv[13] == 8'd3) && !st[2] && st[3] && band_ok(got, w) && (t_bank == got);
    report(name, ok, $sformatf("base %0.3f: band %0d (nearest %0d), STATUS %h, STATE %0d, COUNT %0d",
                               b0, got, nearest_band(w), st, tv[13],
                               {tv[12], tv[11]}));
  endtask

  // the bench's copy of the trim's rule (nossclk_trim's TRIM_CODE and TRIM_CODE_LOW and nossclk_regs's
  // TRIM_BAND reset value; the case trim_code_matches checks that they agree): code TB_CODE_LOW on
  // the bands 0..TB_BAND, TB_CODE below them
  localparam logic [3:0] TB_CODE = 4'd7, TB_CODE_LOW = 4'd3, TB_BAND = 4'd2;
  function automatic logic [3:0] code_for(input logic [3:0] b);
    return (b <= TB_BAND) ? TB_CODE_LOW : TB_CODE;
  endfunction

  // a trim case: the oscillator's base and band step; want_sat: the step does not fall (trim_sat,
  // the code stays PTRIM_OVR); otherwise the code is code_for(the final band)
  task automatic trim_case(input string name, input real step_rel, input real b0, input bit want_sat);
    integer waited, k;
    bit ok, at_lock_ok;
    logic [3:0] pt_lock;
    rel_step = step_rel;
    base = b0;
    top_reset();
    wait_state(4'd5, 8000, waited);
    k = 0;
    snap_t();
    // lock is declared at the acquisition code, before the trim
    pt_lock = t_ptrim;
    at_lock_ok = (waited < 8000) && (t_ptrim == TB_ACQ) && !bitof(tv[8], 4);
    while (!bitof(tv[8], 4) && k < 3000) begin
      @(negedge cclk);
      k = k + 1;
      snap_t();
    end
    repeat (5) @(negedge cclk);
    snap_t();
    ok = at_lock_ok && bitof(tv[8], 4) && bitof(tv[8], 5) == want_sat && ptrim_fast_moves == 0 &&
         t_lock && k >= 128 && (t_ptrim == (want_sat ? TB_ACQ : code_for(t_bank)));
    report(name, ok, $sformatf("base %0.3f, band step %0.2f %% a code: band %0d, ptrim %0d at lock, then STEP %0d, ptrim %0d (expected %0d), STATUS %b, %0d clk cycles from lock to trim_done",
                               b0, 100.0 * step_rel, t_bank, pt_lock, tv[14], t_ptrim,
                               want_sat ? TB_ACQ : code_for(t_bank), tv[8], k));
  endtask

  // the frequency gate (nossclk_fgate): band 8 forced (BANK_OVR, CTRL.ovr_bank) with the oscillator
  // set so that band 8 runs at r8 x 32 fref, and the scripted ss_win in the window 20 clk cycles
  // after ss_en (a held phase, as at a harmonic or an aliased read). want_lock: lock on band 8
  // (k: clk cycles from the write of CTRL to LOCKED); otherwise no lock at all and FAIL with
  // STATE[4] after the hold's 128 cycles and 4096 of FLL and SS
  localparam int TB_GW = 256;  // the gate's window, clk cycles (FGATE_LOG2W of nossclk_ctrl)
  task automatic fgate_case(input string name, input real r8, input bit want_lock);
    integer k, locks;
    bit ok;
    rel_step = 0.0093;
    pull_in = 1'b0;
    base = r8 / (1.0 + rel_step * (7.3 - 8.0));
    top_reset();
    repeat (4) @(negedge cclk);
    twrite(4'd1, 8'd8);
    twrite(4'd0, 8'h17);  // run, restart, ovr_bank, trim_en
    k = 0;
    locks = 0;
    snap_t();
    while (k < 4600 && tv[13][3:0] != 4'd2 && tv[13][3:0] != 4'd5) begin
      @(negedge cclk);
      k = k + 1;
      if (t_lock) locks = locks + 1;
      snap_t();
    end
    if (want_lock) ok = (tv[13] == 8'd5) && (t_bank == 4'd8) && k >= 128 + TB_GW && k <= 128 + TB_GW + 64;
    else ok = (tv[13] == 8'h12) && (locks == 0) && k >= 128 + 4096 - 8 && k <= 128 + 4096 + 16;
    report(name, ok, $sformatf("band 8 at %0.5f x 32 fref (count %0.1f of %0d): STATE %h after %0d clk cycles, %0d cycles with lock high",
                               r8, 4.0 * TB_GW * r8, 4 * TB_GW, tv[13], k, locks));
    base = 1.0;
    pull_in = 1'b1;
  endtask

  // =====================================================================================
  initial begin
    integer cnt, waited, k, lol_cycles, t0;
    bit nofb, ok;
    logic [7:0] v, st;
    logic [7:0] expect_v[16];
    string trim_table_text;

    // ---------------- count ----------------
    #50 c_rst_n = 1'b0;
    #3000 c_rst_n = 1'b1;
    repeat (4) @(negedge cclk);
    count_case("count_exact_ratio_W128", 320.0, 4'd7, 3);
    count_case("count_fast_ratio_W128", 1280.0 / 4.37, 4'd7, 3);
    count_case("count_slow_ratio_W128", 1280.0 / 3.61, 4'd7, 3);
    count_case("count_shortest_window_W16", 1280.0 / 4.05, 4'd4, 4);
    count_case("count_longest_window_W1024", 1280.0 / 3.98, 4'd10, 2);
    count_case("count_incommensurate_many", 1280.0 / 4.0123, 4'd6, 20);
    f_run = 1'b0;
    measure(4'd7, cnt, nofb);
    report("count_no_fb_clk", nofb && cnt == 0, $sformatf("no_fb %0d, count %0d", nofb, cnt));
    f_run = 1'b1;
    measure(4'd7, cnt, nofb);  // the first window after fb_clk returns may see part of a window
    count_case("count_after_fb_clk_returns", 1280.0 / 3.98, 4'd7, 2);
    // a window aborted half way, and a new one started on the next cycle: the new count is whole
    tf = 1280.0 / 4.21;
    c_log2w = 4'd7;
    @(negedge cclk) c_start = 1'b1;
    @(negedge cclk) c_start = 1'b0;
    repeat (60) @(negedge cclk);
    c_abort = 1'b1;
    @(negedge cclk) c_abort = 1'b0;
    measure(4'd7, cnt, nofb);
    report("count_abort_then_start", !nofb && cnt >= 538 && cnt <= 540,
           $sformatf("W 128, fb_clk 4.21 x clk: count %0d after an abort at 60 cycles, expected 538.88",
                     cnt));
    report("count_crossing_still", cross_bad == 0 && captures >= 30,
           $sformatf("%0d captures, %0d with the fb_clk count moving in the clk period before",
                     captures, cross_bad));

    // ---------------- regs ----------------
    #50 r_rst_n = 1'b0;
    #2000 r_rst_n = 1'b1;
    @(negedge cclk);
    expect_v = '{8'h11, 8'd8, {4'h0, TB_ACQ}, 8'd32, 8'd56, 8'd7, {4'h0, TB_BAND}, 8'd16,
                 8'h00, 8'd5, 8'd9, 8'h5C, 8'h2A, 8'd6, 8'd77, 8'h00};
    ok = 1'b1;
    snap_r();
    for (k = 0; k < 16; k = k + 1) if (rv[k] !== expect_v[k]) ok = 1'b0;
    report("regs_reset_values", ok, "the 16 addresses after reset, status inputs held");
    rwrite(4'd1, 8'hF3); rwrite(4'd2, 8'h0C); rwrite(4'd3, 8'd200); rwrite(4'd4, 8'd9);
    rwrite(4'd6, 8'd31); rwrite(4'd7, 8'd3); rwrite(4'd0, 8'h3D);
    snap_r();
    ok = (rv[1] == 8'h03) && (rv[2] == 8'h0C) && (rv[3] == 8'd200) &&
         (rv[4] == 8'd9) && (rv[6] == 8'd15) && (rv[7] == 8'd3) && r_trim_band == 4'd15 &&
         (rv[0] == 8'h3D) && r_run && !r_restart && r_ovr_bank && r_ovr_trim && r_trim_en &&
         r_keep_div && r_bank_ovr == 4'd3 && r_lock_cnt == 8'd200;
    report("regs_read_back", ok, $sformatf("CTRL %h BANK_OVR %h", rv[0], rv[1]));
    rwrite(4'd5, 8'd2);
    snap_r();
    v = rv[5];
    rwrite(4'd5, 8'd15);
    snap_r();
    st = rv[5];
    rwrite(4'd5, 8'd9);
    snap_r();
    report("regs_log2w_clamp", v == 8'd4 && st == 8'd10 && rv[5] == 8'd9 && r_log2w == 4'd9,
           $sformatf("2 -> %0d, 15 -> %0d, 9 -> %0d", v, st, rv[5]));
    for (k = 9; k < 16; k = k + 1) rwrite(k[3:0], 8'hFF);
    ok = 1'b1;
    snap_r();
    for (k = 9; k < 16; k = k + 1) if (rv[k] !== expect_v[k]) ok = 1'b0;
    report("regs_read_only", ok, "writes to 9..15 change nothing");
    // restart: one pulse, reads 0 afterwards; run and the other bits kept
    @(negedge cclk);
    r_addr = 4'd0; r_wdata = 8'h13; r_we = 1'b1;
    @(negedge cclk);
    r_we = 1'b0;
    cnt = 0;
    for (k = 0; k < 5; k = k + 1) begin
      if (r_restart) cnt = cnt + 1;
      @(negedge cclk);
    end
    snap_r();
    report("regs_restart_pulse", cnt == 1 && rv[0] == 8'h11,
           $sformatf("restart high for %0d cycles, CTRL then %h", cnt, rv[0]));
    // lol: sticky, write 1 to clear, set wins over clear
    @(negedge cclk) r_lol_set = 1'b1;
    @(negedge cclk) r_lol_set = 1'b0;
    repeat (3) @(negedge cclk);
    snap_r();
    v = rv[8];
    rwrite(4'd8, 8'h01);  // bit 1 not written: lol stays
    snap_r();
    st = rv[8];
    ok = v[1] && st[1] && r_lol;
    rwrite(4'd8, 8'h02);
    snap_r();
    ok = ok && !r_lol && !bitof(rv[8], 1);
    @(negedge cclk);
    r_addr = 4'd8; r_wdata = 8'h02; r_we = 1'b1; r_lol_set = 1'b1;
    @(negedge cclk);
    r_we = 1'b0; r_lol_set = 1'b0;
    snap_r();
    ok = ok && r_lol && rv[15] == 8'd2;
    report("regs_lol_sticky_w1c", ok, $sformatf("STATUS %h -> %h, LOL_EVENTS %0d", v, st, rv[15]));
    r_lol_set = 1'b1;
    repeat (300) @(negedge cclk);
    r_lol_set = 1'b0;
    @(negedge cclk);
    snap_r();
    report("regs_lol_events_saturate", rv[15] == 8'd255, $sformatf("%0d", rv[15]));
    r_lock = 1'b1; r_no_band = 1'b0; r_sdone = 1'b1; r_tdone = 1'b0; r_tsat = 1'b1; r_no_fb = 1'b0;
    r_akeep = 1'b1;
    rwrite(4'd8, 8'h02);
    snap_r();
    v = rv[8];
    r_lock = 1'b0; r_no_band = 1'b1; r_sdone = 1'b0; r_tdone = 1'b1; r_tsat = 1'b0; r_no_fb = 1'b1;
    r_akeep = 1'b0;
    snap_r();
    st = rv[8];
    report("regs_status_bits", v == 8'b1010_1001 && st == 8'b0101_0100,
           $sformatf("%b and %b", v, st));
    // STATE: [3:0] the state, [4] acq_timeout
    r_acqto = 1'b1;
    snap_r();
    v = rv[13];
    r_acqto = 1'b0;
    snap_r();
    report("regs_state_acq_timeout", v == 8'h16 && rv[13] == 8'h06, $sformatf("STATE %h with acq_timeout, %h without", v, rv[13]));

    // ---------------- lockdet ----------------
    // the excursion chain (LOL_CNT 255, so that the score, at most a few tens here, stays out):
    // one cycle slip as the loop model reads it at typ (`nossclk_model kick --df-mhz -4 --dur-ns
    // 10000 --trace F`: out 9, in 7 across the half cycle, out 4, in 4 across zero, out 15) is a
    // loss of lock at the third read of its third excursion (a read's two synchroniser cycles
    // later; the third excursion starts at read 25)
    d_rst_n = 1'b0;
    #2000 d_rst_n = 1'b1;
    lockdet_restart(8'd255);
    play_runs({8'd9, 8'd7, 8'd4, 8'd4, 8'd15}, 5, t0);
    report("lockdet_slip_chain", t0 >= 27 && t0 <= 30, $sformatf("lol_det first at read %0d", t0));
    // two excursions 30 reads apart (an absorbed kick's start and end) are not
    lockdet_restart(8'd255);
    play_runs({8'd20, 8'd30, 8'd20}, 3, t0);
    report("lockdet_two_excursions", t0 == 0, $sformatf("lol_det first at read %0d (0: never)", t0));
    // three excursions, each 40 reads after the last (a gap over SLIP_GAP = 32 restarts the count)
    lockdet_restart(8'd255);
    play_runs({8'd10, 8'd40, 8'd10, 8'd40, 8'd10}, 5, t0);
    k = t0;
    // the same with gaps of 31 reads in the window: a loss at the third read of the third
    // excursion (it starts at read 83)
    lockdet_restart(8'd255);
    play_runs({8'd10, 8'd31, 8'd10, 8'd31, 8'd10}, 5, t0);
    report("lockdet_slip_gap", k == 0 && t0 >= 85 && t0 <= 88,
           $sformatf("gaps of 40 reads: first at read %0d (0: never); gaps of 31: read %0d", k, t0));
    // chatter at both ends of an excursion (single reads, and pairs out or in): reads out need
    // two in a row to start an excursion, and two in a row in to end one, so the single reads
    // make none and this is two excursions (the pairs out at reads 5 and 27), not a loss
    lockdet_restart(8'd255);
    play_runs({8'd1, 8'd1, 8'd1, 8'd1, 8'd2, 8'd1, 8'd12, 8'd1, 8'd2, 8'd2, 8'd1, 8'd1, 8'd2, 8'd2, 8'd1, 8'd3}, 16, t0);
    report("lockdet_chatter_one_excursion", t0 == 0, $sformatf("lol_det first at read %0d (0: never)", t0));
    // a slip as it reads at slow, where the window holds about two thirds of the cycle's phases:
    // excursions of 2 reads out (docs/notes/logic-lol-score.md, attempt 3) make a loss at the
    // second read of the third excursion (it starts at read 13); with single reads out in the same
    // rhythm the chain sees no excursion at all
    lockdet_restart(8'd255);
    play_runs({8'd2, 8'd4, 8'd2, 8'd4, 8'd2, 8'd4, 8'd2}, 7, t0);
    lockdet_restart(8'd255);
    play_runs({8'd1, 8'd5, 8'd1, 8'd5, 8'd1, 8'd5, 8'd1, 8'd5, 8'd1}, 9, k);
    report("lockdet_two_read_excursions", t0 >= 14 && t0 <= 16 && k == 0,
           $sformatf("runs of 2 out: first at read %0d; single reads out: read %0d (0: never)", t0, k));
    // en_lol low clears the chain: two excursions, en_lol low 4 cycles, then a third
    lockdet_restart(8'd255);
    play_runs({8'd10, 8'd10, 8'd10}, 3, t0);
    lockdet_restart(8'd255);
    play_runs({8'd10}, 1, k);
    report("lockdet_chain_cleared", t0 == 0 && k == 0, $sformatf("lol_det first at read %0d, %0d after the clear", t0, k));
    // the score still reaches LOL_CNT alone: 56 reads out in a row (LOL_CNT 56) is a loss
    lockdet_restart(8'd56);
    play_runs({8'd60}, 1, t0);
    report("lockdet_score_alone", t0 >= 56 && t0 <= 59, $sformatf("lol_det first at read %0d", t0));
    d_en_lol = 1'b0;

    // ---------------- top ----------------
    search_case("top_band_centre", 1.000, 1'b0);
    search_case("top_band_fast_osc", 1.045, 1'b0);
    search_case("top_band_slow_osc", 0.962, 1'b0);
    search_case("top_band_near_15", 1.070, 1'b0);
    search_case("top_band_1_after_fifth_window", 0.945, 1'b0);
    // band 15 counts 512 x base x 0.92839; band 0 512 x base x 1.06789; TOL is one count (W/128)
    search_case("top_band_15_within_tol", 1.0775, 1'b0);
    search_case("top_no_band_just_beyond_15", 1.0814, 1'b1);
    search_case("top_band_0_within_tol", 0.935, 1'b0);
    search_case("top_no_band_just_below_0", 0.930, 1'b1);
    search_case("top_no_band_too_slow", 0.900, 1'b1);
    search_case("top_no_band_too_fast", 1.12, 1'b1);
    osc_dead = 1'b1;
    base = 1.0;
    top_reset();
    wait_state(4'd2, 4000, waited);
    snap_t();
    st = tv[8];
    report("top_dead_fb_clk", tv[13] == 8'd2 && st[2] && st[6] && !t_fll_en,
           $sformatf("STATE %0d, STATUS %b", tv[13], st));
    osc_dead = 1'b0;

    // a restart in the middle of the search: a whole new search (first settle and four windows)
    base = 1.045;
    top_reset();
    repeat (400) @(negedge cclk);
    twrite(4'd0, 8'h13);  // run, restart, trim_en
    k = 0;
    snap_t();
    while (!bitof(tv[8], 3) && k < 3000) begin
      @(negedge cclk);
      k = k + 1;
      snap_t();
    end
    ok = (k >= 128 + 4 * 136) && (k < 128 + 4 * 150) && band_ok(tv[9], 128) && tv[13] == 8'd3;
    report("top_restart_mid_search", ok,
           $sformatf("search done %0d clk cycles after the restart, band %0d (nearest %0d), STATE %0d",
                     k, tv[9], nearest_band(128), tv[13]));

    // SS: the helper off, the dividers on; no lock within LOCK_CNT + 64 = 96 clk cycles: back to
    // FLL (ss_en stays high), then SS again
    base = 1.0;
    force_out = 1'b1;
    top_reset();
    wait_state(4'd4, 4000, waited);  // SS
    repeat (6) @(negedge cclk);
    ok = (waited < 4000) && !t_fll_en && t_div_en && t_ss_en && !t_hold;
    report("top_ss_helper_off", ok, $sformatf("in SS: fll_en %b div_en %b ss_en %b hold %b", t_fll_en,
                                              t_div_en, t_ss_en, t_hold));
    k = 0;
    snap_t();
    while (tv[13] == 8'd4 && k < 3000) begin
      @(negedge cclk);
      k = k + 1;
      snap_t();
    end
    t0 = tv[13];
    repeat (10) @(negedge cclk);
    ok = (k >= 85 && k <= 102) && t0 == 3 && t_fll_en && t_ss_en && !t_lock;
    v = {t_fll_en, t_ss_en};
    force_out = 1'b0;
    wait_state(4'd5, 2000, waited);
    ok = ok && waited < 2000;
    report("top_ss_timeout", ok, $sformatf("left SS after %0d clk cycles for STATE %0d (10 cycles later fll_en %b ss_en %b); locked %0d cycles after ss_win returned",
                                           k, t0, v[1], v[0], waited));

    // FLL runs with ss_en high and ends on the sub-sampling loop's capture: ss_win low for
    // CAPTURE_CNT = 32 clk cycles (the bench's ss_win falls 20 cycles after ss_en rises) with the
    // frequency gate's verdict (nossclk_fgate: its first window of TB_GW = 256 clk cycles and the
    // counter's handshake, about 262 cycles after FLL starts), long before its bound of FLL_WAIT x
    // 64 = 1024 cycles; then SS with the helper off, and lock LOCK_CNT cycles later
    base = 1.0;
    fll_length(waited, k, t0);
    wait_state(4'd5, 400, waited);
    ok = (k >= TB_GW) && (k <= TB_GW + 16) && t0 == 0 && waited >= 32 && waited <= 40;
    report("top_fll_ends_on_capture", ok,
           $sformatf("FLL for %0d clk cycles (%0d with fll_en high and ss_en low), lock %0d cycles after SS",
                     k, t0, waited));

    // ss_win held high in FLL (a beat slower than the window, or the two pumps balancing off the
    // window): FLL ends after NEAR_CNT = 32 cycles of it
    base = 1.0;
    force_out = 1'b1;
    fll_length(waited, k, t0);
    force_out = 1'b0;
    ok = (waited < 4000) && (k >= 32) && (k <= 32 + 8) && tv[13] == 8'd4;
    wait_state(4'd5, 400, waited);
    ok = ok && waited < 400;
    report("top_fll_ends_near", ok, $sformatf("FLL for %0d clk cycles with ss_win high, then STATE 4; lock %0d cycles later",
                                              k, waited));

    // neither a capture nor a long high run (chatter: one high cycle in 20): FLL lasts its bound,
    // FLL_WAIT x 64 clk cycles counted while fll_en is high (1024 at the reset value 16)
    base = 1.0;
    chatter = 1'b1;
    fll_length(waited, k, t0);
    chatter = 1'b0;
    ok = (waited < 4000) && (k >= 1024) && (k <= 1024 + 8) && tv[13] == 8'd4;
    report("top_fll_wait_bound", ok, $sformatf("FLL for %0d clk cycles with ss_win high one cycle in 20, then STATE %0d",
                                               k, tv[13]));

    // lock only after LOCK_CNT consecutive lows: with chatter no lock in 3000 cycles
    base = 1.0;
    chatter = 1'b1;
    top_reset();
    wait_state(4'd4, 4000, waited);  // SS
    k = 0;
    t0 = 0;
    while (k < 3000) begin
      @(negedge cclk);
      if (t_lock) t0 = t0 + 1;
      k = k + 1;
    end
    chatter = 1'b0;
    wait_state(4'd5, 200, waited);
    report("top_lock_needs_consecutive_lows", t0 == 0 && waited < 200,
           $sformatf("%0d locked cycles with ss_win high one cycle in 20; lock %0d cycles after it stopped",
                     t0, waited));

    // an excursion in the first LOL_BLANK = 128 clk cycles after the shut-off is no loss of lock;
    // the same excursion after them is (LOL_CNT = 56; the second excursion is 62 cycles)
    base = 1.0;
    top_reset();
    wait_state(4'd5, 8000, waited);
    repeat (5) @(negedge cclk);
    force_out = 1'b1;
    repeat (60) @(negedge cclk);
    force_out = 1'b0;
    repeat (10) @(negedge cclk);
    v = {6'd0, t_lock, t_lol};
    repeat (200) @(negedge cclk);
    force_out = 1'b1;
    repeat (62) @(negedge cclk);
    force_out = 1'b0;
    ok = (waited < 8000) && v == 8'b10 && !t_lock && t_lol;
    report("top_lol_blank_after_shutoff", ok,
           $sformatf("60 cycles out of the window from 5 cycles after lock: lock %b lol %b; 62 cycles at 275 (LOL_CNT 56): lock %b lol %b",
                     v[1], v[0], t_lock, t_lol));

    // the loss-of-lock score (LOL_CNT 56: 112 half reads, + 2 a read out, - 1 a read in): ss_win
    // out 2 reads in every 3 (never more than 2 in a row) is a loss of lock within about 112 reads;
    // out 1 read in every 3 never is (the score stays at 2 or under) in 1500 cycles
    base = 1.0;
    rel_step = 0.0093;
    top_reset();
    wait_state(4'd5, 8000, waited);
    repeat (1100) @(negedge cclk);
    pat_len = 3;
    pat_out = 1;
    pat_on = 1'b1;
    k = 0;
    t0 = 0;
    while (k < 1500) begin
      @(negedge cclk);
      if (!t_lock) t0 = t0 + 1;
      k = k + 1;
    end
    v = {6'd0, t_lock, t_lol};
    pat_out = 2;
    k = 0;
    while (t_lock && k < 1000) begin
      @(negedge cclk);
      k = k + 1;
    end
    pat_on = 1'b0;
    repeat (3) @(negedge cclk);
    ok = (waited < 8000) && t0 == 0 && v == 8'b10 && t_lol && k >= 100 && k <= 125;
    report("top_lol_score", ok,
           $sformatf("out 1 read in 3 for 1500 cycles: %0d cycles unlocked, lock %b lol %b; out 2 in 3: lock fell after %0d cycles, lol %b",
                     t0, v[1], v[0], k, t_lol));

    // the helper's order on the way down, FLL to IDLE: run low while fll_en is high, then a
    // restart while fll_en is high: fll_en falls first, div_en GAP + 1 = 4 clk cycles later on run
    // low, and not at all on the restart (SEARCH follows at once and needs the dividers)
    base = 1.0;
    force_out = 1'b1;  // FLL ends on near after 32 cycles: enough to write CTRL in it
    top_reset();
    wait_fll_on(waited);
    @(negedge cclk);
    t_addr = 4'd0; t_wdata = 8'h10; t_we = 1'b1;  // run low
    @(negedge cclk);
    t_we = 1'b0;
    k = 0;
    cnt = -1;
    t0 = -1;
    v = {7'd0, t_fll_en};
    while (k < 20) begin
      if (cnt < 0 && !t_fll_en) cnt = k;
      if (t0 < 0 && !t_div_en) t0 = k;
      @(negedge cclk);
      k = k + 1;
    end
    snap_t();
    ok = (waited < 4000) && v[0] && cnt >= 0 && t0 - cnt == 4 && tv[13] == 8'd0 && !t_fll_en && !t_div_en;
    report("top_fll_to_idle_run_low", ok, $sformatf("fll_en %b at the write; fll_en fell %0d, div_en %0d clk cycles after it; STATE %0d",
                                                     v[0], cnt, t0, tv[13]));
    twrite(4'd0, 8'h11);  // run again
    wait_fll_on(waited);
    v = {7'd0, t_fll_en};
    @(negedge cclk);
    t_addr = 4'd0; t_wdata = 8'h13; t_we = 1'b1;  // restart
    @(negedge cclk);
    t_we = 1'b0;
    k = 0;
    cnt = -1;
    t0 = 0;
    while (k < 20) begin
      if (cnt < 0 && !t_fll_en) cnt = k;
      if (!t_div_en) t0 = t0 + 1;
      @(negedge cclk);
      k = k + 1;
    end
    snap_t();
    force_out = 1'b0;
    ok = (waited < 4000) && v[0] && cnt >= 0 && t0 == 0 && tv[13] == 8'd1 && t_div_en && !t_fll_en;
    report("top_fll_to_idle_restart", ok, $sformatf("fll_en %b at the write; fll_en fell %0d clk cycles after it, div_en low for %0d cycles; STATE %0d",
                                                     v[0], cnt, t0, tv[13]));

    // the reset order: rst_n low with fll_en held high (forced) must not clear div_en (its clear
    // waits for fll_en low: the helper PFD is never enabled with the dividers stopped); released,
    // the reset clears fll_en on the next clk edge and div_en with it. A plain reset in FLL clears
    // both within one time unit, before any clock edge.
`ifndef GATE
    base = 1.0;
    force_out = 1'b1;
    top_reset();
    wait_fll_on(waited);
    v = {6'd0, t_fll_en, t_div_en};
    force u_top.u_seq.fll_en = 1'b1;
    #100 t_rst_n = 1'b0;
    #10;
    st = {6'd0, t_fll_en, t_div_en};
    release u_top.u_seq.fll_en;
    repeat (2) @(negedge cclk);
    ok = (waited < 4000) && v == 8'b11 && st == 8'b11 && !t_fll_en && !t_div_en;
    t_rst_n = 1'b1;
    wait_fll_on(waited);
    #100 t_rst_n = 1'b0;
    #1;
    ok = ok && t_fll_en == 1'b0 && t_div_en == 1'b0;
    force_out = 1'b0;
    trim_table_text = $sformatf("in FLL fll_en %b div_en %b; reset with fll_en held high: div_en %b; released: fll_en %b div_en %b",
                                v[1], v[0], st[0], t_fll_en, t_div_en);
    t_rst_n = 1'b1;
`else
    ok = 1'b1;
    trim_table_text = "not run on the netlist (it forces the sequencer's fll_en flip-flop)";
`endif
    report("top_reset_order", ok, trim_table_text);

    // the acquisition time-out: ss_win never in the window, so FLL (near) and SS (its 96 cycles)
    // take turns; 4096 clk cycles of them after the search: FAIL with STATE[4], hold high, the
    // helper and the detector off; a restart clears STATE[4]
    base = 1.0;
    force_out = 1'b1;
    top_reset();
    wait_state(4'd3, 4000, waited);
    wait_state(4'd2, 6000, k);
    repeat (2) @(negedge cclk);
    snap_t();
    v = tv[13];
    ok = (waited < 4000) && k >= 4096 - 8 && k <= 4096 + 8 && v == 8'h12 && t_hold && !t_fll_en &&
         !t_ss_en && !t_lock && !bitof(tv[8], 2);
    twrite(4'd0, 8'h13);
    repeat (3) @(negedge cclk);
    snap_t();
    ok = ok && !bitof(tv[13], 4);
    force_out = 1'b0;
    report("top_acq_timeout", ok, $sformatf("FAIL %0d clk cycles after FLL began, STATE %h, STATUS %b; after a restart STATE %h",
                                            k, v, tv[8], tv[13]));

    // the frequency gate: a held phase at a harmonic (31 and 33 fref), at an aliased read (32.25
    // fref: the read, every fourth decision, sees one phase; 31.875 fref: it sees two phases half
    // a cycle apart, which |sin| reads alike) and past the gate's tolerance (3.2 counts of 1024
    // out) declares neither capture nor lock; one count out (0.1 %) locks
    fgate_case("top_fgate_harmonic_31_refused", 31.0 / 32.0, 1'b0);
    fgate_case("top_fgate_harmonic_33_refused", 33.0 / 32.0, 1'b0);
    fgate_case("top_fgate_alias_32q_refused", 32.25 / 32.0, 1'b0);
    fgate_case("top_fgate_alias_32e_refused", 31.875 / 32.0, 1'b0);
    fgate_case("top_fgate_3_counts_refused", 1.0 - 3.2 / 1024.0, 1'b0);
    fgate_case("top_fgate_1_count_accepted", 1.0 + 1.0 / 1024.0, 1'b1);

    // lock, shut-off, trim (a band step of 0.85 % a code)
    base = 1.0;
    rel_step = 0.0085;
    top_reset();
    wait_state(4'd5, 8000, waited);
    repeat (10) @(negedge cclk);
    snap_t();
    ok = (waited < 8000) && t_lock && bitof(tv[8], 0) && !t_fll_en && !t_div_en && t_ss_en && !t_hold;
    report("top_lock_and_helper_off", ok,
           $sformatf("after %0d clk cycles: lock %b, STATUS %b, fll_en %b, div_en %b, ss_en %b, hold %b",
                     waited, t_lock, tv[8], t_fll_en, t_div_en, t_ss_en, t_hold));
    // the trim after lock: still at the acquisition code and not trimmed 10 cycles after lock;
    // TRIM starts LOL_BLANK = 128 clk cycles after the shut-off (which follows lock by 1 to 2
    // cycles), then one code every 16 clk cycles from the acquisition code to the target
    st = {t_ptrim, 3'd0, bitof(tv[8], 4)};
    wait_state(4'd6, 200, waited);
    t0 = waited;
    k = 0;
    cnt = 0;
    v = {4'h0, t_ptrim};
    snap_t();
    while (!bitof(tv[8], 4) && k < 2000) begin
      @(negedge cclk);
      if ({4'h0, t_ptrim} != v) cnt = cnt + 1;
      v = {4'h0, t_ptrim};
      k = k + 1;
      snap_t();
    end
    // expected step: counts per code = 4W * base * rel_step = 512 * 0.0085 = 4.35
    v = tv[14];
    waited = (t_ptrim > TB_ACQ) ? t_ptrim - TB_ACQ : TB_ACQ - t_ptrim;  // codes moved
    ok = bitof(tv[8], 4) && (v == 8'd4 || v == 8'd5) && ptrim_fast_moves == 0 && t_ptrim == tv[10];
    // the final band (7, nearest the target) is below TRIM_BAND: code TB_CODE
    ok = ok && t_ptrim == code_for(t_bank) && !bitof(tv[8], 5);
    ok = ok && st[7:4] == TB_ACQ && !st[0] && t0 >= 115 && t0 <= 125 && cnt == waited &&
         k >= 16 * waited && k <= 16 * waited + 3;
    report("top_trim", ok, $sformatf("10 cycles after lock ptrim %0d, trim_done %b; TRIM %0d cycles later; STEP %0d, ptrim %0d after %0d moves in %0d clk cycles, STATUS %b, %0d fast moves",
                                     st[7:4], st[0], t0, v, t_ptrim, cnt, k, tv[8], ptrim_fast_moves));
    // loss of lock: ss_win held high, more than WATCH = 1024 clk cycles after the shut-off
    repeat (1100) @(negedge cclk);
    force_out = 1'b1;
    k = 0;
    while (t_lock && k < 200) begin
      @(negedge cclk);
      k = k + 1;
    end
    lol_cycles = k;
    repeat (8) @(negedge cclk);
    snap_t();
    // LOL_CNT = 56 reads out in a row (the score 112), two synchroniser cycles, one for lock
    ok = !t_lock && t_lol && t_div_en && t_fll_en && t_ss_en && tv[15] == 8'd1 &&
         tv[13] == 8'd3 && lol_cycles >= 56 && lol_cycles <= 60;
    report("top_loss_of_lock", ok, $sformatf("lock fell after %0d cycles; lol %b div_en %b fll_en %b ss_en %b LOL_EVENTS %0d",
                                             lol_cycles, t_lol, t_div_en, t_fll_en, t_ss_en, tv[15]));
    force_out = 1'b0;
    wait_state(4'd5, 4000, waited);
    twrite(4'd8, 8'h02);
    snap_t();
    repeat (20) @(negedge cclk);
    snap_t();
    // relocked (lock pin and STATUS.lol before the clear), then lol cleared, lock kept
    ok = waited < 4000 && t_lock && bitof(tv[8], 0) && !t_lol && !bitof(tv[8], 1) && !t_div_en &&
         !bitof(tv[8], 7) && tv[15] == 8'd1;
    report("top_relock_and_lol_clear", ok, $sformatf("relocked after %0d cycles; after the clear: lock %b lol %b div_en %b, STATUS %b, LOL_EVENTS %0d",
                                                     waited, t_lock, t_lol, t_div_en, tv[8], tv[15]));
    // a loss of lock soon after the shut-off (300 cycles, inside WATCH): auto_keep, and the next
    // lock keeps the dividers on
    twrite(4'd0, 8'h13);  // run, restart, trim_en
    repeat (3) @(negedge cclk);
    wait_state(4'd5, 8000, waited);
    repeat (300) @(negedge cclk);
    force_out = 1'b1;
    repeat (62) @(negedge cclk);
    force_out = 1'b0;
    wait_state(4'd5, 4000, waited);
    repeat (200) @(negedge cclk);
    snap_t();
    ok = t_lock && t_div_en && !t_fll_en && bitof(tv[8], 7) && tv[15] == 8'd2;
    v = tv[8];
    st = {5'd0, t_lock, t_div_en, t_fll_en};
    t0 = tv[15];
    twrite(4'd0, 8'h13);
    repeat (3) @(negedge cclk);
    snap_t();
    ok = ok && !bitof(tv[8], 7);
    report("top_auto_keep_after_early_lol", ok,
           $sformatf("relocked after %0d cycles: lock %b div_en %b fll_en %b STATUS %b LOL_EVENTS %0d; after a restart STATUS %b",
                     waited, st[2], st[1], st[0], v, t0, tv[8]));
    // keep_div: div_en stays on in lock
    twrite(4'd0, 8'h33);  // run, restart, trim_en, keep_div
    repeat (3) @(negedge cclk);
    wait_state(4'd5, 8000, waited);
    repeat (10) @(negedge cclk);
    report("top_keep_div", t_lock && t_div_en && !t_fll_en,
           $sformatf("lock %b div_en %b fll_en %b", t_lock, t_div_en, t_fll_en));
    // bank override: no search
    twrite(4'd1, 8'd3);
    twrite(4'd0, 8'h17);  // run, restart, ovr_bank, trim_en
    repeat (3) @(negedge cclk);
    wait_state(4'd3, 200, waited);
    snap_t();
    st = tv[8];
    report("top_bank_override", t_bank == 4'd3 && waited >= 125 && waited < 135 && !st[3],
           $sformatf("bank %0d, FLL after %0d clk cycles of hold, STATE %0d, STATUS %b", t_bank, waited, tv[13], st));
    // a top band (band 1 after the fifth window): code TB_CODE - 1; a steeper step on a middle band:
    // TB_CODE; bands that do not step (every count alike): trim_sat, the code stays PTRIM_OVR
    trim_case("top_trim_top_band", 0.0093, 0.945, 1'b0);
    trim_case("top_trim_steeper_step", 0.0110, 1.0, 1'b0);
    trim_case("top_trim_no_step", 0.0, 1.0, 1'b1);
    // PTRIM_OVR written after reset (a code far from the acquisition code's default) is the code
    // that FLL and SS run with and lock is declared at (the monitor above checks every cycle);
    // the trim after lock then moves from it
    rel_step = 0.0085;
    base = 1.0;
    top_reset();
    acq_expect = (TB_ACQ > 4'd7) ? 4'd2 : 4'd13;
    repeat (3) @(negedge cclk);
    twrite(4'd2, {4'h0, acq_expect});
    wait_state(4'd5, 8000, waited);
    v = {4'h0, t_ptrim};
    k = 0;
    snap_t();
    while (!bitof(tv[8], 4) && k < 3000) begin
      @(negedge cclk);
      k = k + 1;
      snap_t();
    end
    ok = (waited < 8000) && v == {4'h0, acq_expect} && bitof(tv[8], 4) && t_ptrim == code_for(t_bank) &&
         k >= 128 + 16 * ((acq_expect > t_ptrim) ? acq_expect - t_ptrim : t_ptrim - acq_expect);
    report("top_acq_from_ptrim_ovr", ok,
           $sformatf("PTRIM_OVR %0d written: ptrim %0d at lock, then %0d after the trim, %0d clk cycles from lock to trim_done",
                     acq_expect, v, t_ptrim, k));
    acq_expect = TB_ACQ;
    rel_step = 0.0093;
    base = 1.0;
    top_reset();
    // run low: everything off
    wait_state(4'd4, 2000, waited);
    twrite(4'd0, 8'h00);
    repeat (10) @(negedge cclk);
    snap_t();
    report("top_run_low", !t_fll_en && !t_div_en && !t_ss_en && t_hold && !t_lock &&
           tv[13] == 8'd0, $sformatf("STATE %0d", tv[13]));
`ifndef GATE
    ok = (u_top.u_trim.TRIM_CODE == TB_CODE) && (u_top.u_trim.TRIM_CODE_LOW == TB_CODE_LOW) &&
         (u_top.u_regs.TRIM_BAND_INIT == TB_BAND);
    trim_table_text = $sformatf("nossclk_trim's TRIM_CODE %0d and TRIM_CODE_LOW %0d, nossclk_regs's TRIM_BAND_INIT %0d; the bench's %0d, %0d and %0d",
                                u_top.u_trim.TRIM_CODE, u_top.u_trim.TRIM_CODE_LOW, u_top.u_regs.TRIM_BAND_INIT,
                                TB_CODE, TB_CODE_LOW, TB_BAND);
`else
    ok = 1'b1;
    trim_table_text = "not read on the netlist (no parameters there; regs_reset_values and the trim cases check the codes)";
`endif
    report("trim_code_matches", ok, trim_table_text);
    report("top_acquisition_code", acq_bad == 0 && acq_cycles > 1000 && acq_locks >= 6 &&
           ptrim_moves_locked == 0,
           $sformatf("%0d clk cycles of FLL and SS before a first lock, %0d first locks: %0d cycles or locks with ptrim not PTRIM_OVR (acquisition code %0d); %0d ptrim changes in LOCKED",
                     acq_cycles, acq_locks, acq_bad, TB_ACQ, ptrim_moves_locked));
`ifndef GATE
    ok = (u_top.PTRIM_ACQ == TB_ACQ) && (u_top.u_trim.PTRIM_ACQ == TB_ACQ) &&
         (u_top.u_regs.PTRIM_ACQ == TB_ACQ);
    trim_table_text = $sformatf("nossclk_ctrl's PTRIM_ACQ %0d (nossclk_trim's %0d, nossclk_regs's %0d), the bench's %0d",
                                u_top.PTRIM_ACQ, u_top.u_trim.PTRIM_ACQ, u_top.u_regs.PTRIM_ACQ, TB_ACQ);
`else
    ok = 1'b1;
    trim_table_text = "not read on the netlist (no parameters there; regs_reset_values, top_trim and top_acquisition_code check the code)";
`endif
    report("acq_code_matches", ok, trim_table_text);
    report("top_helper_order", order_bad == 0,
           $sformatf("%0d helper-order violations in the whole top run (fll_en high with div_en low, or under 2 clk cycles between their edges)",
                     order_bad));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
