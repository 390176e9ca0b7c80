`timescale 1ns / 1fs

module cal_ctrl_tb;

  // FRAME SCHEDULE
  // Edges are counted from the release of rst_n, which is always placed mid-frame.
  // Edge 1 is the first FRAME rising edge after the release, and an output set by
  // edge k is sampled half a frame later and recorded as trace[k].
  localparam real FRAME_NS       = 976.5625;
  localparam int  SYNC_FRAMES    = 2;
  localparam int  STARTUP_FRAMES = 21;
  localparam int  TEST_FRAMES    = 32;
  localparam int  BITS           = 5;
  localparam int  FIRST_TEST     = SYNC_FRAMES + STARTUP_FRAMES;          // 23
  localparam int  DONE_EDGE      = FIRST_TEST + TEST_FRAMES
                                   + (BITS - 1) * (1 + TEST_FRAMES);      // 187
  localparam int  TRACE_FRAMES   = DONE_EDGE + 8;
  localparam int  TMODE_LATENCY  = 5;   // two synchroniser flops, two equal frames, then the output register
  localparam int  TMODE_HOLD     = 6;

  localparam logic [10:0] RESET_OUTPUTS = {1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 5'd16};  // cmp_clr down to trim

  // COMPARATOR MODEL
  // Offsets and residuals are in trim steps. The rounding unit moves every test half a
  // step down, so the search keeps the highest code with off + code - 15.5 <= 0.5 and
  // the parked result lies within one unit (half a step) of zero. The opposite polarity
  // would leave the residual between -1.5 and -0.5 steps.
  localparam real ROUND_SHIFT    = -0.5;
  localparam real RESIDUAL_LIMIT = 0.5;
  localparam real TRIM_CENTRE    = 15.5;

  // DUT
  logic       clk   = 1'b0;
  logic       rst_n;
  logic       comp  = 1'b0;
  logic [1:0] tmode = 2'b00;
  logic [10:0] out_bits;

  cal_ctrl dut (.in_bits({tmode, comp, rst_n, clk}), .out_bits(out_bits));

  always #(FRAME_NS / 2) clk = ~clk;

  // BOOKKEEPING
  int seed     = 7;
  int failures = 0;
  int checks   = 0;
  int searches = 0;
  real worst_residual = 0.0;

  logic [10:0] trace [0:TRACE_FRAMES];
  logic       reset_trace [0:TRACE_FRAMES];

  task automatic expect_true(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 50) $display("miss: %s", what);
    end
  endtask

  function automatic logic [4:0] trim_of(input logic [10:0] bits);
    return bits[4:0];
  endfunction

  function automatic logic round_of(input logic [10:0] bits);
    return bits[5];
  endfunction

  function automatic logic cal_of(input logic [10:0] bits);
    return bits[6];
  endfunction

  function automatic logic fb_en_of(input logic [10:0] bits);
    return bits[7];
  endfunction

  function automatic logic int_rst_of(input logic [10:0] bits);
    return bits[8];
  endfunction

  function automatic logic done_of(input logic [10:0] bits);
    return bits[9];
  endfunction

  function automatic logic cmp_clr_of(input logic [10:0] bits);
    return bits[10];
  endfunction

  // {cal, fb_en} expected in each TMODE after done
  function automatic logic [1:0] mode_expected(input logic [1:0] mode);
    case (mode)
      2'b01:   return 2'b10;
      2'b10:   return 2'b00;
      default: return 2'b01;
    endcase
  endfunction

  function automatic logic comparator(input real offset, input logic [4:0] code,
                                      input logic rounding);
    real net;
    net = offset + $itor(code) - TRIM_CENTRE + (rounding ? ROUND_SHIFT : 0.0);
    return net > 0.0;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // RESET
  // rst_n is asserted an eighth of a frame after an edge and checked before the next
  // edge, so a reset that waits for the clock is caught.
  task automatic assert_reset(input string label);
    @(posedge clk);
    #(FRAME_NS / 8);
    rst_n = 1'b0;
    #1;
    expect_true(!$isunknown(out_bits), $sformatf("%s: unknown output in reset", label));
    expect_true(out_bits === RESET_OUTPUTS,
                $sformatf("%s: reset values not asynchronous (%b)", label, out_bits));

    repeat (3) @(posedge clk);
    #(FRAME_NS / 4);
    expect_true(out_bits === RESET_OUTPUTS,
                $sformatf("%s: reset values not held (%b)", label, out_bits));
  endtask

  // SEARCH RUN
  // comp carries a seeded random bit until the integrators have run TEST_FRAMES
  // frames, so a read on the wrong frame also shows in the residual.
  // tmode_plan: 0 holds 00, 1 holds 01, 2 toggles the pins at random and returns to 00
  // by edge 150.
  task automatic run_search(input real offset, input int frames, input int tmode_plan,
                            input string label);
    int integrated;
    int first_unknown = -1;

    tmode = (tmode_plan == 1) ? 2'b01 : 2'b00;
    assert_reset(label);

    @(negedge clk);
    rst_n      = 1'b1;
    integrated = 0;
    trace[0]       = out_bits;
    reset_trace[0] = dut.core.reset_n;

    for (int k = 1; k <= frames; k++) begin
      @(posedge clk);
      @(negedge clk);
      trace[k]       = out_bits;
      reset_trace[k] = dut.core.reset_n;
      if ($isunknown(out_bits) && first_unknown < 0) first_unknown = k;

      if (int_rst_of(out_bits)) integrated = 0;
      else                      integrated++;

      // The cleared latch reads 0, so a read inside the clear keeps every bit.
      if (cmp_clr_of(out_bits))
        comp = 1'b0;
      else if (integrated >= TEST_FRAMES)
        comp = comparator(offset, trim_of(out_bits), round_of(out_bits));
      else
        comp = 1'($random(seed));

      if (tmode_plan == 2)
        tmode = (k < 150) ? 2'($random(seed)) : 2'b00;
    end

    expect_true(first_unknown < 0,
                $sformatf("%s: unknown output after edge %0d", label, first_unknown));
  endtask

  // SCHEDULE CHECKS
  task automatic check_schedule(input logic [1:0] done_mode, input string label);
    int rises [0:7];
    int falls [0:7];
    int rise_count = 0;
    int fall_count = 0;
    int done_edge  = -1;
    int trim_moved = -1;
    bit search_ok  = 1'b1;
    bit after_ok   = 1'b1;
    bit at_decision;

    expect_true(reset_trace[SYNC_FRAMES - 1] === 1'b0 && reset_trace[SYNC_FRAMES] === 1'b1,
                $sformatf("%s: synchroniser does not release at edge %0d", label, SYNC_FRAMES));

    for (int k = 1; k <= TRACE_FRAMES; k++) begin
      if (int_rst_of(trace[k]) && !int_rst_of(trace[k - 1]) && rise_count < 8)
        rises[rise_count++] = k;
      if (!int_rst_of(trace[k]) && int_rst_of(trace[k - 1]) && fall_count < 8)
        falls[fall_count++] = k;
      if (done_of(trace[k]) && !done_of(trace[k - 1]) && done_edge < 0)
        done_edge = k;
    end

    expect_true(rise_count == BITS && fall_count == BITS + 1,
                $sformatf("%s: %0d int_rst rises and %0d falls, expected %0d and %0d",
                          label, rise_count, fall_count, BITS, BITS + 1));
    expect_true(fall_count > 0 && falls[0] == FIRST_TEST,
                $sformatf("%s: start-up reset ends at edge %0d, expected %0d",
                          label, falls[0], FIRST_TEST));

    for (int i = 0; i < BITS; i++) begin
      if (i < rise_count && i < fall_count)
        expect_true(rises[i] - falls[i] == TEST_FRAMES,
                    $sformatf("%s: test of bit %0d lasts %0d frames", label,
                              BITS - 1 - i, rises[i] - falls[i]));
      if (i < rise_count && i + 1 < fall_count)
        expect_true(falls[i + 1] - rises[i] == 1,
                    $sformatf("%s: reset after bit %0d lasts %0d frames", label,
                              BITS - 1 - i, falls[i + 1] - rises[i]));
    end

    expect_true(done_edge == DONE_EDGE,
                $sformatf("%s: done at edge %0d, expected %0d", label, done_edge, DONE_EDGE));

    // Outputs through the search and after done
    for (int k = 0; k <= TRACE_FRAMES; k++) begin
      if (k < DONE_EDGE) begin
        if (done_of(trace[k]) !== 1'b0 || round_of(trace[k]) !== 1'b1 ||
            cal_of(trace[k]) !== 1'b1 || fb_en_of(trace[k]) !== 1'b0)
          search_ok = 1'b0;
      end else begin
        if (done_of(trace[k]) !== 1'b1 || round_of(trace[k]) !== 1'b0 ||
            {cal_of(trace[k]), fb_en_of(trace[k])} !== mode_expected(done_mode) ||
            trim_of(trace[k]) !== trim_of(trace[DONE_EDGE]))
          after_ok = 1'b0;
      end

      if (k > 0 && trim_of(trace[k]) !== trim_of(trace[k - 1])) begin
        at_decision = 1'b0;
        for (int i = 0; i < rise_count; i++)
          if (rises[i] == k) at_decision = 1'b1;
        if (!at_decision && trim_moved < 0) trim_moved = k;
      end
    end

    // The clear covers every frame of int_rst and the one after it, and nothing else.
    for (int k = 1; k <= TRACE_FRAMES; k++)
      expect_true(cmp_clr_of(trace[k]) === (int_rst_of(trace[k]) | int_rst_of(trace[k - 1])),
                  $sformatf("%s: cmp_clr %b at edge %0d with int_rst %b then %b", label,
                            cmp_clr_of(trace[k]), k, int_rst_of(trace[k - 1]),
                            int_rst_of(trace[k])));

    expect_true(trim_moved < 0,
                $sformatf("%s: trim changes at edge %0d, not at a decision", label, trim_moved));

    expect_true(trim_of(trace[FIRST_TEST + TEST_FRAMES - 1]) == 5'd16,
                $sformatf("%s: MSB test does not start at code 16", label));
    expect_true(search_ok, $sformatf("%s: round, cal, fb_en or done wrong in the search", label));
    expect_true(after_ok, $sformatf("%s: outputs wrong after done", label));
  endtask

  // TMODE SEQUENCE
  // Every ordered pair of modes once: 00 01 00 10 00 11 01 10 01 11 10 11 00.
  task automatic check_tmode_sequence(input string label);
    logic [1:0] sequence_modes [0:12] = '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b01,
                                         2'b10, 2'b01, 2'b11, 2'b10, 2'b11, 2'b00};
    logic [4:0] code;
    logic [1:0] previous;

    code = trim_of(out_bits);

    for (int step = 1; step <= 12; step++) begin
      previous = sequence_modes[step - 1];
      @(negedge clk);
      tmode = sequence_modes[step];

      for (int j = 1; j <= TMODE_HOLD; j++) begin
        logic [1:0] mode_now;
        @(posedge clk);
        @(negedge clk);
        mode_now = (j >= TMODE_LATENCY) ? sequence_modes[step] : previous;
        expect_true(!$isunknown(out_bits),
                    $sformatf("%s: unknown output in TMODE %b", label, tmode));
        expect_true(int_rst_of(out_bits) === (j == TMODE_LATENCY),
                    $sformatf("%s: int_rst %b at edge %0d after TMODE %b to %b", label,
                              int_rst_of(out_bits), j, previous, sequence_modes[step]));
        expect_true({cal_of(out_bits), fb_en_of(out_bits)} === mode_expected(mode_now),
                    $sformatf("%s: cal, fb_en %b%b at edge %0d after TMODE %b to %b", label,
                              cal_of(out_bits), fb_en_of(out_bits), j, previous,
                              sequence_modes[step]));
        expect_true(cmp_clr_of(out_bits) === (j == TMODE_LATENCY || j == TMODE_LATENCY + 1),
                    $sformatf("%s: cmp_clr %b at edge %0d after TMODE %b to %b", label,
                              cmp_clr_of(out_bits), j, previous, sequence_modes[step]));
        expect_true(trim_of(out_bits) === code && done_of(out_bits) === 1'b1 &&
                    round_of(out_bits) === 1'b0,
                    $sformatf("%s: trim, done or round moved in TMODE %b", label, tmode));
      end
    end
  endtask

  // TMODE GLITCH
  // A value held for one frame only is never accepted.
  task automatic check_tmode_glitch(input logic [1:0] held, input logic [1:0] glitch,
                                    input string label);
    @(negedge clk);
    tmode = held;
    repeat (TMODE_LATENCY + 2) @(posedge clk);
    @(negedge clk);
    tmode = glitch;
    @(negedge clk);
    tmode = held;
    for (int j = 1; j <= TMODE_HOLD + 2; j++) begin
      @(posedge clk);
      @(negedge clk);
      expect_true(!int_rst_of(out_bits) &&
                  {cal_of(out_bits), fb_en_of(out_bits)} === mode_expected(held),
                  $sformatf("%s: one-frame TMODE %b taken at edge %0d", label, glitch, j));
    end
  endtask

  // ONE OFFSET
  task automatic search_offset(input real offset, input int tmode_plan, input bit in_range,
                               input string label);
    logic [4:0] code;
    real residual;

    run_search(offset, TRACE_FRAMES, tmode_plan, label);
    check_schedule(tmode_plan == 1 ? 2'b01 : 2'b00, label);
    searches++;

    code     = trim_of(trace[TRACE_FRAMES]);
    residual = offset + $itor(code) - TRIM_CENTRE;

    if (in_range && abs_real(residual) > worst_residual)
      worst_residual = abs_real(residual);

    if (in_range)
      expect_true(abs_real(residual) <= RESIDUAL_LIMIT,
                  $sformatf("%s: offset %0.6f ends at code %0d, residual %0.6f steps",
                            label, offset, code, residual));
    else
      expect_true(code == (offset > 0.0 ? 5'd0 : 5'd31),
                  $sformatf("%s: offset %0.6f outside the range ends at code %0d",
                            label, offset, code));
  endtask

  // CASES
  initial begin
    real offset;

    // Reset from power-up, before any clock edge
    #1;
    rst_n = 1'b0;
    #1;
    expect_true(!$isunknown(out_bits), "power-up: unknown output in reset");
    expect_true(out_bits === RESET_OUTPUTS,
                "power-up: reset values not asynchronous");

    // Offsets across the trim range in 1/64 steps, decision thresholds included
    for (int i = -1024; i <= 1024; i++) begin
      offset = $itor(i) / 64.0;
      search_offset(offset, 0, 1'b1, $sformatf("sweep %0d", i));
    end

    // Just beside every threshold
    for (int n = -16; n <= 16; n++) begin
      if (n < 16)  search_offset($itor(n) + 1.0e-6, 0, 1'b1, $sformatf("above %0d", n));
      if (n > -16) search_offset($itor(n) - 1.0e-6, 0, 1'b1, $sformatf("below %0d", n));
    end

    // Beyond both ends
    search_offset(16.5, 0, 1'b0, "beyond +16.5");
    search_offset(20.0, 0, 1'b0, "beyond +20");
    search_offset(-16.5, 0, 1'b0, "beyond -16.5");
    search_offset(-20.0, 0, 1'b0, "beyond -20");

    // TMODE after done
    search_offset(3.25, 0, 1'b1, "tmode sequence");
    check_tmode_sequence("tmode sequence");
    check_tmode_glitch(2'b00, 2'b10, "tmode glitch 00");
    check_tmode_glitch(2'b01, 2'b11, "tmode glitch 01");

    // TMODE ignored before done
    search_offset(-7.75, 1, 1'b1, "tmode 01 held");
    search_offset(5.125, 2, 1'b1, "tmode toggled");
    search_offset(-0.375, 2, 1'b1, "tmode toggled");

    // Reset asserted part way through a search
    for (int i = 0; i < 8; i++) begin
      offset = $itor($random(seed) % 1024) / 64.0;
      run_search(offset, 1 + ($unsigned($random(seed)) % (DONE_EDGE - 1)), 2,
                 $sformatf("cut %0d", i));
      search_offset(offset, 0, 1'b1, $sformatf("after cut %0d", i));
    end

    // Reset asserted in each TMODE after done
    for (int m = 0; m < 4; m++) begin
      search_offset(-12.0 + 7.0 * m, 0, 1'b1, $sformatf("before mode %0d", m));
      @(negedge clk);
      tmode = 2'(m);
      repeat (TMODE_LATENCY + 2) @(posedge clk);
      assert_reset($sformatf("reset in mode %0d", m));
    end

    $display("searches = %0d", searches);
    $display("checks = %0d", checks);
    $display("worst_residual_steps = %0.6f", worst_residual);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
