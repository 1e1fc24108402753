// Code clamp: codes 56 to 63 would give beta >= 2, so they become 55.
module vn_clamp (
  input  logic [5:0] code_in,
  output logic [5:0] code
);

  localparam logic [5:0] CODE_MAX = 6'd55;

  assign code = (code_in > CODE_MAX) ? CODE_MAX : code_in;

endmodule
