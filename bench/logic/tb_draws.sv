// ----------------------------------------------------------------------
// tb_draws.sv  One calibration search per line of a draw file
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_draws;

  localparam real ReferenceHalfNs = 1.0e3 / 96.0 / 2.0;
  localparam int  TimeoutCycles   = 1000;
  localparam int  ReleaseCycles   = 3;

  logic       ref_clock  = 1'b0;
  logic       ring_clock = 1'b0;
  logic       rst_n      = 1'b1;
  logic [9:0] target     = 10'd0;
  logic [5:0] code;
  logic       inj_en;
  logic       done;
  logic       range_error;

  real period_ps [0:63];
  bit  running = 1'b0;

  always #(ReferenceHalfNs) ref_clock = ~ref_clock;

  // Ring with the periods of the present draw
  always begin
    wait (running);
    if ($isunknown(code)) #(period_ps[0] / 2000.0);
    else                  #(period_ps[code] / 2000.0);
    ring_clock = ~ring_clock;
  end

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
  // Draws
  // ----------------------------------------------------------------------

  // Each line is "draw target period_0 ... period_63" with periods in ps.
  // Every search starts from a reset held over several reference cycles,
  // so no state carries from one draw to the next.
  initial begin : run
    string  path;
    string  line;
    integer file;
    integer fields;
    integer offset;
    integer consumed;
    integer draw;
    integer target_value;
    integer line_number;
    integer cycles;
    real    value;
    real    release_time;
    real    done_time;

    if (!$value$plusargs("draws=%s", path)) $fatal(1, "+draws=PATH is required");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "draw file %s cannot be opened", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;

      fields = $sscanf(line, "%d %d", draw, target_value);
      if (fields != 2 || target_value < 0 || target_value > 1023)
        $fatal(1, "draw file line %0d: expected 'draw target' and 64 periods", line_number);

      // Skip the two leading fields, then read 64 periods
      offset = 0;
      for (int field = 0; field < 2; field++) begin
        while (offset < line.len() && line[offset] == " ") offset++;
        while (offset < line.len() && line[offset] != " ") offset++;
      end
      for (int index = 0; index < 64; index++) begin
        while (offset < line.len() && line[offset] == " ") offset++;
        consumed = offset;
        while (offset < line.len() && line[offset] != " " && line[offset] != "\n") offset++;
        if (offset == consumed)
          $fatal(1, "draw file line %0d: %0d periods, 64 are needed", line_number, index);
        fields = $sscanf(line.substr(consumed, offset - 1), "%f", value);
        if (fields != 1 || !(value > 0.0))
          $fatal(1, "draw file line %0d: period %0d is not positive", line_number, index);
        period_ps[index] = value;
      end

      // Search
      target  = target_value[9:0];
      running = 1'b1;
      rst_n   = 1'b0;
      repeat (ReleaseCycles) @(negedge ref_clock);
      rst_n        = 1'b1;
      release_time = $realtime;
      done_time    = -1.0;

      cycles = 0;
      while (done !== 1'b1 && cycles < TimeoutCycles) begin
        @(posedge ref_clock or posedge done);
        if (done === 1'b1) done_time = $realtime;
        else cycles++;
      end

      $display("DRAW %0d code=%0d range_error=%0d done=%0d search_ps=%0d",
               draw, code, range_error, done === 1'b1,
               (done_time < 0.0) ? -1 : $rtoi((done_time - release_time) * 1000.0));
    end
    $fclose(file);
    $display("DRAWS done");
    $finish;
  end

endmodule
