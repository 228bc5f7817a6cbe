// ============================================================================
// model_parameters.sv  Run-time parameters of the driflash model
// ============================================================================

package model_parameters;

  localparam int  COMPARATORS   = 15;
  localparam int  MAX_DELAYS    = 16;
  localparam real CLOCK_TREE_NS = 1.0;
  localparam real CKE_LEAD_NS   = 0.1;
  localparam real PI            = 3.14159265358979323846;

  // ---------------------------------------------------------------------------
  // Stimulus and comparators
  // ---------------------------------------------------------------------------
  bit  loaded = 1'b0;

  int  samples;
  int  cycles;
  real sample_rate_mhz;
  real amplitude_mv;
  real phase_deg;
  int  seed;

  real trip_mv      [1:COMPARATORS];
  real offset_ps    [1:COMPARATORS];
  real noise_mv     [1:COMPARATORS];
  int  delays       [1:COMPARATORS];
  real overdrive_mv [1:COMPARATORS][0:MAX_DELAYS-1];
  real delay_ns     [1:COMPARATORS][0:MAX_DELAYS-1];

  function automatic real period_ns();
    return 1.0e3 / sample_rate_mhz;
  endfunction

  function automatic real high_phase_ns();
    return 0.5 * period_ns();
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  // $fscanf cannot write an element of a package array, so every value goes
  // through a local variable first.
  task automatic load(input string path);
    integer file, got, k, rows;
    real    trip, offset, noise, overdrive, delay, rate, amplitude, phase;
    int     length, bin, base;
    string  word;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_parameters: cannot open %s", path);

    got = $fscanf(file, " samples %d cycles %d sample_rate_mhz %f amplitude_mv %f phase_deg %f seed %d",
                  length, bin, rate, amplitude, phase, base);
    if (got != 6) $fatal(1, "model_parameters: %s: stimulus lines are garbled", path);
    samples         = length;
    cycles          = bin;
    sample_rate_mhz = rate;
    amplitude_mv    = amplitude;
    phase_deg       = phase;
    seed            = base;

    for (int i = 1; i <= COMPARATORS; i++) begin
      got = $fscanf(file, " comparator %d trip_mv %f offset_ps %f noise_mv %f delays %d",
                    k, trip, offset, noise, rows);
      if (got != 5 || k != i) $fatal(1, "model_parameters: %s: line of comparator %0d is garbled", path, i);
      if (rows < 1 || rows > MAX_DELAYS)
        $fatal(1, "model_parameters: %s: comparator %0d has %0d delays, not 1..%0d", path, i, rows, MAX_DELAYS);
      trip_mv[i]   = trip;
      offset_ps[i] = offset;
      noise_mv[i]  = noise;
      delays[i]    = rows;
      for (int j = 0; j < rows; j++) begin
        got = $fscanf(file, " delay %f %f", overdrive, delay);
        if (got != 2) $fatal(1, "model_parameters: %s: delay %0d of comparator %0d is garbled", path, j, i);
        overdrive_mv[i][j] = overdrive;
        delay_ns[i][j]     = delay;
      end
    end

    got = $fscanf(file, " %s", word);
    if (got != 1 || word != "end") $fatal(1, "model_parameters: %s: no end line after comparator 15", path);
    $fclose(file);
    loaded = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Decision delay
  // ---------------------------------------------------------------------------
  // Delay is piecewise linear in ln(overdrive), the StrongARM's regeneration
  // law. Below the table the first segment carries on, so a vanishing
  // overdrive never completes; above it the last delay holds.
  function automatic real decision_delay_ns(input int k, input real overdrive);
    int  i;
    real slope;

    if (delays[k] == 1 || overdrive >= overdrive_mv[k][delays[k] - 1])
      return delay_ns[k][delays[k] - 1];

    i = 0;
    while (i < delays[k] - 2 && overdrive >= overdrive_mv[k][i + 1]) i++;
    slope = (delay_ns[k][i + 1] - delay_ns[k][i]) / $ln(overdrive_mv[k][i + 1] / overdrive_mv[k][i]);
    if (slope == 0.0) return delay_ns[k][i];
    return delay_ns[k][i] + slope * $ln(overdrive / overdrive_mv[k][i]);
  endfunction

endpackage
