`timescale 1ns / 1fs

module logic_reset;

  localparam real FRAME_NS = 976.5625;

  // DUT
  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp  = 1'b0;
  logic [1:0]  tmode = 2'b00;
  logic [10:0] out_bits;

  cal_ctrl dut (.in_bits({tmode, comp, rst_n, clk}), .out_bits(out_bits));

  int unknown_outputs = 0;

  // Every bit is counted once, at its worst sample, so N is the number of unknown outputs.
  logic [10:0] seen_unknown = '0;

  task automatic sample(input string when);
    for (int i = 0; i < 11; i++)
      if ($isunknown(out_bits[i]) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        unknown_outputs++;
        $display("unknown: out_bits[%0d] = %b %s", i, out_bits[i], when);
      end
  endtask

  // RESET FROM POWER-UP
  // The registers start unknown, as in silicon. Reset is asserted before the first clock
  // edge, so each output must be set by the asynchronous clear alone, and then held over
  // clock edges with reset still low and every input at a known value.
  initial begin
    #(FRAME_NS / 4);
    rst_n = 1'b0;
    #(FRAME_NS / 4);
    sample("before any clock edge");

    repeat (4) begin
      #(FRAME_NS / 2) clk = 1'b1;
      #(FRAME_NS / 4) sample("in reset after a rising edge");
      #(FRAME_NS / 4) clk = 1'b0;
    end

    // RELEASE
    // Two frames after the release the search runs, so the outputs are checked there too.
    rst_n = 1'b1;
    repeat (6) begin
      #(FRAME_NS / 2) clk = 1'b1;
      #(FRAME_NS / 4) sample("after release");
      #(FRAME_NS / 4) clk = 1'b0;
    end

    $display("outputs = 11");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
