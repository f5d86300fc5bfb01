// =============================================================================
// trim_search.sv  --  five-bit successive-approximation trim search
// =============================================================================

module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] trim,
  output logic       half,
  output logic       sel_ref,
  output logic       cmp_en,
  output logic       done,
  output logic       sat
);

  logic sel_sensor;

  assign sel_ref = ~sel_sensor;

  // ---------------------------------------------------------------------------
  // Schedule decode
  // ---------------------------------------------------------------------------

  logic       started;
  logic [4:0] period;
  logic [4:0] trial;
  logic [4:0] decided;
  logic       sample;
  logic       fire_next;

  always_comb begin
    sample    = 1'b0;
    fire_next = 1'b0;
    case (period)
      5'd3, 5'd6, 5'd9, 5'd12, 5'd15:  fire_next = 1'b1;
      5'd4, 5'd7, 5'd10, 5'd13, 5'd16: sample    = 1'b1;
      default: ;
    endcase
  end

  // Keep the trial bit when Z is still above vcmp
  assign decided = cmp ? trim : trim & ~trial;

  // ---------------------------------------------------------------------------
  // Search registers
  // ---------------------------------------------------------------------------

  // Period 0 starts on the first rising edge after reset release. Only the
  // started flop changes on that edge, so a release close to the edge can
  // delay the schedule by one period but cannot split it.
  //
  // The select is held inverted so that every register resets to zero.
  // Under d_cosim the model starts with all registers at zero and applies an
  // asynchronous reset only on an edge, and this keeps the reference
  // selected from time zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started    <= 1'b0;
      period     <= 5'd0;
      trial      <= 5'd0;
      trim       <= 5'd0;
      sel_sensor <= 1'b0;
      half       <= 1'b0;
      done       <= 1'b0;
      sat        <= 1'b0;
    end else if (!started) begin
      started <= 1'b1;
    end else if (!done) begin
      period <= period + 5'd1;

      if (period == 5'd1) begin
        trial <= 5'b10000;
        trim  <= 5'b10000;
      end else if (sample) begin
        trial <= trial >> 1;
        trim  <= decided | (trial >> 1);
      end

      if (period == 5'd16) begin
        sel_sensor <= 1'b1;
        half       <= 1'b1;
        done       <= 1'b1;
        sat        <= (decided == 5'd0) || (decided == 5'd31);
      end
    end
  end

  // Comparator clock enable
  // The channel holds the comparator clock high (reset) while cmp_en is low,
  // so cmp_en must change only while clk is high, on the rising edge. An edge
  // in the low phase would pass a runt evaluate pulse. It is high for the one
  // period whose falling edge fires the comparator.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_en <= 1'b0;
    else        cmp_en <= fire_next;
  end

endmodule
