// ----------------------------------------------------------------------
// cosim_top.sv  Prescaler logic packed for ngspice's d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim hands the first node of an instance's list to the leftmost bit
// of a vector, so the deck lists its nodes in the order of these
// concatenations.
module cosim_top #(
  parameter int Target = 408
) (
  input  logic [2:0] pins_in,
  output logic [8:0] pins_out
);

  logic       reference;
  logic       ring_clock;
  logic       rst_n;
  logic [5:0] code;
  logic       inj_en;
  logic       done;
  logic       range_error;

  assign {reference, ring_clock, rst_n} = pins_in;
  assign pins_out = {done, range_error, inj_en, code};

  prescaler_logic dut (
    .\ref        (reference),
    .clk_ring    (ring_clock),
    .rst_n       (rst_n),
    .target      (Target[9:0]),
    .code        (code),
    .inj_en      (inj_en),
    .done        (done),
    .range_error (range_error)
  );

  // ----------------------------------------------------------------------
  // Trace
  // ----------------------------------------------------------------------

  // ngspice prints its progress into the same stream as $display, so the
  // trace goes to a file of its own in the run folder.
  integer trace;
  integer kept_count;
  integer rejected_count;
  real    release_time;
  real    window_start;
  real    done_time;

  initial begin
    trace = $fopen("logic_trace.txt", "w");
    if (trace == 0) $fatal(1, "logic_trace.txt cannot be opened");
    release_time = -1.0;
    done_time    = -1.0;
  end

  always @(posedge rst_n) begin
    release_time = $realtime;
    $fdisplay(trace, "RELEASE ps=%0d", $rtoi(release_time * 1000.0));
    $fflush(trace);
  end

  always @(posedge dut.calibrator.count_enable)
    window_start = $realtime;

  always @(negedge dut.calibrator.count_enable)
    if (dut.calibrator.reset_n === 1'b1) begin
      $fdisplay(trace, "WINDOW code=%0d start_ps=%0d stop_ps=%0d", code,
                $rtoi(window_start * 1000.0), $rtoi($realtime * 1000.0));
      $fflush(trace);
    end

  always @(posedge reference)
    if (dut.calibrator.reset_n === 1'b1 && dut.calibrator.trial_bit != 6'd0
        && dut.calibrator.cycle == dut.calibrator.LastCycle) begin
      $fdisplay(trace, "TRIAL code=%0d count=%0d kept=%0d",
                code, dut.calibrator.ring_count, dut.calibrator.trial_kept);
      $fflush(trace);
    end

  // The code settles in the same update as done, so it is read 1 ns later.
  always @(posedge done) begin
    done_time = $realtime;
    #1.0;
    kept_count     = (dut.calibrator.result == 6'd0)  ? -1 : dut.calibrator.kept_count;
    rejected_count = (dut.calibrator.result == 6'd63) ? -1 : dut.calibrator.rejected_count;
    $fdisplay(trace, {"SEARCH code=%0d range_error=%0d done=%0d search_ps=%0d ",
                      "kept_count=%0d rejected_count=%0d"},
              code, range_error, done, $rtoi((done_time - release_time) * 1000.0),
              kept_count, rejected_count);
    $fflush(trace);
  end

endmodule
