======================
driflash design review
======================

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
     - The sndr row at every corner (model bench), met at 25.35 to 25.78 dB.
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

2. Findings on the first converter and the changed plan
=======================================================

The first converter's netlists, benches and notes were read, comparator 15 was scanned alone over
supply, temperature and process, and the changed plan was reviewed again twice: once for the
converter and once for the tail level from a bandgap-type reference. The table below holds those
findings. A finding whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ss_cold in range B a decision 1 mV past the trip point of comparator 15 needed 2.6 ns,
       so the resets erased it when ck fell and every candidate near the trip point read below.
     - high
     - A decision at 0.25 mV overdrive plus the SR latch's set must complete within 2.2 ns of
       the 2.5 ns high phase. The tails are 16 um lvt devices at the tail level, in series with
       switches on ck.
     - decision_ns of the trim bench at every corner, the linearity and ramp rows at ss_cold.
   * - R12
     - With a +-5 % scale, T_15 trimmed 3.25 mV low and moved 2.5 mV by the preceding -FS sample
       lands below the mid-code-14 sample at ss_cold, which then reads 15.
     - high
     - The scale of comparator 15 holds within +-3.5 % (range A) and +-4.5 % (range B) of its
       27 C, 1.8 V value with the trim held.
     - ``make scale``, the ramp rows at every corner.
   * - R13
     - The fault meant to move the model's SNDR swapped a bank instance in the converter's top
       level, which the model's own comparator runs never read.
     - medium
     - The fault exchanges reference_bank_4's range-A plates in circuits/reference_banks.spice.
     - fault_swapped_bank, aimed at sndr: with it the model bench gave 19.72 dB at tt, against
       25.78 dB without it (signoff sim, model).
   * - R14
     - 28 passes of 15 cycles at 3 s a cycle is 21 CPU minutes for one mismatch sample in one
       session, and the faults run after the specification check.
     - medium
     - Three budgets: the whole .ci/run under 240 CPU minutes, no single run over 15, the
       faults under 10 together. The two ranges of a sample run in sessions of their own.
     - The CPU per bench in doc/design_notes.rst and the time of the whole CI run.
   * - R15
     - With both encoder registers on cke, a strobe exactly 2 cycles after the sampling edge
       reads the code of the sample before.
     - low
     - The code of edge n is valid from just after edge n+2 to just after edge n+3, and the
       ramp bench reads it 2.5 cycles after its edge.
     - The ramp rows and tests/test_ramp.py.
   * - R16
     - The first comparator's pair worked in weak inversion, so its trip points scaled like
       kT/q, by -27 % at -40 C and +22 % at 85 C with the trim held.
     - high
     - An lvt pair, lvt tails at a level from tail_bias that rises with supply and temperature.
     - ``make scale``, the ramp rows at every corner, ``make crossings``.
   * - R17
     - Range B's 280 fF plate diluted the trim bank, so comparator 15 reached only 43.3 mV at
       ss_cold and code 0 could not pull ff down to its target.
     - high
     - The lvt comparator needs plates of about 30 fF at most, so the bank is diluted far less.
       Comparator 15 reaches 61 mV in range B at ss_cold and 115 mV at ff_hot (trim bench).
     - trim_range at every corner.
   * - R18
     - A 6.2 mV step at the 31 to 32 carry of comparator 15 was missed, because the trim bench
       measured 18 of 64 codes.
     - medium
     - The trim bench measures all 64 codes of comparators 8 and 15 in both ranges, on the
       comparators alone.
     - trim_step and trim_range.
   * - R19
     - The libngspice sessions ran without the simulator settings of signoff's own decks.
     - medium
     - Every session issues the same settings before it reads its deck, and its log shows them.
     - The session log and tests/test_ngspice.py.
   * - R20
     - Kickback sat at its limit (0.10 LSB at tt, 0.12 LSB at ff_hot) before the layout added
       its own coupling.
     - medium
     - About 0.05 LSB on the schematic before the comparator is drawn.
     - The kickback row, extracted once comparator_top is drawn (listed in signoff/pending).
   * - R21
     - On an ideal level, comparator 15 at -4.9 % sat 3.9 mV from the mid-code-14 sample at ff,
       less than residual and memory need, before tail_bias adds its own error.
     - high
     - The comparator closes the scale with about 1 % of margin on an ideal level first, and
       tail_bias gets a temperature budget of about +-1 mV.
     - ``make scale`` with the transistor tail_bias, the ramp rows at every corner.
   * - R22
     - Range B's largest step was 6.4 mV and its reach +-90 mV against about 105 mV needed.
     - high
     - Trim drivers scaled with their bits and equal plate area in every bank make the steps even.
       Range B's largest step at ss_cold on comparator 8 fails 6 mV, with no seventh bit or
       rng-switched unit.
     - The trim bench over all 64 codes, trim_step and trim_range at every corner.
   * - R23
     - 30 tail gates switched from the level line draw 0.25 pC at each rising edge of ck, and a
       single-comparator bench with 2 tails sees another level than the converter with 30.
     - high
     - The tail gates sit on the level permanently and a switch on ck is placed below each
       tail, so the line carries no gate charge. Single-comparator benches load tail_bias with
       comparator_tail_dummy for the comparators left out.
     - ``make scale`` and the trim bench with the real tail_bias and load, and the agreement
       row, which compares the comparators alone with the whole converter (missed, section 25 of
       doc/design_notes.rst).
   * - R24
     - Noise on the level moves every trip point in proportion, so 1 mV rms on the level is
       about 1 mV rms at comparator 15 in range B.
     - medium
     - The level's noise is held to about 0.35 mV rms and the noise bench adds it through the
       trip sensitivity that it measures on comparator 15 in range B.
     - The noise row.
   * - R25
     - A 1 ms supply ramp with the clock running is 200,000 cycles, and a change of rng with a
       slow line takes thousands of converter cycles.
     - medium
     - The 1 ms ramp runs with the clock stopped and the 1 us ramp with the clock and its load.
       Each range of a sample runs in its own session from a settled level.
     - The startup bench and the CPU figures in doc/design_notes.rst.

