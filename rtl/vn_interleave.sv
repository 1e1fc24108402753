// DOUT interleave: DOUTA at the edges that start even slots, DOUTB at odd ones.
module vn_interleave (
  input  logic clk,
  input  logic reset_n,
  input  logic odd,      // the slot now running is odd
  input  logic douta,
  input  logic doutb,
  output logic dout
);

  // Each path holds a decision for the two slots after its active slot; the edge
  // between them is a slot away from either change. DOUT in slot m is y(m-2)
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) dout <= 1'b0;
    else          dout <= odd ? douta : doutb;
  end

endmodule
