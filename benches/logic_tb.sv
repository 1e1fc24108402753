// Plays one slot of vectors a line through vn_logic and checks every expected output.
`timescale 1ns / 1ps

module logic_tb;

  localparam int FIELDS = 15;
  localparam int DON_T_CARE = -1;

  logic        CLK = 1'b0;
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

  // Rising edges at 62.5 ns + k 125 ns
  always #62.5 CLK = ~CLK;

  string  vector_path;
  string  record_path;
  integer vectors;
  integer record;
  integer slots;
  integer failures;
  integer line [FIELDS];

  // VECTORS
  // test code_in douta doutb, then the expected code dith_a dith_b dout chop phase
  // done pass mag low high, -1 where not checked
  task automatic read_line(input integer slot);
    integer count;
    count = $fscanf(vectors, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                    line[0], line[1], line[2], line[3], line[4], line[5], line[6], line[7],
                    line[8], line[9], line[10], line[11], line[12], line[13], line[14]);
    if (count != FIELDS) $fatal(1, "%s: slot %0d has %0d of %0d fields", vector_path, slot, count, FIELDS);
  endtask

  task automatic drive();
    TEST    = line[0][0];
    CODE_IN = line[1][5:0];
    DOUTA   = line[2][0];
    DOUTB   = line[3][0];
  endtask

  task automatic check(input string name, input integer slot, input integer expected, input logic [15:0] observed);
    if (expected == DON_T_CARE) return;
    if ($isunknown(observed) || observed != 16'(expected)) begin
      failures = failures + 1;
      if (failures <= 20) $display("slot %0d: %s = %0d, expected %0d", slot, name, observed, expected);
    end
  endtask

  initial begin
    failures = 0;
    if (!$value$plusargs("vectors=%s", vector_path)) $fatal(1, "no +vectors=FILE");
    vectors = $fopen(vector_path, "r");
    if (vectors == 0) $fatal(1, "%s: cannot open", vector_path);
    record = 0;
    if ($value$plusargs("record=%s", record_path)) begin
      record = $fopen(record_path, "w");
      if (record == 0) $fatal(1, "%s: cannot open", record_path);
    end
    if ($fscanf(vectors, "slots %d\n", slots) != 1 || slots < 1) $fatal(1, "%s: no slot count", vector_path);

    // RESET
    // Slot 0's inputs stand through reset; slot 0 starts at the second rising edge
    // after RSTN rises, as in vn_phasegen
    #1 RSTN = 1'b0;
    read_line(0);
    drive();
    repeat (3) @(posedge CLK);
    #40 RSTN = 1'b1;
    repeat (2) @(posedge CLK);

    // SLOTS
    // Inputs change 10 ns after the edge, as the comparators' latches do; outputs are
    // read at 100 ns, after the falling edge has moved CHOP
    for (int slot = 0; slot < slots; slot++) begin
      if (slot > 0) begin
        @(posedge CLK);
        read_line(slot);
      end
      #10 drive();
      #90;
      check("CODE", slot, line[4], 16'(CODE));
      check("DITHA", slot, line[5], 16'(DITHA));
      check("DITHB", slot, line[6], 16'(DITHB));
      check("DOUT", slot, line[7], 16'(DOUT));
      check("CHOP", slot, line[8], 16'(CHOP));
      check("phase", slot, line[9], dut.phase);
      check("DONE", slot, line[10], 16'(DONE));
      check("PASS", slot, line[11], 16'(PASS));
      check("MAG", slot, line[12], 16'(MAG));
      check("low", slot, line[13], 16'(dut.low));
      check("high", slot, line[14], 16'(dut.high));
      if (record != 0)
        $fwrite(record, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                slot, CODE, DITHA, DITHB, DOUT, CHOP, dut.phase, DONE, PASS, MAG, dut.low, dut.high);
    end

    if (record != 0) $fclose(record);
    $display("slots = %0d", slots);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
