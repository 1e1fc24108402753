// Self-test correlator: output bits against the signs of cos and sin of the phase.
module vn_correlator #(
  parameter int LEAD   = 32,   // bits skipped after the test starts
  parameter int RECORD = 2048  // bits correlated
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        run,
  input  logic        dout,
  input  logic [15:0] phase,
  input  logic [12:0] low,
  input  logic [12:0] high,
  output logic [12:0] mag,
  output logic        done,
  output logic        pass
);

  // DOUT in test slot m is bit m-2, whose input was sampled in slot m-3
  localparam int FIRST = LEAD + 2;
  localparam int LAST  = FIRST + RECORD - 1;

  logic        [11:0] count;
  logic        [2:0]  cos_negative;  // one, two and three slots back
  logic        [2:0]  sin_negative;
  logic signed [12:0] in_phase;
  logic signed [12:0] quadrature;
  logic        [12:0] magnitude;
  logic               counting;

  // MAG = |I| + |Q|
  assign magnitude = (in_phase[12] ? 13'(-in_phase) : 13'(in_phase))
                   + (quadrature[12] ? 13'(-quadrature) : 13'(quadrature));
  assign counting  = (count >= 12'(FIRST)) && (count <= 12'(LAST));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count        <= '0;
      cos_negative <= '0;
      sin_negative <= '0;
      in_phase     <= '0;
      quadrature   <= '0;
      mag          <= '0;
      done         <= 1'b0;
      pass         <= 1'b0;
    end else if (!run) begin
      count        <= '0;
      cos_negative <= '0;
      sin_negative <= '0;
      in_phase     <= '0;
      quadrature   <= '0;
      mag          <= '0;
      done         <= 1'b0;
      pass         <= 1'b0;
    end else begin
      cos_negative <= {cos_negative[1:0], phase[15] ^ phase[14]};
      sin_negative <= {sin_negative[1:0], phase[15]};

      if (!done) count <= count + 12'd1;

      // DOUT high is +1
      if (counting) begin
        in_phase   <= (dout ^ cos_negative[2]) ? in_phase + 13'sd1 : in_phase - 13'sd1;
        quadrature <= (dout ^ sin_negative[2]) ? quadrature + 13'sd1 : quadrature - 13'sd1;
      end

      if (!done && count == 12'(LAST + 1)) begin
        mag  <= magnitude;
        pass <= (magnitude >= low) && (magnitude <= high);
        done <= 1'b1;
      end
    end
  end

endmodule
