// nossclk_fgate: the frequency gate of capture and lock (fb_clk counted against clk in FLL and SS)
//
// The lock comparator (ss_win) sees only the sampled phase, and reads it once a clk cycle, every
// fourth reference decision: a phase held at a harmonic (fvco = N fref, N not 32) reads in the
// window as a lock does, and so does a beat whose samples alias to a still read (fvco = (N + k/4)
// fref, or (N + k/8) fref, where |sin| of the two phases read is the same). The logic bench's
// forced bands showed both before this gate (docs/notes/logic-false-lock-frequency-gate.md): at
// typ band 15 with ctl at its rail, 30.25 fref; at fast bands 5 and 1, harmonic locks at 34 and
// 35 fref; at slow band 13, 28.875 fref; at typ band 0, 33.5 fref. The counter that the bank
// search uses (nossclk_fcount with nossclk_fbcount) is idle in FLL and SS, and the dividers run
// there (div_en), so this block counts fb_clk in back-to-back windows of W = 2^LOG2W clk cycles
// while active (the sequencer in FLL or SS with div_en high) and sets freq_ok when the last
// window's count is within TOL of 4W, the count at fvco = 32 fref. capture and lock_ok of
// nossclk_lockdet need freq_ok.
// Sizes: W = 256 (LOG2W 8, 3.3 us at fref = 312.5 MHz), TOL = 2 counts (0.2 % of fvco): the
// count is 4W +- 1 = 1024 +- 1 at fvco = 32 fref (nossclk_fbcount), so a window whose mean error
// is under 1/1024 (0.1 %, 9.8 MHz; the helper leaves a few MHz, a capture far less) is always
// accepted, and one whose mean error is 3/1024 (0.29 %) or more always refused: the harmonics
// (31/32 and 33/32: 3.1 %), the quarter aliases (32 +- 1/4 fref: 0.78 %) and the eighth aliases
// (32 +- 1/8 fref: 0.39 %, 4 counts). The eighth alias next to the target is met in a normal cold
// start (the loop model at typ, divider phase 22.5: FLL ended on near at -38.5 MHz, about
// -fref/8): W = 128 with TOL = 2 (0.59 % refused, 0.39 % not always) would leave it open. Not
// refused: 32 +- 1/16 fref (0.195 %, 2 counts +- 1), where the read steps a quarter cycle and
// both |sin| and |cos| of the phase must sit in the window (more than half of the phases in the
// window) with a still beat of 19.5 MHz.
// The cost is the wait for a verdict: the first comes about 262 clk cycles (3.4 us) after FLL
// starts, and capture and lock wait for it (the loop model's cold start at fast: 12.39 -> 13.05
// us, its worst phase; typ and slow unchanged).
// The window runs at LOG2W whatever SEARCH_LOG2W holds (nossclk_ctrl muxes the counter's window
// length while busy). A window that was not active from its start to its end (the loop locked,
// or left FLL and SS, during it) gives no verdict; freq_ok falls as soon as the gate is not
// active; clear (a new start of the sequencer, which aborts the counter) drops a window under way.
// The counter's no_fb (no fb_clk edge seen) is a refusal.

module nossclk_fgate #(
    parameter int CW    = 14,
    parameter int LOG2W = 8,  // the gate's window: W = 2^LOG2W clk cycles (nossclk_ctrl sets it)
    parameter int TOL   = 2   // counts either side of 4W accepted
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          clear,       // one pulse: the sequencer's start (the counter aborts)
    input  logic          active,      // FLL or SS, with div_en high
    output logic          busy,        // a window of the gate is under way (nossclk_ctrl's mux)
    output logic          meas_start,  // to nossclk_fcount
    input  logic          meas_done,
    input  logic [CW-1:0] meas_count,
    input  logic          meas_no_fb,
    output logic          freq_ok
);
  localparam int TARGET = 4 << LOG2W;

  logic fresh;  // the window under way has been active from its start
  logic in_tol;
  assign in_tol = !meas_no_fb && (meas_count >= CW'(TARGET - TOL)) && (meas_count <= CW'(TARGET + TOL));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      fresh      <= 1'b0;
      meas_start <= 1'b0;
      freq_ok    <= 1'b0;
    end else if (clear) begin
      busy       <= 1'b0;
      fresh      <= 1'b0;
      meas_start <= 1'b0;
      freq_ok    <= 1'b0;
    end else begin
      meas_start <= 1'b0;
      if (busy) begin
        if (!active) fresh <= 1'b0;
        if (meas_done) begin
          busy    <= 1'b0;
          freq_ok <= active && fresh && in_tol;
        end else if (!active) begin
          freq_ok <= 1'b0;
        end
      end else if (active) begin
        busy       <= 1'b1;
        fresh      <= 1'b1;
        meas_start <= 1'b1;
      end else begin
        freq_ok <= 1'b0;
      end
    end
  end
endmodule
