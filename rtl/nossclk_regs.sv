// nossclk_regs: the register block (16 addresses of 8 bits)
//
// Writes: on clk's rising edge while reg_we is high, to reg_addr. Reads: reg_rdata is
// COMBINATIONAL from reg_addr (no read latency); unused bits read 0. Writes to read-only
// addresses are ignored, except STATUS bit 1 (lol), which a written 1 clears.
//  0 CTRL         rw 0x11  [0] run [1] restart (write 1: one-cycle pulse, reads 0 after)
//                          [2] ovr_bank [3] ovr_trim [4] trim_en [5] keep_div
//  1 BANK_OVR     rw 8     [3:0]
//  2 PTRIM_OVR    rw ACQ   [3:0] ptrim while ovr_trim, and before the trim after lock; reset:
//                          the acquisition code PTRIM_ACQ (set by nossclk_ctrl), the pulse width
//                          that the search, FLL and SS run with
//  3 LOCK_CNT     rw 32    clk cycles of ss_win low for lock (0 counts as 1)
//  4 LOL_CNT      rw 56    loss of lock at a score of LOL_CNT reads of ss_win out of the window,
//                          less half the reads in it (nossclk_lockdet; 0 counts as 1; its
//                          excursion chain does not read it)
//  5 SEARCH_LOG2W rw 7     window W = 2^value clk cycles; a write is clamped to 4..10
//  6 TRIM_BAND    rw 2     [3:0] the trim's code is TRIM_CODE_LOW when the search's final band is at
//                          or below this code (nossclk_trim); [7:4] read 0
//  7 FLL_WAIT     rw 16    the longest helper-loop time, in units of 64 clk cycles (13 us); FLL
//                          ends earlier when the sub-sampling loop has captured or is near
//                          (nossclk_seq)
//  8 STATUS       ro       [0] lock [1] lol (sticky, write 1 to clear) [2] no_band
//                          [3] search_done [4] trim_done [5] trim_sat [6] no_fb [7] auto_keep
//  9 BANK ro   10 PTRIM ro   11 COUNT_LO ro   12 COUNT_HI ro (count of the final band)
// 13 STATE ro ([3:0] the sequencer's state, [4] acq_timeout: no lock within the acquisition
//              time-out, sticky until the next start)
// 14 STEP ro (the band step at the final band, counts at W = 128, saturating at 255)
// 15 LOL_EVENTS ro (saturating)
// lol_set (from the sequencer) wins over a clearing write in the same cycle.

module nossclk_regs #(
    parameter int          CW          = 14,
    parameter logic [3:0]  TRIM_BAND_INIT = 4'd2,
    parameter logic [3:0]  PTRIM_ACQ            // PTRIM_OVR's reset value (no default: the top sets it)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [3:0]    reg_addr,
    input  logic [7:0]    reg_wdata,
    input  logic          reg_we,
    output logic [7:0]    reg_rdata,
    // control registers
    output logic          run,
    output logic          restart,
    output logic          ovr_bank,
    output logic          ovr_trim,
    output logic          trim_en,
    output logic          keep_div,
    output logic [3:0]    bank_ovr,
    output logic [3:0]    ptrim_ovr,
    output logic [7:0]    lock_cnt,
    output logic [7:0]    lol_cnt,
    output logic [3:0]    log2w,
    output logic [3:0]    trim_band,
    output logic [7:0]    fll_wait,
    // status from the logic
    input  logic          st_lock,
    input  logic          lol_set,     // one pulse at each loss of lock
    input  logic          st_no_band,
    input  logic          st_search_done,
    input  logic          st_trim_done,
    input  logic          st_trim_sat,
    input  logic          st_no_fb,
    input  logic          st_auto_keep,
    input  logic          st_acq_timeout,
    input  logic [3:0]    st_bank,
    input  logic [3:0]    st_ptrim,
    input  logic [CW-1:0] st_count,
    input  logic [3:0]    st_state,
    input  logic [7:0]    st_step,
    output logic          lol          // the sticky STATUS.lol (the lol pin)
);
  logic [7:0] lol_events;
  logic       wr_ctrl, wr_status;

  assign wr_ctrl   = reg_we && (reg_addr == 4'd0);
  assign wr_status = reg_we && (reg_addr == 4'd8);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run        <= 1'b1;
      restart    <= 1'b0;
      ovr_bank   <= 1'b0;
      ovr_trim   <= 1'b0;
      trim_en    <= 1'b1;
      keep_div   <= 1'b0;
      bank_ovr   <= 4'd8;
      ptrim_ovr  <= PTRIM_ACQ;
      lock_cnt   <= 8'd32;
      lol_cnt    <= 8'd56;
      log2w      <= 4'd7;
      trim_band  <= TRIM_BAND_INIT;
      fll_wait   <= 8'd16;
      lol        <= 1'b0;
      lol_events <= 8'd0;
    end else begin
      restart <= wr_ctrl && reg_wdata[1];
      if (reg_we) begin
        case (reg_addr)
          4'd0: begin
            run      <= reg_wdata[0];
            ovr_bank <= reg_wdata[2];
            ovr_trim <= reg_wdata[3];
            trim_en  <= reg_wdata[4];
            keep_div <= reg_wdata[5];
          end
          4'd1: bank_ovr <= reg_wdata[3:0];
          4'd2: ptrim_ovr <= reg_wdata[3:0];
          4'd3: lock_cnt <= reg_wdata;
          4'd4: lol_cnt <= reg_wdata;
          4'd5: begin
            if (reg_wdata < 8'd4) log2w <= 4'd4;
            else if (reg_wdata > 8'd10) log2w <= 4'd10;
            else log2w <= reg_wdata[3:0];
          end
          4'd6: trim_band <= reg_wdata[3:0];
          4'd7: fll_wait <= reg_wdata;
          default: ;
        endcase
      end
      if (lol_set) lol <= 1'b1;
      else if (wr_status && reg_wdata[1]) lol <= 1'b0;
      if (lol_set && lol_events != 8'hFF) lol_events <= lol_events + 8'd1;
    end
  end

  logic [7:0] count_lo, count_hi;
  assign count_lo = st_count[7:0];
  assign count_hi = 8'(st_count[CW-1:8]);

  always_comb begin
    case (reg_addr)
      4'd0:  reg_rdata = {2'b00, keep_div, trim_en, ovr_trim, ovr_bank, restart, run};
      4'd1:  reg_rdata = {4'h0, bank_ovr};
      4'd2:  reg_rdata = {4'h0, ptrim_ovr};
      4'd3:  reg_rdata = lock_cnt;
      4'd4:  reg_rdata = lol_cnt;
      4'd5:  reg_rdata = {4'h0, log2w};
      4'd6:  reg_rdata = {4'h0, trim_band};
      4'd7:  reg_rdata = fll_wait;
      4'd8:
      reg_rdata = {
        st_auto_keep, st_no_fb, st_trim_sat, st_trim_done, st_search_done, st_no_band, lol, st_lock
      };
      4'd9:  reg_rdata = {4'h0, st_bank};
      4'd10: reg_rdata = {4'h0, st_ptrim};
      4'd11: reg_rdata = count_lo;
      4'd12: reg_rdata = count_hi;
      4'd13: reg_rdata = {3'b000, st_acq_timeout, st_state};
      4'd14: reg_rdata = st_step;
      default: reg_rdata = lol_events;
    endcase
  end
endmodule
