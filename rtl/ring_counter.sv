// ----------------------------------------------------------------------
// ring_counter.sv  Ring-rate Johnson counter and upper count
// ----------------------------------------------------------------------

module ring_counter (
  input  logic       clk_ring,
  input  logic       count_enable,
  input  logic       count_clear,
  output logic [1:0] phase,
  output logic [7:0] upper
);

  logic [1:0] enable_sync;
  logic       gated_clock;

  // Enable synchroniser
  // The clear is released only while count_enable is low, so a release
  // close to a ring edge leaves these flops at zero either way.
  always_ff @(posedge clk_ring or posedge count_clear)
    if (count_clear) enable_sync <= 2'b00;
    else             enable_sync <= {enable_sync[0], count_enable};

  clock_gate gate (
    .clock       (clk_ring),
    .enable      (enable_sync[1]),
    .gated_clock (gated_clock)
  );

  // Johnson counter
  // Bit 0 takes the inverse of bit 1 directly, so the loop at ring rate
  // holds no gate.
  always_ff @(posedge gated_clock or posedge count_clear)
    if (count_clear) phase <= 2'b00;
    else             phase <= {phase[0], ~phase[1]};

  // Upper count
  always_ff @(posedge phase[1] or posedge count_clear)
    if (count_clear) upper <= 8'd0;
    else             upper <= upper + 8'd1;

endmodule
