// Self-test phase accumulator; CHOP is its MSB.
module vn_accumulator (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        run,
  input  logic [15:0] step,
  output logic [15:0] phase,
  output logic        chop
);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)  phase <= '0;
    else if (run)  phase <= phase + step;
    else           phase <= '0;
  end

  // One path or the other closes its sample just after every rising edge, so CHOP
  // moves at the falling edge, half a slot from both
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) chop <= 1'b0;
    else          chop <= phase[15];
  end

endmodule
