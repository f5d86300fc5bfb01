// =============================================================================
// trim_search_tb.sv  --  self-checking bench of the trim search
// =============================================================================

`timescale 1us / 1ns

module trim_search_tb;

  localparam int HALF_US      = 50;   // 10 kHz clock
  localparam int BITS         = 5;
  localparam int DONE_AT      = 17;   // first period with done high
  localparam int PERIODS      = 22;   // periods run after each reset release
  localparam int STOP_PERIODS = 40;
  localparam int LISTED       = 20;   // failures printed in full

  logic       clk     = 1'b0;
  logic       running = 1'b1;
  logic       rst_n   = 1'b0;
  real        target  = 0.0;
  logic       cmp;
  logic       cmp_clk;
  logic [4:0] trim;
  logic       half;
  logic       sel_ref;
  logic       cmp_en;
  logic       done;
  logic       sat;

  trim_search dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .trim    (trim),
    .half    (half),
    .sel_ref (sel_ref),
    .cmp_en  (cmp_en),
    .done    (done),
    .sat     (sat)
  );

  channel_model channel (
    .clk     (clk),
    .cmp_en  (cmp_en),
    .trim    (trim),
    .target  (target),
    .cmp_clk (cmp_clk),
    .cmp     (cmp)
  );

  // Clock, held in its phase while running is low
  always begin
    #HALF_US;
    if (running) clk = ~clk;
  end

  // ---------------------------------------------------------------------------
  // Checks and expected values
  // ---------------------------------------------------------------------------

  int   failures = 0;
  int   checks   = 0;
  int   searches = 0;
  int   edges    = 0;
  int   firings  = 0;
  int   expected = 0;
  logic checking = 1'b0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= LISTED)
        $display("FAIL at %0d us, target %0.1f: %s", $time, target, what);
    end
  endtask

  // Largest code below the target, found by a plain scan
  function automatic int expected_code(input real goal);
    int below = 0;
    for (int code = 0; code < 32; code++)
      if (real'(code) < goal) below++;
    return below == 0 ? 0 : below - 1;
  endfunction

  // Code shown in each period: decided bits above the trial bit
  function automatic int trial_code(input int period);
    int bit_index;
    if (period < 2) return 0;
    if (period >= DONE_AT) return expected;
    bit_index = BITS - 1 - (period - 2) / 3;
    return (expected & ~((1 << (bit_index + 1)) - 1)) | (1 << bit_index);
  endfunction

  function automatic logic fires_in(input int period);
    return period >= 4 && period < DONE_AT && (period - 4) % 3 == 0;
  endfunction

  task automatic check_period(input int period);
    logic searching = period < DONE_AT;
    logic saturated = expected == 0 || expected == 31;
    check(int'(trim) == trial_code(period),
          $sformatf("period %0d, trim %0d where %0d was expected", period, trim, trial_code(period)));
    check(done == !searching, $sformatf("period %0d, done %0d", period, done));
    check(half == !searching, $sformatf("period %0d, half %0d", period, half));
    check(sel_ref == searching, $sformatf("period %0d, sel_ref %0d", period, sel_ref));
    check(cmp_en == fires_in(period), $sformatf("period %0d, cmp_en %0d", period, cmp_en));
    check(sat == (!searching && saturated), $sformatf("period %0d, sat %0d", period, sat));
  endtask

  task automatic check_reset();
    check(trim == 5'd0, $sformatf("trim %0d in reset", trim));
    check(!half, "half high in reset");
    check(sel_ref, "sel_ref low in reset");
    check(!cmp_en, "cmp_en high in reset");
    check(!done, "done high in reset");
    check(!sat, "sat high in reset");
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  // Period 0 starts on the first rising edge after reset release
  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= 0;
    else        edges <= edges + 1;

  always @(posedge clk) begin
    #1;
    if (checking) check_period(edges - 1);
  end

  // Each firing falls in the last period of its trial bit
  always @(negedge cmp_clk) begin
    check(rst_n, "comparator fired in reset");
    check(!done, "comparator fired after done");
    check(edges - 1 == 4 + 3 * firings,
          $sformatf("firing %0d in period %0d", firings + 1, edges - 1));
    firings++;
  end

  // An enable edge in the low phase would pass a runt evaluate pulse
  always @(cmp_en)
    if (rst_n) check(clk, "cmp_en changed while clk was low");

  always @(trim or half or sel_ref or done or sat)
    if (rst_n) check(clk, "an output changed while clk was low");

  // ---------------------------------------------------------------------------
  // Search steps
  // ---------------------------------------------------------------------------

  // Reset held over two rising edges
  task automatic hold_reset();
    rst_n    = 1'b0;
    checking = 1'b0;
    #1;
    check_reset();
    repeat (2) begin
      @(posedge clk);
      #1;
      check_reset();
    end
  endtask

  // Release in the middle of a low phase
  task automatic release_reset(input real goal);
    target   = goal;
    expected = expected_code(goal);
    @(negedge clk);
    #(HALF_US / 2);
    firings  = 0;
    rst_n    = 1'b1;
    checking = 1'b1;
    searches++;
  endtask

  // Middle of the high or the low phase of one period
  task automatic wait_phase(input int period, input logic high);
    while (edges < period + 1) begin
      @(posedge clk);
      #1;
    end
    if (!high) @(negedge clk);
    #(HALF_US / 2 - 1);
  endtask

  task automatic stop_clock();
    logic [4:0] held_trim    = trim;
    int         held_firings = firings;
    running = 1'b0;
    repeat (STOP_PERIODS) begin
      #(2 * HALF_US);
      check(trim == held_trim, $sformatf("trim %0d with the clock stopped, %0d before", trim, held_trim));
      check(!done, "done high with the clock stopped");
      check(firings == held_firings, "comparator fired with the clock stopped");
    end
    running = 1'b1;
  endtask

  task automatic finish_search();
    wait_phase(PERIODS - 1, 1'b1);
    check(int'(trim) == expected, $sformatf("final trim %0d where %0d was expected", trim, expected));
    check(half, "half low after done");
    check(done, "done low at the end");
    check(sat == (expected == 0 || expected == 31), $sformatf("sat %0d at final code %0d", sat, expected));
    check(!sel_ref, "sel_ref high after done");
    check(firings == BITS, $sformatf("%0d firings in one search", firings));
    checking = 1'b0;
  endtask

  task automatic search(input real goal);
    hold_reset();
    release_reset(goal);
    finish_search();
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    // Every target in half-code steps, past both ends of the range
    for (int step = -4; step <= 68; step++)
      search(step / 2.0);

    // Reset during a search in either phase; every bit changes on restart
    for (int period = 0; period < PERIODS; period++)
      for (int high = 0; high < 2; high++) begin
        hold_reset();
        release_reset(21.5);
        wait_phase(period, high[0]);
        hold_reset();
        release_reset(10.5);
        finish_search();
      end

    // Clock stopped in either phase of every period before done
    for (int period = 0; period < DONE_AT; period++)
      for (int high = 0; high < 2; high++) begin
        hold_reset();
        release_reset((period * 7 % 32) + 0.5);
        wait_phase(period, high[0]);
        stop_clock();
        finish_search();
      end

    $display("%0d checks over %0d searches", checks, searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
