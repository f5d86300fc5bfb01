// =============================================================================
// channel_model.sv  --  behavioural channel around the trim search
// =============================================================================

// The target is the trim code at which the trial Rf reaches Rref. Z is
// above vcmp, and cmp high, while the trial code is below it.
module channel_model (
  input  logic       clk,
  input  logic       cmp_en,
  input  logic [4:0] trim,
  input  real        target,
  output logic       cmp_clk,
  output logic       cmp
);

  // Gated comparator clock, held high (reset) while cmp_en is low
  assign cmp_clk = ~(cmp_en & ~clk);

  // The decision is left unset until the first firing, as the latch powers
  // up in an unknown state.
  always @(negedge cmp_clk)
    cmp <= real'(trim) < target;

endmodule
