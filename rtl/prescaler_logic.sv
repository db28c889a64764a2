// ----------------------------------------------------------------------
// prescaler_logic.sv  Calibration logic of the prescaler
// ----------------------------------------------------------------------

// The reference clock port is named ref, a SystemVerilog keyword, so it is
// written as an escaped identifier.
module prescaler_logic (
  input  logic       \ref ,
  input  logic       clk_ring,
  input  logic       rst_n,
  input  logic [9:0] target,
  output logic [5:0] code,
  output logic       inj_en,
  output logic       done,
  output logic       range_error
);

  logic       count_enable;
  logic       count_clear;
  logic [1:0] ring_phase;
  logic [7:0] ring_upper;

  calibrator calibrator (
    .clock        (\ref ),
    .rst_n        (rst_n),
    .target       (target),
    .ring_phase   (ring_phase),
    .ring_upper   (ring_upper),
    .count_enable (count_enable),
    .count_clear  (count_clear),
    .code         (code),
    .inj_en       (inj_en),
    .done         (done),
    .range_error  (range_error)
  );

  ring_counter ring_counter (
    .clk_ring     (clk_ring),
    .count_enable (count_enable),
    .count_clear  (count_clear),
    .phase        (ring_phase),
    .upper        (ring_upper)
  );

endmodule
