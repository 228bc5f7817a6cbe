=====================
driflash design notes
=====================

Each note below records a design failure met while building the first converter, with its cause and
its fix. Figures come from the schematic at tt (1.8 V, 27 C) unless a note says otherwise, and each
names the run that made it.

1. Reference technique
======================

1.1 Strong tails left the reference capacitors with no effect
--------------------------------------------------------------

The first comparator had split tails of 2 / 0.3 um. With 34 fF on vrp and 26 fF on vrn the trip point
moved by only 20 mV, and with 130 fF against 10 fF by 145 mV. The tails emptied both source nodes in
about 100 ps, long before the drains moved, so the race between the two source nodes was over before
the pair integrated, and the input's gm then integrated for most of the decision.

The tails were made weak (1 / 0.3 um) and the pair wide (8 / 0.3 um), so each input device holds its
source node as a follower once it conducts. The trip point then moves by about 2 mV/fF. The runs were
single-comparator scans at tt with 1 mV steps, comparator at trim code 32.

.. list-table:: Trip point against reference capacitors, tails 1 / 0.3 um, pair 8 / 0.3 um
   :header-rows: 1

   * - vrp plate (fF)
     - vrn plate (fF)
     - trip point (mV)
   * - 9.2
     - 9.2
     - -15
   * - 20
     - 9.2
     - 15
   * - 40
     - 9.2
     - 65
   * - 70
     - 9.2
     - 135
   * - 100
     - 9.2
     - 185

Range B (both plates switched in, same sizes on both banks) gave 135 mV at 40 fF, 285 mV at 100 fF and
395 mV at 160 fF. The curve bends, so the plate sizes of circuits/reference_banks.spice were
interpolated from these points rather than set by the capacitance ratio.

1.2 The trim bank sets the speed as well as the step
----------------------------------------------------

The 6-bit bank holds about 25 fF on each regeneration node, and that load sets both the decision time
and the reference sensitivity. With the bank shrunk to six unit devices a side, the same comparator
reached 175 mV with a 50 fF plate and decided in 0.75 ns, against 95 mV and 0.89 ns with the full
bank. The full bank was kept, because its reach is needed.

2. Trim bank
============

The trim curve was measured on comparator 8 (reference_bank_0) and comparator 15 (comparator_top), each
loaded by its SR latch and clocked by the converter's clock tree, by the trim bench at tt
(``signoff sim signoff/driflash.toml trim --corner tt``). Each trip point is bisected to 0.1 mV. To
keep the bench short, 18 codes are measured: both ends and each carry of the upper three bits, where
the largest steps lie. Steps at the carries of bits 1 and 2 are not measured.

.. list-table:: Trip point (mV) against trim code, range A
   :header-rows: 1

   * - code
     - comparator 8
     - comparator 15
   * - 0
     - -116.82
     - 87.36
   * - 1
     - -113.23
     - 90.04
   * - 15
     - -64.31
     - 128.34
   * - 16
     - -60.82
     - 131.27
   * - 31
     - -9.24
     - 171.33
   * - 32
     - -7.77
     - 173.30
   * - 47
     - 44.16
     - 213.24
   * - 48
     - 47.65
     - 216.58
   * - 62
     - 96.77
     - 253.75
   * - 63
     - 100.27
     - 256.48

The step is 3.4 to 3.6 mV in range A and the reach is +-108 mV on comparator 8. In range B comparator
15 carries 280 fF on vrp, which dilutes the bank: its curve runs from 284.8 to 392.2 mV, a step of
1.5 to 2 mV and a reach of 52.1 mV, the smallest of all. That is the trim_range figure, 2 mV above its
limit at tt, and it is the first row at risk at the slow corner. The step at the 31 to 32 carry is
only 1.5 mV on comparator 8, because code 32 swaps the largest bit against all the others and the
off-state capacitance does not scale exactly with width.

3. Simulation traps
===================

3.1 A node named like a parameter
---------------------------------

The whole converter first simulated with every transistor dead: the supply node inside the converter
was a separate node called ``{vdd}``. ngspice turns a node of a long instance line into a parameter
expression when a ``.param`` of the same name exists, and the corner header defines ``vdd``. The
benches now feed the converter from a node called ``vpwr``.

3.2 d_cosim cannot start twice
------------------------------

