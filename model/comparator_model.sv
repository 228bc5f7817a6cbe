// ============================================================================
// comparator_model.sv  StrongARM comparator and its SR latch
// ============================================================================

`timescale 1ns / 1fs

module comparator_model #(
  parameter int INDEX = 1
) (
  input  real  vin_mv,
  input  logic ck,
  output logic t
);

  import model_parameters::*;

  localparam int NORMAL_SCALE = 1000000;

  integer noise_seed;
  real    sample_mv;
  real    overdrive;
  real    delay;
  logic   decision;

  // Latch reset at power-up, own noise stream
  initial begin
    t = 1'b0;
    wait (loaded);
    noise_seed = seed * 16 + INDEX;
  end

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------
  always @(posedge ck) begin
    sample_mv = vin_mv + noise_mv[INDEX] * $dist_normal(noise_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    decision  = sample_mv > trip_mv[INDEX];
    overdrive = decision ? sample_mv - trip_mv[INDEX] : trip_mv[INDEX] - sample_mv;
    delay     = decision_delay_ns(INDEX, overdrive);

    // A decision still regenerating when ck falls leaves the latch as it was
    if (delay <= high_phase_ns()) t <= #(delay) decision;
  end

endmodule
