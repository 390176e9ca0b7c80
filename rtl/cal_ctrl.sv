// Trim search and test-mode sequencer, clocked once a frame.
module cal_ctrl (
  input  logic [4:0] in_bits,
  output logic [9:0] out_bits
);

  // PORTS
  logic       clk;
  logic       rst_n;
  logic       comp;        // 1: code under test is too high
  logic [1:0] tmode_pins;

  assign clk        = in_bits[0];
  assign rst_n      = in_bits[1];
  assign comp       = in_bits[2];
  assign tmode_pins = in_bits[4:3];

  // RESET SYNCHRONISER
  // rst_n clears every flop directly, and the search stays frozen in its reset
  // state until reset_n rises, so the release is timed by the clock. A flop
  // that leaves reset close to an edge loads its own reset value either way.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TMODE SYNCHRONISER
  logic [1:0] tmode_meta;
  logic [1:0] tmode_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tmode_meta <= 2'b00;
      tmode_sync <= 2'b00;
    end else begin
      tmode_meta <= tmode_pins;
      tmode_sync <= tmode_meta;
    end

  // {cal, fb_en} for each TMODE
  function automatic logic [1:0] mode_outputs(input logic [1:0] tmode);
    case (tmode)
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
  logic [4:0] trim;
  logic       round;
  logic       cal;
  logic       fb_en;
  logic       int_rst;
  logic       done;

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
              {cal, fb_en}  <= mode_outputs(tmode_sync);
              tmode_applied <= tmode_sync;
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

        // Any change of the synchronised pins, 00 to 11 included, resets the
        // integrators for one frame.
        FINISHED: begin
          int_rst       <= tmode_sync != tmode_applied;
          tmode_applied <= tmode_sync;
          {cal, fb_en}  <= mode_outputs(tmode_sync);
        end
      endcase
    end

  // OUTPUTS
  assign out_bits = {done, int_rst, fb_en, cal, round, trim};

endmodule
