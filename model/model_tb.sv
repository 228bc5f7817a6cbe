// ============================================================================
// model_tb.sv  Coherent sine stimulus and code record of the model
// ============================================================================

`timescale 1ns / 1fs

module model_tb;

  import model_parameters::*;

  localparam int  WARMUP_CYCLES = 8;
  localparam int  LATENCY       = 2;
  localparam real STEP_NS       = 1.0e-3;

  real        vin_mv = 0.0;
  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic [3:0] code;

  string  parameter_path;
  string  code_path;
  integer record;
  int     window;
  real    phase;
  real    increment;

  driflash_model u_model (.vin_mv(vin_mv), .clk(clk), .rst_n(rst_n), .code(code));

  // ---------------------------------------------------------------------------
  // Sine
  // ---------------------------------------------------------------------------
  // Phase of sample n at the comparators' nominal edge. The bin's phase is
  // reduced modulo N in integers, so it loses no precision over the record.
  function automatic real sample_phase(input int n);
    longint turn;

    turn = ((longint'(cycles) * n) % samples + samples) % samples;
    return 2.0 * PI * turn / samples + PI / 180.0 * phase_deg;
  endfunction

  function automatic real step_phase();
    return 2.0 * PI * cycles / samples * sample_rate_mhz * 1.0e-3 * STEP_NS;
  endfunction

  function automatic real edge_ns(input int cycle);
    return (cycle + 1) * period_ns();
  endfunction

  function automatic int sampling_window();
    real widest;

    widest = 0.0;
    for (int k = 1; k <= COMPARATORS; k++) begin
      if ( offset_ps[k] > widest) widest =  offset_ps[k];
      if (-offset_ps[k] > widest) widest = -offset_ps[k];
    end
    return $rtoi($ceil(1.0e-3 * widest / STEP_NS)) + 1;
  endfunction

  task automatic wait_until(input real time_ns);
    #(time_ns - $realtime);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model_tb: no +parameters=FILE");
    if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "model_tb: no +codes=FILE");
    load(parameter_path);
    window    = sampling_window();
    increment = step_phase();
    record = $fopen(code_path, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", code_path);

    fork

      // Reset and clock
      begin
        wait_until(0.5 * period_ns());
        rst_n = 1'b1;
        for (int cycle = 0; cycle < WARMUP_CYCLES + samples + LATENCY + 1; cycle++) begin
          wait_until(edge_ns(cycle));
          clk = 1'b1;
          wait_until(edge_ns(cycle) + high_phase_ns());
          clk = 1'b0;
        end
      end

      // Input
      // The input changes only near the comparators' sampling instants, which
      // keeps a record to a few seconds, and holds each value for one step
      // centred on the instant that it was computed for. Comparator clocks
      // change in the nonblocking region, so a sample taken on a change reads
      // the new value.
      begin
        for (int cycle = 0; cycle < WARMUP_CYCLES + samples; cycle++) begin
          phase = sample_phase(cycle - WARMUP_CYCLES);
          wait_until(edge_ns(cycle) + CLOCK_TREE_NS - (window + 0.5) * STEP_NS);
          for (int step = -window; step <= window; step++) begin
            vin_mv = amplitude_mv * $sin(phase + step * increment);
            #(STEP_NS);
          end
        end
      end

      // Code record
      begin
        for (int n = 0; n < samples; n++) begin
          wait_until(edge_ns(n + WARMUP_CYCLES + LATENCY) + CLOCK_TREE_NS + high_phase_ns());
          if ($isunknown(code)) $fatal(1, "model_tb: code of sample %0d is unknown: %b", n, code);
          $fdisplay(record, "%0d", code);
        end
      end

    join

    $fclose(record);
    $display("model_tb: %0d codes written to %s", samples, code_path);
    $finish;
  end

endmodule
