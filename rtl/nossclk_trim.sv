// nossclk_trim: pulse-width trim of the loop gain, from the band step the bank search measured
//
// What it measures: the oscillator's band step, in counts per bank code, as the least-squares
// slope of count against code over the search's windows (4, or 5 when band 0 was counted too).
// Why: on one tank df = -(f/2) dC/C, so the band step (df per code: the bank's cap_cmim unit) and
// the oscillator gain Kvco (df per volt of ctl: the sg13_hv MOS varactor's dC/dV) both go as f^3
// and both fall as the tank's total capacitance rises; the band step is the oscillator-gain proxy
// that the logic can count. It follows Kvco from band to band and with the tank's total
// capacitance, but not the varactor's own process spread against the cap_cmim unit. The loop gain
// goes as Kvco times the pump pulse width, so a larger step wants a narrower pulse (a lower code).
// Algorithm:
//   1. During the search: n, sum(x), sum(x^2), sum(y), sum(xy) over the windows (x code, y count).
//   2. After the search: num = n*sum(xy) - sum(x)*sum(y), den = n*sum(x^2) - sum(x)^2; the step
//      is -num/den (counts fall as the code rises), computed with 4 fraction bits by a restoring
//      divider, one quotient bit a clk cycle (DW cycles). STEP = integer part, saturating at 255.
//      The products (x*y at each window, then the four of num and den) share one serial
//      shift-and-add multiplier, 7 clk cycles a product; all of it takes under 70 clk cycles after
//      the search, long before the trim needs it (after lock and LOL_BLANK: at least
//      CAPTURE_CNT + LOCK_CNT + LOL_BLANK clk cycles after the search).
//   3. The step relative to the target count 4W, in units of 2^-13 (W-independent):
//      s_norm = step16 * 2^(7 - log2w), where step16 is the step times 16.
//   4. A TABLE LOOKUP, not a formula: index = s_norm/4 - TRIM_K (TRIM_K is the register of the
//      same name, the index base; one index is 4/8192 = 0.049 % of fvco per code), clamped to
//      0..15; the target code is TRIM_TABLE[index]. A clamped index (a step outside the table's
//      range) or a step that is not negative flags trim_sat.
//   5. AFTER LOCK ONLY (go high: the sequencer's TRIM state, entered from LOCKED once the
//      helper's shut-off is LOL_BLANK clk cycles old): ptrim moves one code every MOVE_CYCLES clk
//      cycles toward the target; trim_done when it is there. Until the trim starts ptrim follows
//      PTRIM_OVR, whose reset value is the acquisition code PTRIM_ACQ: the bank search, the
//      helper loop (FLL) and the sub-sampling loop's acquisition (SS) all run at that fixed code.
//   When and why: the trim sets the loop gain for the locked loop (its bandwidth and phase margin,
//   so its jitter), which is what the band step predicts; acquisition wants something else, the
//   sub-sampling loop's pull-in of the frequency error the helper leaves, which grows with the
//   pulse width, so it runs at a fixed code chosen by the loop model for the best worst-case
//   cold lock over the corners, the same whatever the step reads. Lock is declared at that code
//   and the trim (excluded from the cold-lock time) moves from it afterwards. One code every
//   MOVE_CYCLES clk cycles (16, about 0.2 us) scales the pump's charge per cycle in small steps
//   and leaves its zero (the locked phase) where it is: the gain changes, not the phase the loop
//   holds. A loss of lock during the trim is still detected (LOL_CNT) and sends the loop back to
//   FLL at the code reached; the trim finishes after the relock.
// Error budget of the measured step (W = 128, so 4W = 512 counts and one band is about 5 counts):
//   count quantisation +-1 count a window: with the search's code spread (sum (x - mean)^2 >= 9
//   for four trials) the slope's error is about 0.1 count per code, 2 % of the step; the band
//   steps' own spread over the 4 to 8 codes that the fit spans (the f^3 law and the binary bank's
//   step errors) is averaged, not resolved: up to about 10 % between the fitted step and the final
//   band's own; the table's index quantisation is 0.049 % of fvco a code, about 5 % of the step.
//   Not measured at all: the detector gain (sampler and pump) and the varactor's own spread
//   against the bank's unit capacitor, which the step does not see.
// The default TRIM_TABLE below and the reset value of TRIM_K (12, in nossclk_regs) are the loop
// model's choice (`nossclk_model trim`, `trim-table` and `run`) from the block runs of the current
// circuits at typ, slow and fast (benches/blockruns.sh, recorded in tests/cases/model/params_*.txt
// from the runs of the tree with the filter at 6 kohm, 40 pF and 3 pF, and kss read from a sweep
// of the phase up and back down). The band step, about 0.84 % of fvco a code, hardly tells the
// corners apart, and the detector's gain, which it does not see, is about twice as high at fast as
// at typ: a table that rises with the step where fast's search lands (index 3 at its reference)
// and falls where typ's and slow's do (5 and 7) cannot also fall with the step everywhere. The
// table is flat at code 7 over indices 2 to 6, where the three corners' searches land over most
// of the reference range, and follows tau ~ 1/step outside (one code about 7 % of tau). The model
// gives code 7: 3.19 MHz and 59.5 deg at typ and 4.47 MHz and 59.8 deg at fast; slow's search lands
// on index 7, code 6: 3.66 MHz and 59.7 deg. The entries, index 0 to 15: 9, 8, 7, 7, 7, 7, 7, 6, 5,
// 4, 3, 2, 1, 0, 0, 0 (never rising with the index). fast's margin is the thinnest: code 8 takes it
// to 4.93 MHz, near the row's 5 MHz (`nossclk_model trim`). It is a lookup fitted to three
// corners' block runs, not a law (`nossclk_model trim-table`).
module nossclk_trim #(
    parameter int          CW          = 14,
    parameter int          MOVE_CYCLES = 16,
    parameter logic [3:0]  PTRIM_ACQ,         // PTRIM_OVR's reset value (no default: the top sets it)
    // entry i is TRIM_TABLE[4*i+3 : 4*i] (see above): 9,8,7,7,7,7,7,6,5,4,3,2,1,0,0,0
    parameter logic [63:0] TRIM_TABLE  = 64'h0001_2345_6777_7789
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          clear,       // one pulse at each start: forget the fit and the trim
    input  logic          pt_valid,    // at most one every 8 clk cycles (the search's settle)
    input  logic [3:0]    pt_code,
    input  logic [CW-1:0] pt_count,
    input  logic          calc,        // one pulse after the search: fit the step
    input  logic [3:0]    log2w,       // the search's window (held from its start)
    input  logic [7:0]    trim_k,
    input  logic [3:0]    ptrim_ovr,
    input  logic          go,          // the sequencer's TRIM state (after lock)
    output logic [3:0]    ptrim_q,
    output logic [7:0]    step,        // counts per code, saturating at 255
    output logic          trim_ready,  // the step is fitted and the target set from it
    output logic          trim_done,
    output logic          trim_sat
);
  localparam int AW = 22;  // multiplicand: sum(xy) is the widest (<= 5*15*(2^14-1))
  localparam int PW = 25;  // product: every product here is below 2^25 (at most 7 windows)
  localparam int DW = 30;  // dividend: -num (26 bits) times 16

  // ---- 1. sums over the windows ----
  logic [2:0]  n;
  logic [6:0]  sx;     // <= 5*15
  logic [10:0] sxx;    // <= 5*225
  logic [17:0] sy;     // <= 5*(2^14-1)
  logic [21:0] sxy;

  // ---- the serial multiplier: p = a * b, b's 7 bits from the top, one a clk cycle ----
  typedef enum logic [2:0] {
    A_IDLE,   // nothing to do
    A_XY,     // pt_code * pt_count, into sum(xy)
    A_NXY,    // n * sum(xy)
    A_XSY,    // sum(x) * sum(y)  -> num
    A_NXX,    // n * sum(x^2)
    A_XSX,    // sum(x) * sum(x)  -> den, then the divider
    A_DIV,    // -num*16 / den, one quotient bit a cycle
    A_POST    // the step, the index and the target
  } aphase_t;

  aphase_t          ph;
  logic [AW-1:0]    ma;
  logic [6:0]       mb;
  logic [2:0]       mcnt;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [PW-1:0]    prod;      // its top bit is shifted out
  /* verilator lint_on UNUSEDSIGNAL */
  logic [PW-1:0]    prod_next, p1;
  logic             calc_pending;
  logic signed [25:0] num;
  logic [13:0]      den;
  logic             step_valid;  // the fit is done (or found not to fall)
  logic             step_bad;    // the fit gave no falling step (no fb_clk, or fewer than 2 codes)
  logic [3:0]       target;      // the table's code for the fitted step

  assign prod_next = {prod[PW-2:0], 1'b0} + (mb[6] ? PW'(ma) : '0);

  // ---- the divider: {rem, dq} shifts left; quotient bits enter dq at the bottom ----
  logic [4:0]    div_cnt;
  logic [DW-1:0] dq;       // dividend, then quotient
  logic [13:0]   rem;
  logic [14:0]   rem_sh;
  logic          sub_ok;
  assign rem_sh = {rem, dq[DW-1]};
  assign sub_ok = rem_sh >= {1'b0, den};

  // ---- 3. and 4. normalised step, index, target (from the quotient, in A_POST) ----
  /* verilator lint_off UNUSEDSIGNAL */
  logic [DW+2:0] s_wide;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [13:0]   s_q4;     // s_norm / 4: the table's index unit
  logic signed [16:0] idx_raw;
  logic [3:0]    idx;
  logic          idx_clamped;

  assign s_wide = (log2w <= 4'd7) ? ({3'b000, dq} << (4'd7 - log2w))
                                  : ({3'b000, dq} >> (log2w - 4'd7));
  // s_norm / 4, saturating; s_wide's two lowest bits are below the table's resolution
  assign s_q4 = (|s_wide[DW+2:16]) ? 14'h3FFF : s_wide[15:2];
  assign idx_raw = $signed({3'b000, s_q4}) - $signed({9'b0, trim_k});
  assign idx_clamped = (idx_raw < 0) || (idx_raw > 17'sd15);
  assign idx = (idx_raw < 0) ? 4'd0 : (idx_raw > 17'sd15) ? 4'd15 : idx_raw[3:0];

  logic [3:0]  move_cnt;
  logic        started;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n            <= '0;
      sx           <= '0;
      sxx          <= '0;
      sy           <= '0;
      sxy          <= '0;
      ph           <= A_IDLE;
      ma           <= '0;
      mb           <= '0;
      mcnt         <= '0;
      prod         <= '0;
      p1           <= '0;
      calc_pending <= 1'b0;
      num          <= '0;
      den          <= '0;
      div_cnt      <= '0;
      dq           <= '0;
      rem          <= '0;
      step_bad     <= 1'b0;
      step_valid   <= 1'b0;
      step         <= '0;
      target       <= PTRIM_ACQ;
      trim_ready   <= 1'b0;
      trim_sat     <= 1'b0;
      trim_done    <= 1'b0;
      started      <= 1'b0;
      move_cnt     <= '0;
      ptrim_q      <= PTRIM_ACQ;
    end else if (clear) begin
      n            <= '0;
      sx           <= '0;
      sxx          <= '0;
      sy           <= '0;
      sxy          <= '0;
      ph           <= A_IDLE;
      calc_pending <= 1'b0;
      step_bad     <= 1'b0;
      step_valid   <= 1'b0;
      step         <= '0;
      trim_ready   <= 1'b0;
      trim_sat     <= 1'b0;
      trim_done    <= 1'b0;
      started      <= 1'b0;
      move_cnt     <= '0;
      ptrim_q      <= ptrim_ovr;
    end else begin
      // 1. sums (the product x*y goes through the multiplier)
      if (pt_valid && n != 3'd7) begin
        n    <= n + 3'd1;
        sx   <= sx + 7'(pt_code);
        sxx  <= sxx + 11'(pt_code * pt_code);
        sy   <= sy + 18'(pt_count);
        ma   <= AW'(pt_count);
        mb   <= {3'b000, pt_code};
        mcnt <= 3'd6;
        prod <= '0;
        ph   <= A_XY;
      end
      if (calc) begin
        calc_pending <= 1'b1;
        step_valid   <= 1'b0;
        trim_ready   <= 1'b0;
      end
      // 2. the fit
      case (ph)
        A_IDLE: begin
          if (calc_pending && !pt_valid) begin
            calc_pending <= 1'b0;
            ma   <= sxy;
            mb   <= {4'b0000, n};
            mcnt <= 3'd6;
            prod <= '0;
            ph   <= A_NXY;
          end
        end
        A_XY, A_NXY, A_XSY, A_NXX, A_XSX: begin
          if (!(pt_valid && n != 3'd7)) begin
            prod <= prod_next;
            mb   <= {mb[5:0], 1'b0};
            mcnt <= mcnt - 3'd1;
            if (mcnt == 3'd0) begin
              prod <= '0;
              mcnt <= 3'd6;
              case (ph)
                A_XY: begin
                  sxy <= sxy + 22'(prod_next);
                  ph  <= A_IDLE;
                end
                A_NXY: begin
                  p1 <= prod_next;
                  ma <= AW'(sy);
                  mb <= sx;
                  ph <= A_XSY;
                end
                A_XSY: begin
                  num <= $signed({1'b0, p1}) - $signed({1'b0, prod_next});
                  ma  <= AW'(sxx);
                  mb  <= {4'b0000, n};
                  ph  <= A_NXX;
                end
                A_NXX: begin
                  p1 <= prod_next;
                  ma <= AW'(sx);
                  mb <= sx;
                  ph <= A_XSX;
                end
                default: begin  // A_XSX
                  den <= 14'(p1[13:0] - prod_next[13:0]);
                  if (num >= 0 || p1[13:0] <= prod_next[13:0]) begin
                    step_bad   <= 1'b1;
                    dq         <= '0;
                    ph         <= A_POST;
                  end else begin
                    step_bad <= 1'b0;
                    dq       <= DW'(-num) << 4;
                    rem      <= '0;
                    div_cnt  <= 5'(DW - 1);
                    ph       <= A_DIV;
                  end
                end
              endcase
            end
          end
        end
        A_DIV: begin
          rem <= sub_ok ? 14'(rem_sh - {1'b0, den}) : rem_sh[13:0];
          dq  <= {dq[DW-2:0], sub_ok};
          if (div_cnt == 5'd0) ph <= A_POST;
          else div_cnt <= div_cnt - 5'd1;
        end
        default: begin  // A_POST: dq holds the step times 16
          step       <= (|dq[DW-1:12]) ? 8'hFF : dq[11:4];
          target     <= step_bad ? ptrim_ovr : TRIM_TABLE[4*idx+:4];
          trim_sat   <= step_bad || idx_clamped;
          step_valid <= 1'b1;
          ph         <= A_IDLE;
        end
      endcase
      trim_ready <= step_valid && !calc;
      // 5. move toward the target, one code each MOVE_CYCLES cycles
      if (!started) ptrim_q <= ptrim_ovr;
      if (go && trim_ready) begin
        if (!started) begin
          started  <= 1'b1;
          move_cnt <= 4'(MOVE_CYCLES - 1);
          if (ptrim_q == target) trim_done <= 1'b1;
        end else if (!trim_done) begin
          if (ptrim_q == target) begin
            trim_done <= 1'b1;
          end else if (move_cnt == 4'd0) begin
            move_cnt <= 4'(MOVE_CYCLES - 1);
            if (ptrim_q < target) ptrim_q <= ptrim_q + 4'd1;
            else ptrim_q <= ptrim_q - 4'd1;
          end else begin
            move_cnt <= move_cnt - 4'd1;
          end
        end
      end
    end
  end
endmodule
