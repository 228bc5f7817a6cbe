// ============================================================================
// encoder.sv  Thermometer to binary encoder of driflash
// ============================================================================

module encoder (
  input  logic        cke,
  input  logic        rst_n,
  input  logic [15:1] t,
  output logic [3:0]  code
);

  logic [15:1] t_q;
  logic [17:1] t_ext;
  logic [15:1] line;
  logic [3:0]  gray;
  logic [3:0]  binary;

  // ---------------------------------------------------------------------------
  // Thermometer register
  // ---------------------------------------------------------------------------
  // cke rises two gate delays before the comparators' ck, so t still holds the
  // previous sample's decisions, which the SR latches kept through the reset.
  always_ff @(posedge cke or negedge rst_n)
    if (!rst_n) t_q <= '0;
    else        t_q <= t;

  // ---------------------------------------------------------------------------
  // 1-of-N bubble corrector
  // ---------------------------------------------------------------------------
  assign t_ext = {2'b00, t_q};

  always_comb
    for (int i = 1; i <= 15; i++)
      line[i] = t_ext[i] & ~t_ext[i+1] & ~t_ext[i+2];

  // ---------------------------------------------------------------------------
  // Quasi-Gray ROM
  // ---------------------------------------------------------------------------
  // Line 0 (t[1] low) adds nothing, so the all-zero word is code 0.
  always_comb begin
    gray = '0;
    for (int i = 1; i <= 15; i++)
      if (line[i]) gray = gray | 4'(i ^ (i >> 1));
  end

  // ---------------------------------------------------------------------------
  // Gray to binary
  // ---------------------------------------------------------------------------
  assign binary[3] = gray[3];
  assign binary[2] = binary[3] ^ gray[2];
  assign binary[1] = binary[2] ^ gray[1];
  assign binary[0] = binary[1] ^ gray[0];

  // ---------------------------------------------------------------------------
  // Output register
  // ---------------------------------------------------------------------------
  always_ff @(posedge cke or negedge rst_n)
    if (!rst_n) code <= '0;
    else        code <= binary;

endmodule
