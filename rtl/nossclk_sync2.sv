// nossclk_sync2: two-flop synchroniser for one asynchronous bit
//
// d comes from another clock domain (or from a comparator that changes on the reference edges);
// q is d retimed into clk through two flip-flops, so that a metastable first flop has a whole clk
// period to settle before anything uses its value. Only single bits, or a level that is held
// stable while a handshake crosses, go through it: never a moving multi-bit value.
// RESET_VAL is the value both flops take while rst_n is low (the safe value of the signal).

module nossclk_sync2 #(
    parameter logic RESET_VAL = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RESET_VAL;
      q    <= RESET_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
