// ----------------------------------------------------------------------
// tb_reset.sv  Unknown outputs of the calibration logic around reset
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_reset;

  localparam real ReferenceHalfNs = 1.0e3 / 96.0 / 2.0;
  localparam int  ResetCycles     = 16;
  localparam int  RunCycles       = 600;
  localparam int  MidSearchCycles = 200;

  logic       ref_clock = 1'b0;
  logic       rst_n;
  logic [9:0] target;
  logic [5:0] code;
  logic       inj_en;
  logic       done;
  logic       range_error;
  logic       ring_clock;

  integer unknown = 0;
  integer samples = 0;
  integer done_seen = 0;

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

  // A reduction XOR of the outputs is X when any bit is X or Z.
  task automatic sample(input integer cycles);
    repeat (cycles) begin
      @(negedge ref_clock);
      samples++;
      if ((^{code, inj_en, done, range_error}) === 1'bx) begin
        unknown++;
        if (unknown <= 10)
          $display("unknown output at %.3f ns: code %b inj_en %b done %b range_error %b",
                   $realtime, code, inj_en, done, range_error);
      end
      if (done === 1'b1) done_seen++;
    end
  endtask

  initial begin
    // Power-up state is unknown until reset is applied.
    rst_n  = 1'b1;
    target = 10'd408;
    repeat (4) @(posedge ref_clock);

    #2.3 rst_n = 1'b0;
    #0.1 sample(ResetCycles);
    #3.1 rst_n = 1'b1;
    sample(RunCycles);

    // Reset again in the middle of a search
    #1.7 rst_n = 1'b0;
    #0.1 sample(ResetCycles);
    #4.4 rst_n = 1'b1;
    sample(MidSearchCycles);
    #2.2 rst_n = 1'b0;
    #0.1 sample(ResetCycles);
    #1.9 rst_n = 1'b1;
    sample(RunCycles);

    $display("%0d samples, %0d with done high", samples, done_seen);
    if (done_seen == 0)
      $fatal(1, "done never rose, so no output was sampled after a search");
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
