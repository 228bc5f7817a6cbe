// ============================================================================
// driflash_model.sv  Real-number model of the driflash converter
// ============================================================================

`timescale 1ns / 1fs

module driflash_model (
  input  real        vin_mv,
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] code
);

  import model_parameters::*;

  logic [15:1] ck  = '0;
  logic        cke = 1'b0;
  logic [15:1] t;

  // ---------------------------------------------------------------------------
  // Clock tree
  // ---------------------------------------------------------------------------
  // Every comparator clock lags clk by the tree's delay plus that comparator's
  // sampling offset, so that a negative offset still falls after the clk edge.
  for (genvar k = 1; k <= COMPARATORS; k++) begin : tree
    always @(clk) ck[k] <= #(CLOCK_TREE_NS + 1.0e-3 * offset_ps[k]) clk;
  end

  always @(clk) cke <= #(CLOCK_TREE_NS - CKE_LEAD_NS) clk;

  // ---------------------------------------------------------------------------
  // Comparators and SR latches
  // ---------------------------------------------------------------------------
  for (genvar k = 1; k <= COMPARATORS; k++) begin : comparator
    comparator_model #(.INDEX(k)) u_comparator (.vin_mv(vin_mv), .ck(ck[k]), .t(t[k]));
  end

  // ---------------------------------------------------------------------------
  // Encoder
  // ---------------------------------------------------------------------------
  encoder u_encoder (.cke(cke), .rst_n(rst_n), .t(t), .code(code));

endmodule
