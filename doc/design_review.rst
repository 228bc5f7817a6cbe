=====================
driflash design review
=====================

1. Findings on the plan
=======================

The plan was reviewed against the requirements before design work, and again in a second reading of
the plan and the requirements. The table below holds every finding, its failing case, its severity,
the fix and the test or run that covers it. Findings 7 to 10 come from the second reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim pass tries 36 mV on every comparator at once. A neighbour that trips below the
       candidate level fires its own 1-of-N line, so a search that reads code[3:0] credits the
       comparator under test with a decision it did not make.
     - high
     - Searches and bisections read each comparator's own SR latch output t[k]. code[3:0] is
       judged by the ramp only.
     - tests/test_search.py (neighbour tripping below the level, in the trim search and in the
       bisection), the residual_a and dnl rows.
   * - R2
     - At ss_cold a late decision reaches the four binary bits through unequal paths when the
       encoder captures on the half cycle, so a 0111 to 1000 step can read 1111.
     - high
     - The thermometer code is registered on ckb and encoded over a full cycle into the output
       register, 1.5 cycles after the sampling edge.
     - The ramp rows at ss_cold. encoder_setup and encoder_hold wait for the OpenROAD flow.
   * - R3
     - A 4-bit bank on each side cannot meet both trim rows, and split tails add 14 to 21 mV rms
       of offset when sized for speed.
     - high
     - One 6-bit offset-binary word per comparator, each bit moving 2^b units between the
       regeneration nodes. Trim against code measured before the unit was fixed.
     - trim_range and trim_step at every corner, offset_sigma, the trim curve in
       doc/design_notes.rst.
   * - R4
     - At the crossing ff, 85 C, 1.71 V the trip points shrink by 11 % while the model's test
       sine stays fixed, so it clips and SNDR reads 23.1 dB.
     - medium
     - The model bench drives -0.5 dBFS of the corner's own full scale.
     - The sndr row, once the model is built (listed in signoff/pending).
   * - R5
     - The sign-off run overruns 30 minutes at the assumed CPU time a cycle.
     - high
     - CPU time a cycle measured first. Passes shortened to 15 cycles, the offset taken on
       comparator 8 alone, KLU and an XSPICE truncation tolerance of 7.
     - The figures of doc/design_notes.rst section 5. The whole run still exceeds 30 minutes.
   * - R6
     - A planted fault on the source-node reset tests nothing, because the source nodes carry
       no memory.
     - medium
     - Faults aim at short benches, at blocks that stay schematic and at the layout script.
     - The four faults, listed in signoff/pending until their parts are built.
   * - 7
     - A bisection that starts with a +-8 mV window ends at the window's edge when a comparator
       runs out of trim, so a 30 mV error reads as 8 mV and DNL cannot fail in range B.
     - high
     - Every bisection tests both window edges first and widens a window that does not bracket
       the trip point, up to four times, then fails with the comparator's name.
     - tests/test_search.py (window that misses, widening that runs out) and the bisections of
       the linearity and kickback benches.
   * - 8
     - The ramp moves 1/8 LSB a sample, so a converter that outputs the previous sample's code
       is never more than one code off and passes.
     - high
     - Each ramp record ends with 16 samples alternating between mid-code levels near opposite
       ends of the range. Every one must read its exact code 1.5 cycles after its sampling edge,
       and each miss counts in errors_a or errors_b.
     - tests/test_ramp.py (record delayed by one sample) and the ramp rows.
   * - 9
     - Trim words held over supply and temperature leave a drift of the trim step uncovered,
       because the mismatch rows stay at the trim condition.
     - medium
     - A trim-drift term and a make target that reruns the mismatch samples at the supply and
       temperature extremes with held trim words.
     - Not built yet, listed in signoff/pending.
   * - 10
     - A NAND2 input's capacitance depends on its other input, so the SR latch loads the
       comparator by its previous decision.
     - medium
     - Two inverters in series buffer each comparator output before the NAND pair. The kickback
       bench compares trip points after +FS and -FS previous samples.
     - The kickback row.