Findings of the project's own runs
==================================

These came up in this version's runs, after the review above. Each has its note in
doc/design_notes.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss_cold a decision that tripped left the next trip point up to 1 mV higher, which
       coded four range-A ramp samples out of order (design notes, section 15).
     - high
     - 1 um resets on the regeneration nodes, in the schematic and the layout.
     - ramp_a at ss_cold.
   * - P2
     - The trim search chose between two codes at 1.5 mV below the target, half of the first
       comparator's step, so the lvt comparator's trip points could land up to 4.5 mV above
       target (section 16).
     - high
     - The nearest-code test sits 2.5 mV below the target.
     - residual_a over the mismatch samples.
   * - P3
     - The schematic comparators carry no wire load on their regeneration nodes, outputs and
       source nodes, where the drawn cell adds 35.6, 24.9 and 15 fF, and with those loads
       comparator 15 cannot be trimmed to +175 mV (section 18). Deleting groups of the extracted
       wiring showed that the regeneration nodes cost about 90 mV of trip point and the outputs
       about 50 mV, and with the loads in every schematic comparator the decision in range B took
       2.38 ns at tt and the trim bench could not bracket range B at ss_cold (section 18.1).
     - high
     - A drawing with the trim bank folded beside the core and outp and outn routed apart, then
       estimated wire loads in every comparator and the plates and trim derived again. Not done
       yet.
     - trimmed_trip, and the converter rows once the loads are in (listed in signoff/pending).
   * - P4
     - The kickback bench's shift grows with the source resistance at 0.26 mV per ohm and does
       not fall with 2 pF on the input line. Most of it is common mode: the input devices' gate
       charge lowers the line's common mode by up to 25 mV behind 50 ohm in every evaluation, and
       the trip point follows the common mode at 1.04 mV per millivolt. An ideal common-mode clamp
       still left 0.15 LSB of differential kick (section 17.1).
     - high
     - Charge return (R29): on each side a dummy of the input device's type hands back the gate
       charge that the input device draws, switched by an inverter on its source node. The trip
       point still follows the common mode, which the datasheet states.
     - The kickback row at every corner: 0.02, 0.04 and 0.04 LSB at tt, ss_cold and ff_hot
       (whole run of commit 631f46d).
   * - P5
     - A mismatch sample's level line sits about 24 mV from the nominal one, and starting it
       from the nominal line let the 20 pF filter decay through the whole run (section 14.3).
     - medium
     - Each session starts from a start run of its own deck (R32), so a sample never starts from
       another draw's line.
     - residual_a and the mismatch rows (1.875 to 2.625 mV over the eight samples, whole run of
       commit 631f46d), and the start distance that every bench prints.
   * - P6
     - With the planted bit-4 fault, ngspice stalled in one 5 ns segment of the trim bench's
       range-A run at ff_hot until the bench's limit, and a worker that died would have held
       run_jobs for ever (section 14.7).
     - medium
     - The run had stepped over a pause whose breakpoint ngspice dropped, so "time = T" never
       held (section 29.1). Clocked runs pause with "time ge T", a pause on an equal time is refused,
       a transient held at a tiny step fails with its time point, and run_jobs fails when a worker
       dies.
     - The faults stage, tests/test_ngspice.py and tests/test_workers.py.

3. Findings on the input line, the benches' shape and the drawn cell
====================================================================

