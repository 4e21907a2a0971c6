// nossclk_lockdet: lock and loss-of-lock detection from the lock comparator's ss_win
//
// ss_win is 1 while the held phase error is outside the lock window. It changes on reference
// edges, asynchronous to clk's phase, so it is retimed by a two-flop synchroniser (reset value 1:
// out of the window). A clk cycle is four reference cycles, so the comparator is read at every
// fourth decision. Three counters of the synchronised value:
//   low_run  (8 bits, saturating) counts consecutive clk cycles with ss_win low; any high cycle
//            clears it. It runs only while en_lock (the sequencer's SS state with fll_en low) or
//            en_fll (its FLL state, with the helper and the sub-sampling loop both on), and is
//            cleared otherwise.
//            lock_ok = en_lock && freq_ok && low_run >= LOCK_CNT (a LOCK_CNT of 0 counts as 1):
//            the lock.
//            capture = en_fll && freq_ok && low_run >= CAPTURE_CNT: the sub-sampling loop has
//            the phase in FLL; the sequencer then leaves FLL for SS, which counts LOCK_CNT afresh with the
//            helper off (the count restarts since neither enable is high for a cycle between).
//            freq_ok (nossclk_fgate: the last count of fb_clk in FLL or SS was 32 fref's, within
//            0.2 %) keeps a phase held at a harmonic, or a beat whose reads alias to a still
//            phase, from reading as a capture or a lock (docs/notes/logic-false-lock-frequency-
//            gate.md); low_run counts without it, so a capture or lock comes at the first verdict
//            once the run is long enough.
//   high_run (8 bits, saturating) counts consecutive cycles with ss_win high, only while en_fll.
//            near = en_fll && high_run >= NEAR_CNT: in FLL a long run of ss_win high means the
//            held error is beating slower than about 1 MHz, or the helper is holding the phase
//            off the lock window against the sub-sampling loop. (ss_win is high for 0.4 to 0.7 of
//            each half period 1/(2 df) of the beat, by the corner's window, so a run of 32 cycles,
//            0.41 us, needs df under 0.5 to 0.9 MHz.)
//   out_score (9 bits, in half reads, saturating at 511) is the loss-of-lock score, kept while
//            en_lol (LOCKED or TRIM after the shut-off's blank) and cleared otherwise: + 2 for each
//            read out of the window, - 1 for each read in it (floored at 0), so it is the reads
//            out of the window less half the reads in it since the last time it was 0.
// and the excursion chain, kept while en_lol and cleared otherwise:
//   deb_out  the window state debounced: high after 2 reads out in a row, low after 2 in;
//   gap      (6 bits, saturating) the reads in the window since deb_out last fell;
//   returns  (2 bits, saturating) the rises of deb_out, each after a gap of SLIP_GAP reads or less
//            (a longer gap restarts the count at 0).
// lol_det = en_lol && (out_score >= 2 LOL_CNT (a LOL_CNT of 0 counts as 1) || returns >= SLIP_CNT):
// LOL_CNT reads out of the window in a row declare a loss of lock, so does a longer stretch with
// more than a third of its reads out, and so do three excursions out of the window in a row.
// Why (the loop model's answer, `nossclk_model kick`, with the logic's outputs held from the kick
// on, on CI's block runs of commit 575c2ff, tests/cases/model/params_{typ,slow,fast}.txt, the
// model's comparator about the held zero (docs/notes/model-lock-window-edges.md);
// docs/notes/logic-lol-score.md, attempts 1 to 3):
//   - a disturbance the loop absorbs (no cycle slip) is one excursion out of the window: over the
//     kick table's 184 such kicks it kept the comparator out for up to 35 reads in a row (fast,
//     3 MHz for 500 ns) and scored up to 99 half reads (typ, 4 MHz for 300 ns; attempt 2's
//     figures). The score's 112 rides them (LOL_CNT 56: 1.13 times the largest, 0.72 us of solid
//     reads out).
//   - a cycle slip takes the phase through the half cycle, where |sin| is small too and the
//     comparator reads in the window: one slip reads out, in, out, in, out (three excursions with
//     short gaps), and a slow beat repeats that. The score alone, which needs a third of the
//     reads out, raised 72 of the table's 81 offsets of 10 us that slip during the offset before
//     its end: not those that slip 1 to 30 cycles and hold again (typ +5, -3.5, -4 MHz; slow +7,
//     +10, +15, -4 MHz; fast -7 MHz), nor the pull-in onto 33 fref of +300 MHz at fast (a
//     harmonic lock, in the window from 0.57 us on). With the chain all 81 rise, those 9 0.31 to
//     2.29 us into the offset.
//   - a fast beat alternates within a few reads (and aliases: one read every fourth decision),
//     which the debounce merges; the score catches those. All 81 offsets of 10 us that slip rise
//     in them (attempt 3: 0.18 to 3.36 us in at typ, 0.30 to 7.95 at slow, 0.27 to 1.55 at fast).
//   - the debounce (2 reads out, 2 in; attempt 3, was 3 out) keeps single reads of a comparator
//     deciding near the window's edge from making excursions. At slow the window's thresholds
//     stand at 0.83 to 0.88 of the held peak, so it holds about two thirds of the cycle's phases:
//     the score gains 0.03 half reads a read in a beat, and a slip's excursions out last about 2
//     reads, which a 3-read debounce merged away (slow -7 MHz for 10 us slipped 176 cycles
//     unraised); with 2 they rise 0.31 us into it. One read in still ends no excursion (a 1-read
//     end raised fast -7 MHz for 100 ns, no slip, after its end). SLIP_GAP 32 reads (0.41 us) is
//     over the longest gap across the half cycle seen in a slip (11 reads, slow) and under the
//     3 us between the start and end of a kick held that long.
//   Left (the listed misses of model/bench.cpp, 23): a slip in a kick of 100 to 300 ns (one, or
//   two in slow -7 and fast 7 MHz for 300 ns) is raised after the kick's end or not at all: from
//   the comparator alone it reads like a kick that takes the phase near the half cycle and back,
//   and at fast the read in across the half cycle is a single one, which ends no excursion.

