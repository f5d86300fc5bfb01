// =============================================================================
// reset_test.sv  --  unknown outputs of the trim search after reset
// =============================================================================

`timescale 1us / 1ns

module reset_test;

  localparam int HALF_US = 50;   // 10 kHz clock
  localparam int PERIODS = 30;   // one search of 18 periods and past done

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       released = 1'b0;
  real        target   = 13.5;
  logic       cmp;
  logic       cmp_clk;
  logic [4:0] trim;
  logic       half;
  logic       sel_ref;
  logic       cmp_en;
  logic       done;
  logic       sat;

  // No register of the search is initialised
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

  always #HALF_US clk = ~clk;

  // ---------------------------------------------------------------------------
  // Output checks
  // ---------------------------------------------------------------------------

  int   unknown_outputs = 0;
  int   edges           = 0;
  logic done_seen       = 1'b0;

  function automatic logic unknown(input logic [4:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic check_outputs();
    if (unknown(trim))    report("trim", $sformatf("%b", trim));
    if (unknown(half))    report("half", $sformatf("%b", half));
    if (unknown(sel_ref)) report("sel_ref", $sformatf("%b", sel_ref));
    if (unknown(cmp_en))  report("cmp_en", $sformatf("%b", cmp_en));
    if (unknown(done))    report("done", $sformatf("%b", done));
    if (unknown(sat))     report("sat", $sformatf("%b", sat));
    if (done === 1'b1) done_seen = 1'b1;
  endtask

  task automatic report(input string name, input string value);
    unknown_outputs++;
    if (unknown_outputs <= 20)
      $display("UNKNOWN at %0d us, edge %0d: %s is %s", $time, edges, name, value);
  endtask

  // Every edge from the first one after release
  always @(clk)
    if (released) begin
      edges++;
      check_outputs();
    end

  always @(trim or half or sel_ref or cmp_en or done or sat)
    if (edges > 0) check_outputs();

  // ---------------------------------------------------------------------------
  // Reset and one search
  // ---------------------------------------------------------------------------

  initial begin
    #(HALF_US * 5 / 2);
    rst_n = 1'b0;
    #(HALF_US * 4);
    rst_n    = 1'b1;
    released = 1'b1;

    wait (edges == 2 * PERIODS);
    #1;
    check_outputs();
    if (!done_seen)
      $fatal(1, "done never rose within %0d periods of reset release", PERIODS);
    $display("%0d edges checked", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
