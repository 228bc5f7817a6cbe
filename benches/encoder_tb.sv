// ============================================================================
// encoder_tb.sv  Self-checking bench and reset test of the encoder in the model
// ============================================================================

`timescale 1ns / 1fs

// The bench runs the real-number model (model/driflash_model.sv) with its
// encoder, rtl/encoder.sv, as the converter's user sees it: clk and rst_n in,
// code out. The model's thermometer t[15:1] is forced to the bench's word, so
// every word reaches the encoder whatever the comparators would decide, and
// the bench times its words and checks on the model's own cke.
module encoder_tb;

  import model_parameters::load;

  localparam real PERIOD        = 5.0;
  localparam int  RESET_CYCLES  = 4;
  localparam int  SHOWN_ERRORS  = 8;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:1] t     = '0;
  logic [3:0]  code;
  logic        cke;
  string       parameter_path;

  driflash_model dut (.vin_mv(0.0), .clk(clk), .rst_n(rst_n), .code(code));

  assign cke = dut.cke;

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "encoder_tb: no +parameters=FILE");
    load(parameter_path);
    force dut.t = t;
  end

  // ---------------------------------------------------------------------------
  // Reference encoder
  // ---------------------------------------------------------------------------
  function automatic logic [3:0] gray_word(input int level);
    case (level)
      0:  return 4'b0000;   1: return 4'b0001;   2: return 4'b0011;   3: return 4'b0010;
      4:  return 4'b0110;   5: return 4'b0111;   6: return 4'b0101;   7: return 4'b0100;
      8:  return 4'b1100;   9: return 4'b1101;  10: return 4'b1111;  11: return 4'b1110;
      12: return 4'b1010;  13: return 4'b1011;  14: return 4'b1001;  15: return 4'b1000;
      default: return 4'bxxxx;
    endcase
  endfunction

  // A line fires at the top of every run of ones that has at least two zeros
  // above it, the two places above t[15] counting as zeros. Where several
  // lines fire, the ROM merges their Gray words by OR, so the expected code is
  // the level whose Gray word equals that merge.
  function automatic logic [3:0] expected_code(input logic [15:1] word);
    int         zeros_above = 2;
    logic [3:0] merged      = '0;

    for (int i = 15; i >= 1; i--)
      if (word[i]) begin
        if (zeros_above >= 2) merged |= gray_word(i);
        zeros_above = 0;
      end
      else
        zeros_above++;

    for (int level = 0; level <= 15; level++)
      if (gray_word(level) == merged) return 4'(level);
    return 4'bxxxx;
  endfunction

  // Bubbles of a word: its Hamming distance to the nearest thermometer word.
  // Going from k to k+1 ones changes that distance by one, down where t[k+1]
  // is set and up where it is clear.
  function automatic int bubbles(input logic [15:1] word);
    int distance = 0;
    int fewest;

    for (int i = 1; i <= 15; i++)
      if (word[i]) distance++;
    fewest = distance;

    for (int ones = 1; ones <= 15; ones++) begin
      distance += word[ones] ? -1 : 1;
      if (distance < fewest) fewest = distance;
    end
    return fewest;
  endfunction

  // ---------------------------------------------------------------------------
  // Expected pipeline
  // ---------------------------------------------------------------------------
  logic [15:1] held_word;
  logic        held_known   = 1'b0;
  logic        held_counted = 1'b0;
  logic [3:0]  code_expected;
  logic        code_known   = 1'b0;
  logic        code_counted = 1'b0;
  logic [15:1] code_word;
  logic        counting     = 1'b0;

  always @(posedge cke or negedge rst_n)
    if (!rst_n) begin
      held_word     <= '0;
      held_known    <= 1'b1;
      held_counted  <= 1'b0;
      code_expected <= '0;
      code_known    <= 1'b1;
      code_counted  <= 1'b0;
      code_word     <= '0;
    end
    else begin
      held_word     <= t;
      held_known    <= 1'b1;
      held_counted  <= counting;
      code_expected <= expected_code(held_word);
      code_known    <= held_known;
      code_counted  <= held_counted;
      code_word     <= held_word;
    end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int  failures        = 0;
  int  unknown_outputs = 0;
  int  checked_cycles  = 0;
  int  checked_words   = 0;
  int  reset_cycles    = 0;
  bit  reset_seen      = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge cke)
    if (code_known) begin
      checked_cycles++;
      if (code_counted) checked_words++;
      if (!rst_n) reset_cycles++;
      if (code !== code_expected) begin
        failures++;
        if (failures <= SHOWN_ERRORS)
          $display("mismatch at %0.1f ns: t = %b, code = %b, expected %b", $realtime, code_word, code, code_expected);
      end
      if (reset_seen && $isunknown(code)) begin
        unknown_outputs++;
        if (unknown_outputs <= SHOWN_ERRORS)
          $display("unknown output at %0.1f ns: code = %b", $realtime, code);
      end
    end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int words[3] = '{0, 0, 0};
  int word_bubbles [2 ** 15];

  task automatic apply(input logic [15:1] word);
    @(negedge cke);
    t        = word;
    counting = 1'b1;
  endtask

  task automatic apply_class(input int distance);
    for (int value = 0; value < 2 ** 15; value++)
      if (word_bubbles[value] == distance) begin
        apply(15'(value));
        words[distance]++;
      end
  endtask

  // t goes to full scale two rising edges before rst_n falls, so the last
  // bubbled word has reached code and both registers hold 15 ones when the
  // reset clears them. rst_n moves 1 ns after a rising cke, clear of both edges.
  task automatic reset_pulse();
    @(negedge cke);
    t        = '1;
    counting = 1'b0;
    repeat (2) @(posedge cke);
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge cke);
    #1 rst_n = 1'b1;
  endtask

  initial begin
    for (int value = 0; value < 2 ** 15; value++)
      word_bubbles[value] = bubbles(15'(value));
    repeat (2) @(negedge cke);

    apply_class(0);
    apply_class(1);
    reset_pulse();
    apply_class(2);

    @(negedge cke);
    counting = 1'b0;
    repeat (3) @(negedge cke);
    #1;

    $display("thermometer_words = %0d", words[0]);
    $display("single_bubble_words = %0d", words[1]);
    $display("double_bubble_words = %0d", words[2]);
    $display("checked_words = %0d", checked_words);
    $display("checked_cycles = %0d", checked_cycles);
    $display("reset_cycles = %0d", reset_cycles);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
