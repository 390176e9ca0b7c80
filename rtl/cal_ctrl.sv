// Trim search, test modes and comparator clear, clocked once a frame.
module cal_ctrl_core (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,        // 1: code under test is too high
  input  logic [1:0] tmode,
  output logic [4:0] trim,
  output logic       round,
  output logic       cal,
  output logic       fb_en,
  output logic       int_rst,
  output logic       cmp_clr,
  output logic       done
);

  // RESET SYNCHRONISER
  // rst_n clears every flop directly, and the search stays frozen in its reset
  // state until reset_n rises, so the release is timed by the clock.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TMODE SYNCHRONISER
  // A new value is taken only after two equal frames, so a skewed change of the
  // two pins never selects the mode between them.
  logic [1:0] tmode_meta;
  logic [1:0] tmode_sync;
  logic [1:0] tmode_last;
  logic [1:0] tmode_steady;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tmode_meta   <= 2'b00;
      tmode_sync   <= 2'b00;
      tmode_last   <= 2'b00;
      tmode_steady <= 2'b00;
    end else begin
      tmode_meta <= tmode;
      tmode_sync <= tmode_meta;
      tmode_last <= tmode_sync;
      if (tmode_sync == tmode_last) tmode_steady <= tmode_sync;
    end

  // {cal, fb_en} for each TMODE
  function automatic logic [1:0] mode_outputs(input logic [1:0] mode);
    case (mode)
      2'b01:   return 2'b10;   // pair, feedback off
      2'b10:   return 2'b00;   // sensor, feedback off
      default: return 2'b01;   // conversion
    endcase
  endfunction

  // SEARCH
  typedef enum logic [1:0] {STARTUP, TEST, PAUSE, FINISHED} state_t;

  localparam logic [4:0] STARTUP_LAST = 5'd20;   // 21 frames
  localparam logic [4:0] TEST_LAST    = 5'd31;   // 32 frames

  state_t     state;
  logic [4:0] frame_count;
  logic [4:0] test_mask;       // one-hot bit under test
  logic [1:0] tmode_applied;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= STARTUP;
      frame_count   <= 5'd0;
      test_mask     <= 5'b10000;
      tmode_applied <= 2'b00;
      trim          <= 5'd16;
      round         <= 1'b1;
      cal           <= 1'b1;
      fb_en         <= 1'b0;
      int_rst       <= 1'b1;
      done          <= 1'b0;
    end else if (reset_n) begin
      case (state)
        STARTUP:
          if (frame_count == STARTUP_LAST) begin
            state       <= TEST;
            frame_count <= 5'd0;
            int_rst     <= 1'b0;
          end else begin
            frame_count <= frame_count + 5'd1;
          end

        TEST:
          if (frame_count == TEST_LAST) begin
            frame_count <= 5'd0;
            int_rst     <= 1'b1;
            trim        <= (comp ? trim & ~test_mask : trim) | (test_mask >> 1);
            test_mask   <= test_mask >> 1;

            if (test_mask[0]) begin
              state         <= FINISHED;
              done          <= 1'b1;
              round         <= 1'b0;
              {cal, fb_en}  <= mode_outputs(tmode_steady);
              tmode_applied <= tmode_steady;
            end else begin
              state <= PAUSE;
            end
          end else begin
            frame_count <= frame_count + 5'd1;
          end

        PAUSE: begin
          state   <= TEST;
          int_rst <= 1'b0;
        end

        // Any change of the accepted mode, 00 to 11 included, resets the
        // integrators for one frame.
        FINISHED: begin
          int_rst       <= tmode_steady != tmode_applied;
          tmode_applied <= tmode_steady;
          {cal, fb_en}  <= mode_outputs(tmode_steady);
        end
      endcase
    end

  // COMPARATOR CLEAR
  // The clear rises with int_rst, on the edge that reads comp, and falls one frame
  // after int_rst, so the comparator next decides on int2 after its first update
  // and never regenerates on a shorted input.
  logic clear_hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clear_hold <= 1'b1;
    else        clear_hold <= int_rst;

  assign cmp_clr = int_rst | clear_hold;

endmodule

// One input vector and one output vector, because vlnggen reorders ports.
module cal_ctrl (
  input  logic [4:0]  in_bits,    // tmode, comp, rst_n, clk
  output logic [10:0] out_bits    // cmp_clr, done, int_rst, fb_en, cal, round, trim
);

  cal_ctrl_core core (
    .clk     (in_bits[0]),
    .rst_n   (in_bits[1]),
    .comp    (in_bits[2]),
    .tmode   (in_bits[4:3]),
    .trim    (out_bits[4:0]),
    .round   (out_bits[5]),
    .cal     (out_bits[6]),
    .fb_en   (out_bits[7]),
    .int_rst (out_bits[8]),
    .done    (out_bits[9]),
    .cmp_clr (out_bits[10])
  );

endmodule
