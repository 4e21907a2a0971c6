// nossclk_rstsync: reset synchroniser (asynchronous assert, synchronous deassert)
//
// rst_n_in low clears both flops at once, whatever clk is doing, so every register that takes
// rst_n_out is reset without waiting for a clock edge. rst_n_in rising reaches rst_n_out only
// after two rising edges of clk, so the release never falls inside a flop's recovery window.
// One instance in each clock domain (clk and fb_clk).

module nossclk_rstsync (
    input  logic clk,
    input  logic rst_n_in,
    output logic rst_n_out
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) begin
      meta      <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      meta      <= 1'b1;
      rst_n_out <= meta;
    end
  end
endmodule
