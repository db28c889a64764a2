// ----------------------------------------------------------------------
// tb_search.sv  One calibration search for the Python driver
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_search;

  localparam real ReferenceHalfNs = 1.0e3 / 96.0 / 2.0;
  localparam int  TimeoutCycles   = 1000;

  logic       ref_clock = 1'b0;
  logic       rst_n;
  logic [9:0] target;
  logic [5:0] code;
  logic       inj_en;
  logic       done;
  logic       range_error;
  logic       ring_clock;

  real    release_time;
  real    done_time;
  integer search_ps;
  integer kept_count;
  integer rejected_count;

  always #(ReferenceHalfNs) ref_clock = ~ref_clock;

  ring_model ring (
    .code  (code),
    .clock (ring_clock)
  );

  prescaler_logic dut (
    .\ref        (ref_clock),
    .clk_ring    (ring_clock),
    .rst_n       (rst_n),
    .target      (target),
    .code        (code),
    .inj_en      (inj_en),
    .done        (done),
    .range_error (range_error)
  );

  // ----------------------------------------------------------------------
  // Trial trace
  // ----------------------------------------------------------------------

  always @(posedge ref_clock)
    if (dut.calibrator.reset_n === 1'b1 && dut.calibrator.trial_bit != 6'd0
        && dut.calibrator.cycle == dut.calibrator.LastCycle)
      $display("TRIAL code=%0d count=%0d kept=%0d",
               code, dut.calibrator.ring_count, dut.calibrator.trial_kept);

  always @(posedge done)
    if (done_time < 0.0) done_time = $realtime;

  // ----------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------

  initial begin : run
    integer target_value;
    integer release_ps;
    integer cycles;

    if (!$value$plusargs("target=%d", target_value))
      $fatal(1, "+target=N is required");
    if ($isunknown(target_value) || target_value < 0 || target_value > 1023)
      $fatal(1, "target must be 0 to 1023");
    if (!$value$plusargs("release_ps=%d", release_ps)) release_ps = 100000;
    if ($isunknown(release_ps) || release_ps < 2000)
      $fatal(1, "release_ps must be at least 2000");

    target    = target_value[9:0];
    done_time = -1.0;
    rst_n     = 1'b1;

    // Reset is asserted after time zero so that every flop sees the edge.
    #1.0 rst_n = 1'b0;
    #(release_ps / 1000.0 - 1.0);
    rst_n        = 1'b1;
    release_time = $realtime;

    cycles = 0;
    while (done_time < 0.0 && cycles < TimeoutCycles) begin
      @(posedge ref_clock);
      cycles++;
    end
    repeat (2) @(posedge ref_clock);

    search_ps      = (done_time < 0.0) ? -1 : $rtoi((done_time - release_time) * 1000.0);
    kept_count     = (dut.calibrator.result == 6'd0)  ? -1 : dut.calibrator.kept_count;
    rejected_count = (dut.calibrator.result == 6'd63) ? -1 : dut.calibrator.rejected_count;
    $display({"SEARCH code=%0d range_error=%0d done=%0d search_ps=%0d ",
              "kept_count=%0d rejected_count=%0d"},
             code, range_error, done, search_ps, kept_count, rejected_count);
    $finish;
  end

endmodule
