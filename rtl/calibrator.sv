// ----------------------------------------------------------------------
// calibrator.sv  Successive-approximation search of the bank code
// ----------------------------------------------------------------------

module calibrator (
  input  logic       clock,
  input  logic       rst_n,
  input  logic [9:0] target,
  input  logic [1:0] ring_phase,
  input  logic [7:0] ring_upper,
  output logic       count_enable,
  output logic       count_clear,
  output logic [5:0] code,
  output logic       inj_en,
  output logic       done,
  output logic       range_error
);

  // ----------------------------------------------------------------------
  // Trial timing in reference cycles
  // ----------------------------------------------------------------------

  localparam int SettleCycles = 2;
  localparam int WindowCycles = 64;
  localparam int CrossCycles  = 2;
  localparam int WindowStart  = SettleCycles;
  localparam int WindowEnd    = SettleCycles + WindowCycles;
  localparam int LastCycle    = SettleCycles + WindowCycles + CrossCycles - 1;

  typedef enum logic [1:0] {
    Search,
    Choose,
    Finished
  } state_t;

  state_t      state;
  logic  [6:0] cycle;
  logic  [6:0] next_cycle;
  logic  [5:0] trial_bit;
  logic  [5:0] result;
  logic  [9:0] kept_count;
  logic  [9:0] previous_kept_count;
  logic  [9:0] rejected_count;
  logic  [9:0] ring_count;
  logic        trial_kept;
  logic [10:0] kept_distance;
  logic [10:0] rejected_distance;
  logic [10:0] top_step;

  // ----------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ----------------------------------------------------------------------
  // Ring count
  // ----------------------------------------------------------------------

  // The upper count steps on the second Johnson state, so it runs one
  // ahead while bit 1 is high. The ring side is static when this is read.
  assign ring_count = {ring_upper - {7'd0, ring_phase[1]},
                       ring_phase[1], ring_phase[1] ^ ring_phase[0]};

  assign trial_kept = ring_count >= target;

  // ----------------------------------------------------------------------
  // Nearest code
  // ----------------------------------------------------------------------

  assign kept_distance     = {1'b0, kept_count} - {1'b0, target};
  assign rejected_distance = {1'b0, target} - {1'b0, rejected_count};
  assign top_step          = {1'b0, previous_kept_count} - {1'b0, kept_count};

  // ----------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------

  assign next_cycle = (cycle == LastCycle) ? 7'd0 : cycle + 7'd1;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state               <= Search;
      cycle               <= 7'd0;
      trial_bit           <= 6'b100000;
      result              <= 6'd0;
      kept_count          <= 10'd0;
      previous_kept_count <= 10'd0;
      rejected_count      <= 10'd0;
      count_enable        <= 1'b0;
      count_clear         <= 1'b1;
      code                <= 6'b100000;
      inj_en              <= 1'b0;
      done                <= 1'b0;
      range_error         <= 1'b0;
    end else begin
      case (state)
        Search: begin
          cycle        <= next_cycle;
          count_clear  <= (next_cycle == 7'd0);
          count_enable <= (next_cycle >= WindowStart) && (next_cycle < WindowEnd);

          if (cycle == LastCycle) begin
            if (trial_kept) begin
              result              <= result | trial_bit;
              previous_kept_count <= kept_count;
              kept_count          <= ring_count;
            end else begin
              rejected_count      <= ring_count;
            end
            trial_bit <= trial_bit >> 1;
            code      <= (trial_kept ? (result | trial_bit) : result) | (trial_bit >> 1);
            if (trial_bit[0]) state <= Choose;
          end
        end

        // Codes c and c + 1 were both counted unless every trial went
        // one way, so no further window is needed.
        Choose: begin
          state  <= Finished;
          inj_en <= 1'b1;
          done   <= 1'b1;
          if (result == 6'd0) begin
            code        <= 6'd0;
            range_error <= 1'b1;
          end else if (result == 6'd63) begin
            code        <= 6'd63;
            range_error <= $signed(kept_distance) > $signed(top_step);
          end else begin
            code        <= (rejected_distance < kept_distance) ? result + 6'd1 : result;
            range_error <= 1'b0;
          end
        end

        default: ;
      endcase
    end

endmodule
