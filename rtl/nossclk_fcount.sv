// nossclk_fcount: the clk side of the frequency counter: window, handshake and capture
//
// start (one clk pulse) opens a window: win_req goes high for exactly W = 2^log2w clk cycles.
// nossclk_fbcount counts fb_clk edges while it sees the window and echoes it as win_ack. After
// the window closes, this side waits until win_ack (synchronised here by two flops) has been seen
// high and is low again; the fb_clk count is then still (see nossclk_fbcount) and is captured
// into count, with done high for one cycle. The multi-bit count is never sampled while it moves.
// If win_ack was never seen high during the window, or does not fall within ACK_TIMEOUT clk
// cycles after it, fb_clk is taken as absent: count = 0, no_fb = 1, done as usual.
// abort (a new start of the sequencer) drops the window at once. A window opens only once win_ack
// is low (the fb_clk side has seen the last window end), so an aborted window is never continued
// by the next one; if win_ack stays high for ACK_TIMEOUT cycles (fb_clk stopped while it was
// high) the window opens anyway and ends as no_fb.
// Since clk = fref/4 and fb_clk = fvco/32, the count at fvco = 32 fref is 4W, whatever fref is.

module nossclk_fcount #(
    parameter int CW          = 14,
    parameter int ACK_TIMEOUT = 15
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          abort,
    input  logic          start,
    input  logic [3:0]    log2w,      // 4..10 (the register block clamps it)
    output logic          win_req,
    input  logic          win_ack,    // from the fb_clk domain: asynchronous here
    input  logic [CW-1:0] count_fb,   // from the fb_clk domain: still while win_ack is low
    output logic          done,
    output logic [CW-1:0] count,
    output logic          no_fb
);
  typedef enum logic [1:0] {
    F_IDLE,
    F_OPEN,
    F_CLOSE
  } fstate_t;

  fstate_t     st;
  logic [10:0] timer;
  logic        seen;
  logic        pend;       // a start waits for win_ack to fall
  logic        ack_s;

  nossclk_sync2 #(.RESET_VAL(1'b0)) u_sync_ack (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (win_ack),
      .q    (ack_s)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st      <= F_IDLE;
      timer   <= '0;
      seen    <= 1'b0;
      pend    <= 1'b0;
      win_req <= 1'b0;
      done    <= 1'b0;
      count   <= '0;
      no_fb   <= 1'b0;
    end else if (abort) begin
      st      <= F_IDLE;
      pend    <= 1'b0;
      win_req <= 1'b0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      case (st)
        F_IDLE: begin
          if (start || pend) begin
            if (!ack_s || (pend && timer == 11'd0)) begin
              st      <= F_OPEN;
              pend    <= 1'b0;
              win_req <= 1'b1;
              timer   <= (11'd1 << log2w) - 11'd1;
              seen    <= 1'b0;
            end else begin
              pend  <= 1'b1;
              timer <= pend ? timer - 11'd1 : 11'(ACK_TIMEOUT);
            end
          end
        end
        F_OPEN: begin
          if (ack_s) seen <= 1'b1;
          if (timer == 11'd0) begin
            st      <= F_CLOSE;
            win_req <= 1'b0;
            timer   <= 11'(ACK_TIMEOUT);
          end else begin
            timer <= timer - 11'd1;
          end
        end
        F_CLOSE: begin
          if (ack_s) seen <= 1'b1;
          if (seen && !ack_s) begin
            st    <= F_IDLE;
            count <= count_fb;
            no_fb <= 1'b0;
            done  <= 1'b1;
          end else if (timer == 11'd0) begin
            st    <= F_IDLE;
            count <= '0;
            no_fb <= 1'b1;
            done  <= 1'b1;
          end else begin
            timer <= timer - 11'd1;
          end
        end
        default: st <= F_IDLE;
      endcase
    end
  end
endmodule