Icarus refuses to run a second analysis in one process ("This VVP simulation has already run and can
not be reused"), so a second ``tran`` in one ngspice session leaves the encoder dead. Every pass and
record of a sample now continues one transient. The run stops where a source changes, the source is
altered, and the run resumes (driflash/converter.py). The input changes 2.2 ns before its sampling
edge, during the reset phase, as a step through the 50 ohm source resistors into the input line.
The Icarus shim prints "Error: time reversal" when ngspice rejects a time point after Icarus has
already advanced past it. The shim cannot take Icarus back, so it holds Icarus until ngspice catches
up, and a digital event then acts at most one rejected step early. The benches collect what the shim
writes, count the reversals and print their number and the largest as a note. A reversal longer than
one largest step (100 ps), or any other line from the shim, fails the run. The first whole run saw
reversals of at most 17.9 ps, and the codes of the ramp records at tt are right.

3.3 An undefined output stopped the ramp
----------------------------------------

At ss_cold one code bit of the range-B record sat at mid-supply when it was read 1.5 cycles after its
sampling edge, and the ramp bench stopped with an error instead of giving a figure. An undefined
output is a wrong code, so the bench now records it as unknown and counts it as a miscoded sample
(tests/test_ramp.py). Reading a comparator's own t[k] still fails on an undefined level, because a
search cannot go on from it.

3.4 Time step and accuracy
--------------------------

With a 200 ps largest step, a single comparator's decisions were no longer monotonic in its input near
the trip point. At 100 ps, 50 ps and 10 ps the trip point was the same to 0.25 mV, so every converter
run uses a 100 ps largest step.

4. Clock tree power
===================

The clock tree meets its delay (at most 240 ps at ss_cold) and has no skew in the schematic, but it
switches about 1.4 pF at tt, 0.91 mW, against the 0.52 mW that the power budget assumed. The budget
counted only the loads. The converter's power is 3.36 mW in range B and 2.49 mW in range A
(power bench at tt, encoder as kit-cell transistors), so the row is met with room.

5. CPU time
===========

The budget assumed 0.7 s of CPU for each 5 ns cycle of the analog converter. ``make cycle-time`` runs
ten cycles of the whole converter at tt with the encoder through d_cosim and prints the CPU time of
the transient. The table below gives that figure for the solver settings tried, each from a run of the
same deck with ``rusage all`` while the machine ran other simulations.

.. list-table:: CPU time of one converter cycle at tt
   :header-rows: 1

   * - setting
     - CPU per cycle
   * - Sparse, ngspice's default truncation tolerance with XSPICE devices (trtol 1)
     - 4.4 to 4.7 s
   * - Sparse, ``.option xtrtol=7``
     - 5.0 s
   * - KLU, ``.option xtrtol=7`` (``make cycle-time``)
     - 3.0 s, and 1.9 s with the machine otherwise idle
   * - loading the kit and the netlist, once a session
     - 17 s

The time goes mostly to evaluating about 900 BSIM4 devices at about four Newton iterations a time
point. A cycle still costs 1.6 to 2.5 times the 1.2 s at which the plan cuts windows and pass lengths.
Passes were cut from 17 to 15 cycles, and the offset figure is bisected on comparator 8 alone in
two-cycle trials instead of whole passes. The bisection resolution (0.25 mV) and the windows stay as
specified.

The CPU time of each bench run at tt, from the whole ``signoff run signoff/driflash.toml`` of
``.ci/run``, is given below with the cycles that it simulated.

.. list-table:: CPU time of the benches at tt
   :header-rows: 1

   * - bench
     - cycles
     - CPU
   * - ramp (trim search of both ranges, then two records of 147 cycles)
     - 505
     - 21 min
   * - linearity (trim search, bisection of both ranges, offset)
     - 469
     - 20 min
   * - kickback (trim search of range A, four bisections of comparator 15)
     - 170
     - 9 min
   * - trim (18 codes, both comparators, both ranges)
     - not a converter run
     - 4.4 min
   * - noise and power
     - power 24 cycles with the encoder as kit cells
     - under 5 min each

The whole run on 8 cores took 49 minutes for its specification check, against the 30 minutes aimed
at. It is listed as ci_time in signoff/pending.

At the other corners the trim search runs in a process of its own at 27 C and 1.8 V, so the converter
runs shorten (364 cycles for linearity at ff_hot) and a second session is added.

6. Corners of the first run
===========================

The first whole ``signoff run signoff/driflash.toml`` put the converter, trimmed at 27 C and 1.8 V,
through the two other CI corners. Two design failures showed, and both are open in signoff/pending.

The trip points scale with the corner far more than the plan's +-5 %. Bisected in range A, comparator
15 trips at 208.5 mV at ff_hot and at 127.4 mV at ss_cold, against 175 mV, a scale of +19 % and -27 %
(linearity bench). The weak tails that make the reference capacitors work also make the trip points a
matter of timing between the tail current and the pair, and that ratio moves with process and
temperature. At ff_hot code 15 is never reached by the ramp, and the ramp and the alternating samples
near the range ends read the wrong codes.

At ss_cold the decisions are also late. The alternating samples read codes 0 and 15 where 1 and 14
were driven, and in range B some output bits were undefined when read 1.5 cycles after their edge.

The trim reach of comparator 15 in range B falls to 43.3 mV at ss_cold (trim bench), because its
280 fF reference plate dilutes the bank. Range B DNL at ss_cold is 0.94 LSB.