R26 to R30 come from reading the landed converter, its notes and its runs, and from measurements on
it at tt and the corners. R31 to R35 come from a second reading of the revised plan. The table below
holds them. A finding whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The first bench of a corner found the trim words and the settled level line and stored them,
       and the other benches read them, so a figure depended on which bench ran first and a bench
       run alone did other work than in the whole run.
     - high
     - The store is removed. Each bench finds its own trim words on the fifteen comparators and
       starts its own level.
     - Each bench's log, which shows its own trim search and its start distance.
   * - R27
     - The whole run took 103 minutes and 583 CPU minutes, because every search on the shared
       input line advanced one comparator a cycle, and Gear with charge return adds 30 to 45 %.
     - high
     - Trim searches, bisections and the model's comparator runs use the fifteen comparators
       alone, each on its own 50 ohm source pair. The whole converter runs the ramp, kickback,
       agreement and power rows.
     - The CPU of the whole run in doc/design_notes.rst, section 32: 487 CPU minutes and 80.8
       minutes on 8 cores (497 and 83.1 in the run of commit 7d80f82, 324 and 55.6 in that of
       7be2845), over the budget of 200
       (ci_time, listed in signoff/pending).
   * - R28
     - The full scale follows the input common mode by 5.6 % (A) and 4.3 % (B) per 10 mV, so a
       driver 10 mV off gives a 5 % gain error after trim.
     - medium, not a row
     - The datasheet states full scale against common mode, and a host trims at its own common
       mode. A reference that does not follow the common mode is left for a later version.
     - ``make fullscale`` (design notes, section 31).
   * - R29
     - With charge return the trapezoidal rule gave 0.24 LSB of kickback at ss_cold, a false
       memory of the previous sample, and stalled the trim bench at ff_hot.
     - high
     - Every transient integrates with Gear. The stall was a pause that ngspice stepped over
       (design notes, section 29.1): clocked runs pause with "time ge T", a pause on an equal time
       is refused, and a transient held at a tiny step fails with its time point.
     - The kickback row at every corner and the convergence runs of design notes, section 29.
   * - R30
     - The drawn cell's wiring adds 35.6 fF to each regeneration node, 24.9 fF to each output and
       15 fF to each source node, and its trimmed trip point misses +175 mV by 17.6 to 27.6 mV.
     - high
     - A wiring budget carried by every schematic comparator, and a compact drawing within it.
       Not built yet.
     - trimmed_trip (listed in signoff/pending).
   * - R31
     - Trim words found on the bank and held on the converter add the bank-to-converter
       difference, up to 2 mV, to the range ends.
     - medium
     - The range-A scale budget tightens to +-3.1 %.
     - The ramp rows at every corner, which hold the bank's trim words on the converter: no
       sample miscoded in either range at tt, ss_cold and ff_hot (whole run of commit 631f46d).
       The agreement row gives the bank-to-converter difference: up to 5.255 mV in range B, open
       (design notes, section 33). Its cause is the common-mode kick of the fifteen comparators
       on the shared line; the charge return that cancels it differs by range, and three attempts
       are recorded (section 33.1).
   * - R32
     - d_cosim cannot start Icarus twice in a process, so a converter session cannot restart
       after its settling cycles.
     - high
     - Three cycles of the bench's own deck run in a process of their own, and the measuring
       session starts once from their offset.
     - The start distance that every bench prints: 0.067 to 0.119 mV over every bench, corner
       and sample of the whole run of commit 631f46d, against 0.2 mV.
   * - R33
     - Gear was adopted on figures that it changed, checked on comparator 15 alone.
     - high
     - The kickback bench at ss_cold was run with Gear and with the trapezoidal rule at a 5 ps
       largest step and reltol 1e-4. The shift agrees (0.03 to 0.04 LSB), but the CI setting's
       trip points lie 0.5 mV from the references at three of four, so the step is not settled.
       The agreement bench at tt in range B under both 5 ps references gives 4.375 mV where the CI
       setting gives 3.755 mV: the bank's 50 ps step moves its trip points by up to 1.0 mV.
     - Design notes, section 29 (gear_convergence, listed in signoff/pending).
   * - R34
     - Range B needs about +-105 mV of reach with no step over 4.5 mV, which only a seventh bit
       gives. Not built yet.
     - high
     - A seventh trim bit, with the trim bench measuring its codes in parallel on repeated
       instances.
     - trim_step and trim_range (listed in signoff/pending).
   * - R35
     - The power budget was not reopened for the wiring budget and the charge-return inverters.
     - medium
     - The power bench is rerun with the charge-return devices. The wiring budget is not built
       yet.
     - The power row: 3.60 mW at tt against 3.44 mW without the charge return (whole run of
       commit 631f46d).
   * - R36
     - In comparator 15's place the drawn cell fails DNL, residual, ramp, kickback, reach, SNDR and
       the top code; the documents called these met.
     - high
     - Documents state the failures. Repair: R30.
     - extracted_in_converter (signoff/pending).
