// =============================================================================
// trim_search_cosim.sv  --  trim search packed for d_cosim
// =============================================================================

// vlnggen reorders the ports of its top module, so the search is reached
// through one input vector and one output vector.
module trim_search_cosim (
  input  logic [2:0] in_vec,
  output logic [9:0] out_vec
);

  trim_search search (
    .clk     (in_vec[0]),
    .rst_n   (in_vec[1]),
    .cmp     (in_vec[2]),
    .trim    (out_vec[4:0]),
    .sel_ref (out_vec[5]),
    .half    (out_vec[6]),
    .cmp_en  (out_vec[7]),
    .done    (out_vec[8]),
    .sat     (out_vec[9])
  );

endmodule
