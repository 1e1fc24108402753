// Reset run of vn_logic: every output must be known from the moment RSTN is low.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int OUTPUT_BITS = 6 + 6 + 13;

  logic        CLK;
  logic        RSTN;
  logic [5:0]  CODE_IN;
  logic        TEST;
  logic        DOUTA;
  logic        DOUTB;
  logic [5:0]  CODE;
  logic        DOUT;
  logic        DITHA;
  logic        DITHB;
  logic        CHOP;
  logic        PASS;
  logic        DONE;
  logic [12:0] MAG;

  vn_logic dut (.*);

  logic [OUTPUT_BITS-1:0] unknown = '0;
  integer checks = 0;
  integer seed = 7;

  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {CODE, DOUT, DITHA, DITHB, CHOP, PASS, DONE, MAG};
  endfunction

  task automatic look();
    logic [OUTPUT_BITS-1:0] now;
    now = outputs();
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(now[index])) unknown[index] = 1'b1;
    checks = checks + 1;
  endtask

  task automatic slot(input integer count);
    repeat (count) begin
      #62.5 CLK = 1'b1;
      #10 DOUTA = $random(seed);
      DOUTB = $random(seed);
      #20 look();
      #32.5 CLK = 1'b0;
      #30 look();
    end
  endtask

  initial begin
    // Power-up: registers unknown, clock stopped, pins known
    CLK = 1'b0;
    CODE_IN = 6'd60;
    TEST = 1'b0;
    DOUTA = 1'b0;
    DOUTB = 1'b1;
    #5 RSTN = 1'b0;
    #20 look();

    // RESET WITH THE CLOCK RUNNING
    slot(5);

    // NORMAL, THEN TEST FROM A MID-SLOT RELEASE
    #40 RSTN = 1'b1;
    slot(300);
    TEST = 1'b1;
    slot(2200);
    CODE_IN = 6'd17;
    TEST = 1'b0;
    slot(100);

    // RESET AGAIN MID-TEST, BETWEEN EDGES
    TEST = 1'b1;
    slot(1000);
    #20 RSTN = 1'b0;
    #5 look();
    slot(4);
    #40 RSTN = 1'b1;
    slot(2400);

    for (int index = 0; index < OUTPUT_BITS; index++)
      if (unknown[index]) $display("unknown: output bit %0d of {CODE, DOUT, DITHA, DITHB, CHOP, PASS, DONE, MAG}", OUTPUT_BITS - 1 - index);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
