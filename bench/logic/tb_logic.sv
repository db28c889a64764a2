// ----------------------------------------------------------------------
// tb_logic.sv  Self-checking testbench of the calibration logic
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module tb_logic;

  localparam real ReferenceHalfNs = 1.0e3 / 96.0 / 2.0;
  localparam real SearchLimitNs   = 4500.0;
  localparam int  WindowCycles    = 64;
  localparam int  TimeoutCycles   = 1000;
  localparam int  HoldCycles      = 20;

  logic       ref_clock = 1'b0;
  logic       rst_n;
  logic [9:0] target;
  logic [5:0] code;
  logic       inj_en;
  logic       done;
  logic       range_error;
  logic       ring_clock;

  integer failures  = 0;
  integer checks    = 0;
  integer ambiguous = 0;
  integer cases     = 0;

  integer count_low  [0:63];
  integer count_high [0:63];

  real    release_time;
  real    done_time;
  integer enable_mismatches;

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
  // Monitors
  // ----------------------------------------------------------------------

  always @(posedge done)
    if (done_time < 0.0) done_time = $realtime;

  // Injection must be off for the whole search and on once it is done.
  always @(negedge ref_clock)
    if (rst_n === 1'b1 && inj_en !== done) enable_mismatches++;

  // ----------------------------------------------------------------------
  // Expected counts
  // ----------------------------------------------------------------------

  // A window of 64 reference cycles holds floor or ceil of the ideal count.
  // Counts within 0.001 of an integer are given one count either way to
  // cover the femtosecond rounding of both clocks.
  task automatic expected_counts;
    real ideal;
    integer k;
    for (k = 0; k < 64; k++) begin
      ideal = WindowCycles * 2.0 * ReferenceHalfNs * 1000.0 / ring.period_ps[k];
      if (ideal - $floor(ideal + 0.5) < 0.001 && $floor(ideal + 0.5) - ideal < 0.001) begin
        count_low[k]  = $rtoi($floor(ideal + 0.5)) - 1;
        count_high[k] = $rtoi($floor(ideal + 0.5)) + 1;
      end else begin
        count_low[k]  = $rtoi($floor(ideal));
        count_high[k] = $rtoi($floor(ideal)) + 1;
      end
    end
  endtask

  // Outcomes that some choice of measured counts allows, one bit per
  // (code, range_error) at 2 * code + range_error. The nearer of the kept
  // code c and the rejected code c + 1 wins, a tie going to c.
  function automatic logic [127:0] outcomes(input integer goal);
    logic [127:0] allowed;
    integer c;
    integer kept_low;
    integer rejected_high;
    integer low_62;
    integer low_63;

    allowed = '0;

    if (count_low[1] < goal) allowed[1] = 1'b1;

    for (c = 1; c <= 62; c++)
      if (count_high[c] >= goal && count_low[c + 1] < goal) begin
        kept_low      = (count_low[c] > goal) ? count_low[c] : goal;
        rejected_high = (count_high[c + 1] < goal - 1) ? count_high[c + 1] : goal - 1;
        if (kept_low - goal <= goal - count_low[c + 1])       allowed[2 * c]       = 1'b1;
        if (goal - rejected_high < count_high[c] - goal)      allowed[2 * (c + 1)] = 1'b1;
      end

    if (count_high[63] >= goal) begin
      low_62 = (count_low[62] > goal) ? count_low[62] : goal;
      low_63 = (count_low[63] > goal) ? count_low[63] : goal;
      if (2 * count_high[63] - low_62 - goal > 0)  allowed[127] = 1'b1;
      if (2 * low_63 - count_high[62] - goal <= 0) allowed[126] = 1'b1;
    end

    return allowed;
  endfunction

  // Highest or lowest target whose only outcome is the one given, or -1.
  function automatic integer target_for_outcome(input integer want_code,
                                                input bit want_error,
                                                input bit highest);
    logic [127:0] allowed;
    integer goal;
    integer found;
    found = -1;
    for (goal = 0; goal < 1024; goal++) begin
      allowed = outcomes(goal);
      if ($countones(allowed) == 1 && allowed[2 * want_code + want_error])
        if (found < 0 || highest) found = goal;
    end
    return found;
  endfunction

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------

  task automatic fail(input string message);
    failures++;
    $display("FAIL  %s", message);
  endtask

  task automatic check_table;
    integer k;
    checks++;
    for (k = 1; k < 63; k++)
      if (count_low[k] < count_high[k + 1]) begin
        fail($sformatf("table: counts of codes %0d and %0d overlap", k, k + 1));
        return;
      end
  endtask

  task automatic wait_done(output bit finished);
    integer cycles;
    cycles = 0;
    while (done_time < 0.0 && cycles < TimeoutCycles) begin
      @(posedge ref_clock);
      cycles++;
    end
    finished = (done_time >= 0.0);
  endtask

  task automatic start_search(input integer goal, input real offset_ns);
    rst_n     = 1'b0;
    target    = goal[9:0];
    repeat (3) @(posedge ref_clock);
    #(offset_ns);
    done_time         = -1.0;
    enable_mismatches = 0;
    rst_n             = 1'b1;
    release_time      = $realtime;
  endtask

  // Checks the outcome, the search time and the held outputs of a search
  // that has been started.
  task automatic finish_search(input string label, input integer goal);
    logic [127:0] allowed;
    bit           finished;
    logic [5:0]   final_code;
    logic         final_error;
    real          search_ns;

    cases++;
    wait_done(finished);
    checks++;
    if (!finished) begin
      fail($sformatf("%s: target %0d, no done within %0d cycles", label, goal, TimeoutCycles));
      return;
    end

    search_ns = done_time - release_time;
    checks++;
    if (search_ns > SearchLimitNs || search_ns <= 0.0)
      fail($sformatf("%s: target %0d, done %.1f ns after release", label, goal, search_ns));

    @(negedge ref_clock);
    final_code  = code;
    final_error = range_error;
    allowed     = outcomes(goal);
    if ($countones(allowed) > 1) ambiguous++;
    checks++;
    if ($countones(allowed) == 0)
      fail($sformatf("%s: target %0d has no expected outcome", label, goal));
    else if (!allowed[2 * final_code + final_error])
      fail($sformatf("%s: target %0d gave code %0d range_error %0b", label, goal,
                     final_code, final_error));

    repeat (HoldCycles) begin
      @(negedge ref_clock);
      if (code !== final_code || range_error !== final_error || done !== 1'b1) begin
        fail($sformatf("%s: outputs moved after done", label));
        break;
      end
    end

    checks++;
    if (enable_mismatches != 0)
      fail($sformatf("%s: inj_en differed from done in %0d cycles", label, enable_mismatches));
  endtask

  task automatic run_case(input string label, input integer goal);
    real offset_ns;
    offset_ns = (cases * 3.7) - 10.4 * $floor(cases * 3.7 / 10.4);
    if (goal < 0) begin
      checks++;
      fail($sformatf("%s: no target in this table gives that outcome alone", label));
      return;
    end
    start_search(goal, offset_ns);
    finish_search(label, goal);
  endtask

  // Reset is pulsed low for pulse_ns after the search has run for
  // after_cycles reference cycles and a fraction of one.
  task automatic run_reset_case(input string label, input integer goal,
                                input integer after_cycles, input real pulse_ns);
    start_search(goal, 1.3);
    repeat (after_cycles) @(posedge ref_clock);
    #(2.9);
    rst_n = 1'b0;
    #(pulse_ns < 1.0 ? pulse_ns / 2.0 : 0.5);
    checks++;
    if (done !== 1'b0 || inj_en !== 1'b0 || range_error !== 1'b0)
      fail($sformatf("%s: outputs not cleared by reset", label));
    #(pulse_ns < 1.0 ? pulse_ns / 2.0 : pulse_ns - 0.5);
    done_time         = -1.0;
    enable_mismatches = 0;
    rst_n             = 1'b1;
    release_time      = $realtime;
    finish_search(label, goal);
  endtask

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  initial begin : cases_run
    integer fin_mhz;
    integer goal;
    logic [5:0] held_code;

    rst_n  = 1'b1;
    target = 10'd408;
    #1.0 rst_n = 1'b0;
    #1.0;

    expected_counts();
    check_table();

    // Band on a 5 MHz grid
    for (fin_mhz = 2350; fin_mhz <= 2550; fin_mhz += 5)
      run_case($sformatf("band %0d MHz", fin_mhz), (fin_mhz + 3) / 6);

    // Ends of the bank
    run_case("code 1, highest target",  target_for_outcome(1, 1'b0, 1'b1));
    run_case("code 1, lowest target",   target_for_outcome(1, 1'b0, 1'b0));
    run_case("code 63, highest target", target_for_outcome(63, 1'b0, 1'b1));
    run_case("code 63, lowest target",  target_for_outcome(63, 1'b0, 1'b0));

    // Targets beyond the bank
    run_case("too high, lowest target", target_for_outcome(0, 1'b1, 1'b0));
    run_case("too high, full scale",    1023);
    run_case("too low, highest target", target_for_outcome(63, 1'b1, 1'b1));
    run_case("too low, target 1",       1);

    // Reset during a search
    run_reset_case("reset in a window",        408, 150, 31.0);
    run_reset_case("reset glitch",             392, 300, 0.6);
    run_reset_case("reset in the last trial",  425, 405, 12.0);
    run_reset_case("reset at the settle",      408, 70, 5.0);

    // Target moved after done
    start_search(408, 4.4);
    finish_search("target moved after done", 408);
    held_code = code;
    target    = 10'd425;
    repeat (500) @(posedge ref_clock);
    checks++;
    if (code !== held_code || done !== 1'b1)
      fail("target moved after done: outputs changed without a reset");

    $display("table %s: %0d cases, %0d checks, %0d with two allowed outcomes",
             ring_table_name(), cases, checks, ambiguous);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  function automatic string ring_table_name;
    string path;
    if (!$value$plusargs("ring_table=%s", path)) path = "unknown";
    return path;
  endfunction

endmodule
