// ----------------------------------------------------------------------
// clock_gate.sv  Latch-based clock gate for the ring counter
// ----------------------------------------------------------------------

module clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  logic enable_latched;

  always_latch
    if (!clock) enable_latched <= enable;

  assign gated_clock = clock & enable_latched;

endmodule
