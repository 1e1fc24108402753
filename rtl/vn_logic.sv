// Logic of the modulator: code clamp, dither, DOUT interleave and production self-test.
module vn_logic (
  input  logic        CLK,
  input  logic        RSTN,
  input  logic [5:0]  CODE_IN,
  input  logic        TEST,
  input  logic        DOUTA,
  input  logic        DOUTB,
  output logic [5:0]  CODE,
  output logic        DOUT,
  output logic        DITHA,
  output logic        DITHB,
  output logic        CHOP,
  output logic        PASS,
  output logic        DONE,
  output logic [12:0] MAG
);

  logic        reset_n;
  logic        odd;
  logic        testing;
  logic [15:0] step;
  logic [15:0] phase;
  logic [12:0] low;
  logic [12:0] high;

  // RESET
  // Released at the second rising edge after RSTN rises, as vn_phasegen releases RST:
  // that edge starts slot 0, and the reset state of every register is slot 0's
  vn_sync reset_sync (.clk(CLK), .clear_n(RSTN), .d(1'b1), .q(reset_n));

  // SLOT PARITY
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) odd <= 1'b0;
    else          odd <= ~odd;
  end

  // CODE
  vn_clamp clamp (.code_in(CODE_IN), .code(CODE));

  // DITHER AND OUTPUT
  vn_lfsr lfsr (.clk(CLK), .reset_n(reset_n), .odd(odd), .dith_a(DITHA), .dith_b(DITHB));
  vn_interleave interleave (.clk(CLK), .reset_n(reset_n), .odd(odd), .douta(DOUTA), .doutb(DOUTB), .dout(DOUT));

  // SELF-TEST
  vn_sync test_sync (.clk(CLK), .clear_n(reset_n), .d(TEST), .q(testing));
  vn_step_rom step_rom (.code(CODE), .step(step));
  vn_accumulator accumulator (.clk(CLK), .reset_n(reset_n), .run(testing), .step(step), .phase(phase), .chop(CHOP));
  vn_window_rom window_rom (.code(CODE), .low(low), .high(high));
  vn_correlator correlator (
    .clk(CLK), .reset_n(reset_n), .run(testing), .dout(DOUT), .phase(phase),
    .low(low), .high(high), .mag(MAG), .done(DONE), .pass(PASS)
  );

endmodule
