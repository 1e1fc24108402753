// Dither LFSR, x^15 + x^14 + 1, one bit a slot: DITHA takes even slots' bits, DITHB odd ones.
module vn_lfsr #(
  parameter logic [14:0] SEED = 15'h2A5B
) (
  input  logic clk,
  input  logic reset_n,
  input  logic odd,      // the slot now running is odd
  output logic dith_a,
  output logic dith_b
);

  // Reset stands for slot 0, whose bit is already out
  localparam logic FIRST = SEED[14] ^ SEED[13];

  logic [14:0] state;
  logic        next_bit;

  assign next_bit = state[14] ^ state[13];

  // DITH high swaps DP and DN, which raises the trip point, so a 1 bit (the model's
  // +FS/4) drives DITH low. Each path's bit changes at the edge where the other path's
  // comparator decides, a slot ahead of its own
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state  <= {SEED[13:0], FIRST};
      dith_a <= ~FIRST;
      dith_b <= 1'b0;
    end else begin
      state <= {state[13:0], next_bit};
      if (odd) dith_a <= ~next_bit;
      else     dith_b <= ~next_bit;
    end
  end

endmodule