module nossclk_lockdet #(
    parameter int CAPTURE_CNT = 32,  // clk cycles of ss_win low that end FLL (see nossclk_seq)
    parameter int NEAR_CNT    = 32,  // clk cycles of ss_win high that end FLL (see nossclk_seq)
    parameter int SLIP_GAP    = 32,  // the longest gap in the window (reads) that chains two excursions
    parameter int SLIP_CNT    = 2    // returns out of the window, each after a gap of SLIP_GAP or less
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ss_win,     // asynchronous
    input  logic [7:0] lock_cnt,
    input  logic [7:0] lol_cnt,
    input  logic       en_lock,
    input  logic       en_lol,
    input  logic       en_fll,
    input  logic       freq_ok,    // nossclk_fgate: fvco within its tolerance of 32 fref
    output logic       lock_ok,
    output logic       lol_det,
    output logic       capture,
    output logic       near
);
  logic       win_s;
  logic [7:0] low_run, high_run;
  logic [8:0] out_score;
  logic [7:0] lock_need, lol_need;
  // the excursion chain (loss of lock by cycle slips): the window state debounced over two reads
  // (deb_pend counts to 1 only since attempt 3: its upper bit stays 0),
  // the reads in the window since it last went in, and the returns out of it after a short gap
  logic       deb_out;
  logic [1:0] deb_pend;
  logic [5:0] gap;
  logic [1:0] returns;

  nossclk_sync2 #(.RESET_VAL(1'b1)) u_sync_win (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (ss_win),
      .q    (win_s)
  );

  assign lock_need = (lock_cnt == 8'd0) ? 8'd1 : lock_cnt;
  assign lol_need  = (lol_cnt == 8'd0) ? 8'd1 : lol_cnt;
  assign lock_ok   = en_lock && freq_ok && (low_run >= lock_need);
  assign lol_det   = en_lol && ((out_score >= {lol_need, 1'b0}) || (returns >= 2'(SLIP_CNT)));
  assign capture   = en_fll && freq_ok && (low_run >= 8'(CAPTURE_CNT));
  assign near      = en_fll && (high_run >= 8'(NEAR_CNT));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_run   <= '0;
      high_run  <= '0;
      out_score <= '0;
    end else begin
      if (!(en_lock || en_fll) || win_s) low_run <= '0;
      else if (low_run != 8'hFF) low_run <= low_run + 8'd1;
      if (!en_fll || !win_s) high_run <= '0;
      else if (high_run != 8'hFF) high_run <= high_run + 8'd1;
      if (!en_lol) out_score <= '0;
      else if (win_s) out_score <= (out_score >= 9'd510) ? 9'd511 : out_score + 9'd2;
      else if (out_score != 9'd0) out_score <= out_score - 9'd1;
    end
  end

  // the excursion chain: deb_out goes high once two reads in a row are out of the window and
  // low once two in a row are in it; gap counts from 2 (those two reads) while deb_out is low and
  // saturates at 63 (it starts saturated: the loop was in the window when loss of lock came to be
  // looked for); each rise of deb_out is a return out of the window, counted after a gap of
  // SLIP_GAP reads or less, and the count restarts at 0 after a longer one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      deb_out  <= 1'b0;
      deb_pend <= '0;
      gap      <= '1;
      returns  <= '0;
    end else if (!en_lol) begin
      deb_out  <= 1'b0;
      deb_pend <= '0;
      gap      <= '1;
      returns  <= '0;
    end else if (win_s == deb_out) begin
      deb_pend <= '0;
      if (!deb_out && gap != 6'h3F) gap <= gap + 6'd1;
    end else if (deb_pend != 2'd1) begin
      deb_pend <= deb_pend + 2'd1;
    end else begin
      deb_pend <= '0;
      deb_out  <= win_s;
      if (!win_s) gap <= 6'd2;
      else if (gap <= 6'(SLIP_GAP)) returns <= (returns == 2'd3) ? 2'd3 : returns + 2'd1;
      else returns <= '0;
    end
  end
endmodule
