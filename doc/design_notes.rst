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

7. Reference scale over temperature
===================================

The notes below come from single-comparator scans of comparator 15 alone (comparator with its
reference plates, its SR latch, a clock through two inverters and the input through 50 ohm per
side), each trip point bisected to 0.25 mV at trim code 32 over tt, ss and ff at -40, 27 and 85 C
and 1.71, 1.8 and 1.89 V, with an ideal tail level. Each figure is from the schematic. The scans
were run outside CI. ``make scale`` repeats them with the trim search and the transistor tail_bias.

7.1 A tail gate charged through an nfet made the trip point fall with supply
-----------------------------------------------------------------------------

The first lvt comparator switched its tail gates between vss and the level through an nfet whose gate
was ck. That switch turns on only when ck rises above the level plus its threshold, so the tail
current ramped up later at low supply. The trip point then fell by 8 % for every 90 mV of supply, and
a level rising with supply made it worse. The tails now keep their gates on the level and each has
a switch on ck below it (4 / 0.15 um). At a fixed level the trip point then rises by about 4 % per
90 mV of supply, which a level rising with supply cancels. The level line also carries no gate
charge at the clock edges.

7.2 The first lvt comparator was not resolved at a 100 ps largest step
----------------------------------------------------------------------

With its tail gates switched through an nfet, the first lvt comparator's decisions were not monotonic
in its input at a 100 ps largest step. They flipped at random over about 10 mV around the trip point,
and at 50, 30 and 10 ps the trip point was 182.4, 182.9 and 183.4 mV. With the tails of 7.1 the same
scan at 100 ps is monotonic and its trip point lies within 0.25 mV of the 20 ps result, so the
converter benches keep a 100 ps largest step. The scans use 20 ps.

7.3 A weak trim driver made bit 5 worth less than bits 0 to 4
-------------------------------------------------------------

With minimum inverters on the trim lines, the step from code 31 to 32 was -2.7 mV in range A
while the other steps were about +4 mV. The regeneration node kicks each trim line through its gate
capacitor, and a minimum inverter lets the line of a large bit follow. Gate fingers of equal width
(nf = 2^b) alone did not help. Each bit now has its own two-inverter driver scaled with its bank
(0.42 um up to 6.72 um), and both sides of the bank are driven, so the 31 to 32 step is +3.9 mV.

7.4 Range B's trip point rose with temperature
-----------------------------------------------

At a level of 0.80 V comparator 15 moved by -7 % at -40 C and +5 % at 85 C in range B, while range A
held within 2.5 %. A larger trip point scales worse with temperature (range A with its trip moved to
350 mV behaved the same), so range B needs a stronger temperature cancellation. A lower level moves
the tail current further from its zero-temperature-coefficient point: 0.74 V gave -2.6 / +1.1 % at tt.
Below 0.72 V the decisions at ss_cold became too slow, so range B runs at 0.74 V.

7.5 11 um tails were too slow at ss_cold
----------------------------------------

With 11 / 0.3 um tails comparator 15 needed more than 2.4 ns in range B at ss, -40 C and 1.71 V for an
input 0.25 mV past its trip point (decision and SR latch set). Doubling the latch devices did not
help. 16 / 0.3 um tails decide in 2.06 ns. Range A then lost some margin (-3.5 % at ss), which the
temperature slope of the level restores.

7.6 Ideal level
---------------

With the level at 0.80 V (range A) and 0.74 V (range B) at 27 C and 1.8 V, rising 0.07 V per volt
of supply and 0.09 mV/K, comparator 15 stayed within the limits below at trim code 32 (ideal level,
schematic, single-comparator scan).

.. list-table:: Worst scale error of comparator 15 over the nine supply and temperature points
   :header-rows: 1

   * - process
     - range A
     - range B
   * - tt
     - 0.0 / +1.7 %
     - -0.7 / +0.4 %
   * - ss
     - -1.0 / +2.1 %
     - -1.8 / +1.1 %
   * - ff
     - -1.2 / +2.0 %
     - -1.0 / +0.2 %

That leaves 1.4 % of margin in range A against +-3.5 % and 2.7 % in range B against +-4.5 %. At
0.09 mV/K of level slope rather than 0.05 mV/K the temperature error of range A fell from -2.6 / +2.9
to -1.2 / +2.0 % at ff. The trip point moves by about -0.4 % per millivolt of the level.

7.8 Scale with the transistor tail level
----------------------------------------

The same scan was repeated with the transistor tail_bias in place of the ideal level, the line at its
operating point and comparator 15 at trim code 32 (schematic, outside CI). The scale held within the
limits below, with 1.6 % of margin in range A and 2.5 % in range B.

.. list-table:: Worst scale error of comparator 15 with tail_bias, schematic
   :header-rows: 1

   * - process
     - range A
     - range B
   * - tt
     - 0.0 / +1.9 %
     - -0.7 / +0.6 %
   * - ss
     - -1.2 / +1.6 %
     - -2.0 / +1.3 %
   * - ff
     - -0.5 / +1.7 %
     - -1.0 / +0.4 %

``make scale`` runs the same points on the single-comparator bench with the trim search at 27 C and
1.8 V and the clocked tail load. Its run on the final comparator never printed: the machine's
out-of-memory killer stopped two of its three workers, each grown to 8.3 GB over thousands of cycles
in one session (section 13). Its figures are therefore not recorded, and scale stays open in
signoff/pending.

7.7 Trim steps of the comparators near mid-scale
------------------------------------------------

The trim bench measures all 64 codes of comparators 8 and 15 in both ranges, on the two comparators
alone with the clock tree, their SR latches, tail_bias and the tail dummies
(``signoff sim signoff/driflash.toml trim --corner CORNER``, schematic). With a 2 x 2 um vrn plate in
every bank, comparator 8 (bank 0, two 2 x 2 um plates) stepped by 4.7 to 7.3 mV in range B at ss_cold
and by up to 6.7 mV in range A at ff_hot, while comparator 15 stepped by 1.8 to 2.4 mV. A comparator
with small source-node capacitance trims faster. Every bank now holds the same plate area per range
as bank 7, split unequally, which brought comparator 8's largest step to 6.0 mV at ss_cold and
5.4 mV at ff_hot. Adding a 2 x 2 um MIM capacitor on each regeneration node instead cut every step
by 23 %, which left comparator 15 with 46.5 mV of reach in range B at ss_cold, and reversed the
31 to 32 step, so it was dropped. That left range B at ss_cold with no margin on trim_step, which
it now fails (section 35).

.. list-table:: Trim bench, equal-area banks, schematic
   :header-rows: 1

   * - corner
     - range_mv (smallest reach)
     - step_mv (largest step)
     - decision_ns (comparator 15, range B, 0.25 mV)
   * - ss_cold
     - 61.41
     - 6.00
     - 2.33
   * - ff_hot
     - 114.8
     - 5.75
     - 0.97

The decision time at ss_cold misses the 2.2 ns budget by 0.13 ns with the real clock tree and
tail_bias, against 2.06 ns on the scan bench of 7.5, whose clock came through two inverters.

8. Tail level
=============

tail_bias makes the level from a current-mode bandgap core on sky130_fd_pr__pnp_05v5 (8:1 emitter
area, curvature corrected through a third PNP), scales it onto a resistor string that also takes
a share of VDD, and buffers it with a two-stage amplifier and a native follower onto a line with
about 100 pF of MIM decoupling. rng selects a tap of the string. The figures below are from the
schematic: the stability bench (``signoff sim signoff/driflash.toml stability --corner tt``) and
operating points at 27 points with reltol 1e-6, run outside CI.

.. list-table:: Tail level at tt
   :header-rows: 1

   * - figure
     - value
   * - level at 27 C, 1.8 V (range A, range B)
     - 0.7997 V, 0.7398 V
   * - supply slope (range A, range B)
     - 0.071 V/V, 0.066 V/V
   * - temperature slope (range A, range B)
     - +0.090 mV/K, +0.084 mV/K
   * - departure from that slope, -40 to 85 C
     - 0.42 mV
   * - noise, 10 Hz to 100 MHz (estimate from .noise)
     - 0.31 mV rms
   * - buffer and core loop phase margin
     - 72.6 deg, 102 deg
   * - line time constant
     - 243 ns
   * - supply current with 15 comparators' tails
     - 50 uA

The design failures met on the way were these.

8.1 Buffer offset
-----------------

A five-transistor amplifier driving the follower had 10 mV of offset that moved by 3.7 mV over
temperature, because its two drains sat at different voltages. Two stages whose first-stage loads
and second-stage device share one current density hold the offset near 0.1 mV.

8.2 Headroom at ss, -40 C and 1.71 V
------------------------------------

Standard pfets pushed the amplifier outputs low enough to drive the input pairs into triode, and an
lvt follower lost its headroom to body effect. The amplifiers use lvt pfets, and the follower is a
native nfet_03v3_nvt, whose models allow L only from 0.5 to 0.908 um.

8.3 A false state of the core
-----------------------------

At ss and ff, -40 C, the operating point found the core balanced at va = vb of about 0.5 V, with the
curvature branch carrying the current. A native amplifier pair and a start-up detector on vref,
which holds the follower and the line low until vref passes about 0.6 V, remove it. A fast-charge
device on vref was dropped, because at ss, -40 C, 1.89 V with low resistors it held vref below the
detector's threshold.

8.4 Noise and settling
----------------------

The first cut had 0.63 mV rms on the level, mostly from the core amplifier's pair at a noise gain
near 9. A 20 pF filter on vref and twice the core amplifier's current bring it to 0.31 mV rms. The
filter sets the settling after power-up, 11 to 19 us in the startup bench, which the datasheet gives
as the wait after power-up.

8.5 Default tolerances blur the level
-------------------------------------

With ngspice's default reltol (1e-3) the level lands anywhere within about 0.5 mV of its solution,
the size of the whole temperature budget, so the stability bench and the characterisation use
reltol 1e-6. The converter benches keep the default and see that spread on the line.

8.6 Level retuned for the comparator
------------------------------------

The level was first built flat in temperature, at 0.80 and 0.77 V and 0.089 V/V. The comparator of
section 7 needs 0.80 and 0.74 V, 0.071 V/V and +0.09 mV/K, so xr1a and xr1b were lengthened from
338.1 to 367.6 um, xrs from 1112 to 1530 um, xrla from 11.37 to 25.8 um and xrlb from 104.2 to
107.95 um. The tail_drift row now takes the departure from the intended +0.09 mV/K.

9. Encoder capture
==================

The encoder registers t[15:1] on cke, which the clock tree takes two inversions from clk, so it rises
two stages before ck at the comparators, and registers code[3:0] on the next cke edge. Moving the
encoder's clock off the root loaded the input inverter and unloaded the root, so both were resized to
keep clk to ck within 1.5 ps of the earlier tree. The d_cosim view found its clock by the name ckb,
so a renamed clock would have passed through the data bridge, where a slow edge can read as X; its
generator now fails when cke or rst_n is missing.

A short run of the whole converter (all trim words 32, ideal placeholder level, the earlier comparator
with its tail gates switched from the level, encoder as kit cells) gave these figures.

.. list-table:: Clock and capture timing, schematic
   :header-rows: 1

   * - interval
     - ss_cold
     - ff_hot
     - budget
   * - clk to ck
     - 197 to 202 ps
     - 149 to 152 ps
     - 250 ps
   * - skew between comparators
     - 0.1 ps
     - 0.03 ps
     - 5 ps
   * - cke lead on ck
     - 102 to 106 ps
     - 75 to 77 ps
     -
   * - setup of the thermometer register
     - 2.17 ns
     - 3.40 ns
     - 2.0 ns
   * - hold, cke to the next change of t
     - 1.45 ns
     - 596 ps
     - 150 ps
   * - cke to code[3:0]
     - 313 to 333 ps
     - 174 to 180 ps
     - 0.6 ns

That comparator let four decisions at ss_cold in range B finish after ck fell, one of them 10 LSB past
its trip point, which is why the tails were strengthened (section 7.5).

10. Kickback onto the input line
================================

The kickback row compares comparator 15's trip point behind 100 and 10 ohm and after a full-scale
previous sample of either sign. On comparator 15 alone (input line 150 fF a side, ideal level, range
A, trim code 32) the source impedance moved its trip point by 0.43 mV and the previous sample by
0.1 mV. With the 14 other comparators on the same line (60 fF of wire a side) the source impedance
moved it by 9.5 mV (162.8 mV behind 50 ohm a side, 172.3 mV behind 5 ohm), about 0.38 LSB. The other
comparators, all far from their own trip points, turn on their input devices within the same
100 ps as comparator 15's race, and their coherent kick through the gate capacitances moves the line
while comparator 15 integrates. The faster lvt tails of section 7 make that kick larger than the
first converter's 0.10 LSB.

Two attempts were recorded, both single-comparator scans at tt with the 14 others on the line:

.. list-table:: Kickback attempts, schematic
   :header-rows: 1

   * - attempt
     - shift between 50 and 5 ohm a side
   * - as built (pair 8 / 0.3 um)
     - 9.5 mV
   * - cross-coupled lvt dummies (8 / 0.3 um, gate on one input, source and drain on the other
       side's source node) to neutralize the gate-source kick
     - 12.5 mV, worse, so the kick is not the source-node edge alone
   * - pair 4 / 0.3 um (half the gate capacitance, not adopted because it changes every
       trip point and scale figure)
     - 3.7 mV at a 118 mV trip point

The row stays open in signoff/pending with the figure of the kickback bench.

11. Layout of comparator_top
============================

layout/comparator_top.tcl builds comparator_top in Magic from the kit's device generators
(``make layout``, about 3 s). The cell is 189.7 x 35.4 um. Row A holds the p-side trim bank, the
pair, tails, switches and latch in a common-centroid arrangement about one vertical axis with lvt
dummies whose terminals all sit on vss, and the mirrored n-side bank. Row B holds the trim drivers
and the rng inverter. The reference plates hang beside the ends of the core, and the 1 pF vtail
capacitor sits at the left. The PNG below is drawn by ``make layout-png``.

.. image:: comparator_top_layout.png

``signoff run signoff/comparator_top.toml --only drc,lvs,pex,faults`` passes: no DRC error in the
kit's KLayout deck and Magic's full rules, an LVS match, and the planted missing via fails LVS. The
extracted wiring is 583 fF in all.

.. list-table:: Extracted wiring capacitance of the matched nets
   :header-rows: 1

   * - nets
     - first floorplan (fF)
     - final floorplan (fF)
   * - vrp / vrn
     - 31.0 / 30.8
     - 16.0 / 14.4
   * - dip / din
     - 36.7 / 38.9
     - 35.5 / 35.4
   * - outp / outn
     - 27.0 / 27.1
     - 24.9 / 24.7

The first floorplan routed every net through two long channels, which put 31 fF on each source node,
about as much as the range-A reference plate. Buses inside the device row for vrp, vrn, tsp and tsn
and plates beside the core halved that. The source nodes still carry 14 to 16 fF, because the
common-centroid pair and tails spread each source node over 44 um, and about 1.35 fF of their
difference is the larger plate's own edge capacitance. The regeneration nodes stay near 35 fF, of
which 20 fF is the trim bank's gate net.

The design failures of the drawing were these: a floating-point spacing loop that never ended (a
1 nm tolerance), cells saved into the edit cell so that later devices landed inside them (saving
through pushstack and popstack), stale .mag files read in place of new ones (cells are saved only
under build/layout/), 2,600 via.5a errors from 0.26 um vias on 0.23 um metal1 (every via sits on a
0.26 um pad), taps too close to gates after mirroring, a trim bank wider than the 15 um latch-up
spacing (taps added), and a swapped track whose span was recorded for one net only, which shorted
dip, din and trimd0 in LVS.

12. Simulation settings and step size
=====================================

Every libngspice session now issues the settings of signoff's own decks (num_threads=1,
ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa) before it reads its deck, and its log shows
them. The single-comparator bench (comparators 8 and 15 with the clock tree, their SR latches,
tail_bias and 13 comparator_tail_dummy instances for the tails left out) was used to choose the
largest time step. Comparator 15 in range A was bisected to 0.1 mV at trim codes 2 to 6 and 12 to
16, at tt.

.. list-table:: Trip point of comparator 15 against the largest step, schematic
   :header-rows: 1

   * - largest step
     - codes 2 to 6 (mV)
     - codes 12 to 16 (mV)
     - CPU of the run
   * - 100 ps
     - 48.17, 52.83, 57.92, 61.51, 65.48
     - 91.01, 96.54, 99.39, 104.79, 109.08
     - 165 s
   * - 100 ps, reltol 1e-4
     - 51.29, 55.58, 59.98, 64.14, 68.36
     - 93.70, 97.73, 102.01, 105.98, 110.26
     - 332 s
   * - 50 ps
     - 50.92, 55.20, 59.54, 63.83, 68.04
     - 93.45, 97.67, 101.76, 105.98, 110.14
     - 190 s
   * - 35 ps
     - 51.36, 55.64, 59.92, 64.20, 68.48
     - 93.83, 97.98, 102.14, 106.29, 110.45
     - 226 s
   * - 25 ps
     - 52.17, 56.51, 60.79, 65.08, 69.29
     - 94.51, 98.67, 102.83, 106.98, 111.14
     - 296 s

At 100 ps the steps scattered between 2.9 and 5.5 mV where the finer runs give 4.2 to 4.3 mV, which
made the first trim bench fail on a decision that looked non-monotonic. The single-comparator benches
(trim, trip and ``make scale``) therefore run at 50 ps, whose steps agree with 25 ps to 0.1 mV and
whose trip points sit 1.2 mV lower. The whole-converter benches keep 100 ps to hold their CPU time,
so their trip points carry that scatter, about 1 mV.

Device bypass moved comparator 15's trip point by 108 mV and kept the level line from settling, so it
is not used. A truncation tolerance of 10 moved the trip point by 4.3 mV.

The level line of tail_bias overshoots by 1.4 to 2 mV from its operating point under the clocked load
and takes 200 to 300 cycles to settle, while the trip point of comparator 15 moves about 0.9 mV per
millivolt of the line. Every bench therefore runs cycles until the line moves less than 0.03 mV in
each of three 20-cycle spans before it measures, and a converter session starts from the node
voltages of tail_bias settled on the single-comparator bench. The converter still settles about
1.4 mV higher than the single-comparator bench, because its 15 comparators load the line differently
from the dummies.

13. The whole run and its memory
================================

``.ci/run`` was started on a clean clone of the change before its last three fixes. It ran
comparator_top's configuration to the end and the ramp and linearity benches at ss_cold and ff_hot,
and was then stopped, because the machine's out-of-memory killer had ended six converter sessions of
1.58 GB each at tt. Signoff runs many corners and samples at once, each bench ran its two ranges as
two sessions in parallel, and two workers of ``make scale`` held 8.3 GB each on the same machine. The
benches now run the two ranges of a sample one after the other, in two sessions of one netlist, so a
bench holds one session at a time. The same run found two mismatch samples whose level line was
still falling by 0.03 to 0.06 mV every 20 cycles after 800 cycles of settling, the decay of the 20 pF
filter of tail_bias from a start taken on the single-comparator bench, whose mismatch draw differs.
Such a slow, dying drift is now carried on with a note instead of stopping the bench, and the bench
prints the line's drift over its run.

The figures below come from that run (schematic, encoder through d_cosim, converter at a 100 ps
largest step).

.. list-table:: Converter benches at ss_cold and ff_hot, schematic
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot
   * - errors_a, errors_b (ramp)
     - 4, 0
     - 0, 0
   * - dnl_a_lsb, dnl_b_lsb (linearity)
     - 0.398, 0.219
     - 0.188, 0.309
   * - residual_a_mv, offset_mv (linearity, not judged at these corners)
     - 7.52, -2.88
     - 6.15, 1.88
   * - CPU of the ramp bench, both ranges
     - 948 s
     - 979 s
   * - CPU of the linearity bench, both ranges
     - 1040 s
     - 1090 s

The four range-A ramp errors at ss_cold are codes that fall by one between neighbouring samples near
codes 4, 5, 6 and 13. The ramp samples lie 1.6 mV from the thresholds in range A, while the level line
rose from 790.8 to 792.5 mV during the record, which moves comparator trip points by about 1.4 mV, and
the 100 ps step scatters them by about 1 mV (section 12). The line starts from the single-comparator
bench's settled state, where it sits about 1.5 mV lower than under the 15 comparators of the whole
converter. ramp_a stays open in signoff/pending.

14. Cost of the clocked benches
===============================

14.1 Every node was kept
------------------------

Each pause of a continued transient deletes the stop before it with ngspice's ``delete all``, and
that command drops the save list as well. The first transient of every session therefore kept every
node of the circuit (498 vectors on the tail level bench where 35 were asked for), which held a
converter session near 1.6 GB and ran ``make scale`` out of memory. ``ClockedRun.save`` now gives the
list again just before each transient starts, and a converter session holds about 1.0 GB, most of it
the loaded models.

14.2 One settled level for every bench of a corner
--------------------------------------------------

The level line takes 260 to 340 cycles to settle once the tails start to draw current. The tail level
bench (driflash/level.py: tail_bias, the clock tree and 15 tail dummies) does that in about 22 s of CPU
at tt, against about 90 s on the comparator bench and minutes on the converter. Its settled node
voltages start the comparator bench and every converter session through .ic lines. The result is
stored in build/store under a hash of the nominal header, the range, the dummy's, clock tree's and
tail_bias's text and the package's source, so every bench of one process and range reads one
result, and a changed input never reads an old one (driflash/store.py; tests/test_store.py).
The first whole run stored sixteen levels where ten were needed: a sample's header names its sample in
its comment line, so the nominal header of every sample hashed differently. Comment lines are now left
out of the hash (tests/test_level.py).

The tail dummies first held their drains at vdd, so a tail conducted through the whole high phase,
where a comparator's tail stops once its source node is empty. Each dummy drew more charge than a
comparator, and the line settled 0.095 mV lower for every comparator that a dummy stood for; the
converter, with no dummy at all, settled 1.4 mV above its start. Each dummy tail now discharges a
5 x 5 um MIM capacitor that a pfet on ck resets to vdd, as the source-node reset does.

.. list-table:: Settled level line, range A, tt (tail level bench and comparator bench, schematic)
   :header-rows: 1

   * - dummy drain
     - 15 dummies (mV)
     - comparators 8, 15 and 13 dummies (mV)
     - cycles to settle, comparator bench
   * - held at vdd
     - 800.60
     - 800.79
     - 268
   * - 5 x 5 um, reset on ck
     - 802.05
     - 802.13
     - 140
   * - 7 x 7 um, reset on ck
     - 802.00
     - 802.10
     - 140
   * - 9 x 9 um, reset on ck
     - 801.93
     - 802.04
     - 140

14.3 A mismatch sample's level
------------------------------

A mismatch sample draws its own bandgap and buffer offsets. At its own operating point the line of
sample 1 sits at 775.9 mV in range A and 718.1 mV in range B, against 799.7 and 739.8 mV on nominal
devices. Started from the nominal line, as the converter sessions were, the 20 pF filter on vref
decays over about 2 us, through the whole trim search and bisection. A sample now starts from its own
operating point (found in a process of its own, because d_cosim starts Icarus once a process) moved
by the nominal line's shift from the nominal operating point, and the line of sample 1 then moved
0.66 mV over its range-A run. In the first whole run every sample failed before it simulated: the
operating-point process kept only the transient's save list, so it returned the line alone and not
tail_bias's nodes. It now drops that list before its operating point.

14.4 Trim words found once
--------------------------

The ramp, linearity and kickback benches of one corner need the same trim words, found at 27 C and
1.8 V for the corner's process. The first bench to ask finds them, on its own converter at the trim
condition or in a process of its own elsewhere, and the others wait on a lock and read them from the
store (build/store): of the five searches of a corner (two ranges of ramp and linearity, range A of
kickback), two are left.

14.5 The trim curve in one-cycle trials
---------------------------------------

Each trial of the comparator bench is a cycle one LSB below the level and a cycle at the level, so that
every decision has the history of a converter pass. Within the trim curve's bisections the previous
trial lies within about a millivolt, and one-cycle trials give the same trip points to within one
resolution step, so the trim curve now uses them. The first code of a curve shows why the trip bench
keeps the preceding cycle: a previous input 160 mV away moved both trip points by 3.2 mV.

.. list-table:: Comparators 8 and 15, range A, tt, schematic (trip points in mV)
   :header-rows: 1

   * - code
     - two-cycle trials
     - one-cycle trials
   * - 28 (first of the run)
     - -16.08, 158.93
     - -19.33, 155.68
   * - 29
     - -11.40, 163.10
     - -11.40, 163.10
   * - 30
     - -6.98, 167.03
     - -6.73, 167.03
   * - 31
     - -2.30, 171.20
     - -2.30, 170.95
   * - 32
     - 2.13, 175.13
     - 2.38, 175.13
   * - 33 to 37
     - 6.80 to 25.00, 179.05 to 195.25
     - the same to 0.25 mV
   * - cycles, CPU for the ten codes
     - 120, 51.9 s
     - 60, 27.4 s

The windows of later codes start from the previous trip point plus the previous step. At tt the
largest error of that prediction over all 64 codes was 0.39 mV, so each window is +-0.5 mV, which
needs two halvings after its two edge tests, and the bisection may widen eight times, so that a curve
that falls by 30 mV at a carry (the planted fault of bit 4) is still measured.

14.6 CPU of the whole run
-------------------------

One ``make check`` on a clean clone of commit 8f0e19d took 91 minutes and 325 CPU minutes on the
8-core machine, which also ran other simulations for part of that time; the specification check of
driflash took 43 minutes of it and its planted trim fault 45. The table gives each bench's cpu_s
line from that run, which counted the bench's own processes but not those that it started for held
trim words and a sample's operating point, so the figures of ss_cold, ff_hot and the samples are low
by those processes' time; the cpu_s lines count them from commit 5ace4db on, and the whole run's
total below comes from ``time``.

.. list-table:: CPU of the benches, seconds (``make check``, commit 8f0e19d, schematic)
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - ramp (tt: with the trim searches of both ranges)
     - 1012
     - 613
     - 569
   * - linearity
     - 940
     - 674
     - 582
   * - linearity, mismatch samples 1 to 8
     - 904 to 1062
     -
     -
   * - kickback
     - 373
     - 133
     - 147
   * - trim (one-cycle trials)
     - 335
     - 369
     - 442

A converter cycle cost about 2 s of CPU with every core busy, against 1.2 s with four runs at once,
and half of a converter cycle goes to the 360 devices of the trim drivers, which are static
during a run: with the encoder as capacitors in both decks, the deck with the drivers replaced by
ideal sources took 0.68 s a cycle against 1.30 s (an experiment outside the product, not a figure of
the design). The budget of 240 CPU
minutes is not met, and is listed as ci_time in signoff/pending. The whole ``.ci/run`` of commit
4428d56 on a clean clone, alone on the machine, took 62 minutes and 317 CPU minutes: 5 minutes for
comparator_top, 38 for the specification check of driflash and 20 for its planted trim fault, whose
ff_hot run met the bench's new 20-minute limit.

The whole ``.ci/run`` of commit 60117c2 on a clean clone took 132 minutes and 634 CPU minutes, against
77 and 376 for commit ac6648e with the same circuits. Its cpu_s lines (seconds, schematic):

.. list-table:: CPU of the benches, seconds (``.ci/run``, commit 60117c2, schematic)
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - ramp
     - 1297
     - 1351
     - 1371
   * - linearity (tt samples 1 to 8: 1128 to 1249)
     - 1246
     - 1385
     - 1276
   * - kickback
     - 413
     - 427
     - 489
   * - trim
     - 357
     - 374
     - 432
   * - model
     - 863
     - 1494
     - 2022
   * - agreement
     - 1449
     - 2218
     - 2268

Every bench took 1.65 to 1.9 times its CPU of the run on ac6648e (the model bench at ff_hot 1101 s
then), and the kickback bench at tt took 310 s alone on this machine against 412 s in the run, so
the rise comes from the machine's speed with every core busy, not from the project. The planted faults
took 46 minutes: the swapped-bank fault's model runs (829, 1389 and 1989 s) and the trim fault's
stalled run at ff_hot.

The whole ``.ci/run`` of commit 53cc4cb (section 27: KLU and started tail switch nodes in the
comparator benches) on a clean clone took 103 minutes and 583 CPU minutes: 4425 s for the
specification check of driflash against 4951 s, and 1516 s for its planted faults against 2741 s.
Its cpu_s lines (seconds, schematic):

.. list-table:: CPU of the benches, seconds (``.ci/run``, commit 53cc4cb, schematic)
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - ramp
     - 1470
     - 1612
     - 1494
   * - linearity (tt samples 1 to 8: 1241 to 1418)
     - 1460
     - 1508
     - 1558
   * - kickback
     - 442
     - 443
     - 526
   * - trim
     - 296
     - 295
     - 373
   * - model
     - 505
     - 844
     - 1152
   * - agreement
     - 1205
     - 1522
     - 1440
   * - swapped-bank fault, model bench
     - 557
     - 802
     - 1046
   * - trim fault, trim bench
     - 391
     - 371
     - 455

The comparator benches fell by 14 to 44 %, the converter benches rose by 4 to 22 % against the run
of commit 60117c2 with the same converter decks, so the machine was again slower than in the run of
ac6648e, and the total is still far over the 240 CPU minutes. The trim fault no longer stalls.

In that run signoff started the runs in the order of the rows of the locked
signoff/driflash.limits.toml (ramp and linearity first, then trim, noise, kickback, power, model,
agreement, encoder and flow, then the project's own rows), as the creation times of their folders
show, and not in the order of the benches in signoff/driflash.toml: the whole run of commit
9f55fa4, which had moved the model and agreement benches to the top of that file, started ramp and
linearity first again, and that move was undone. So the
agreement runs at ss_cold and ff_hot, each two sessions one after the other, started about 50
minutes into the check of 74 minutes and were the only runs left in its last minutes (the machine's
load fell from 8 to 2 about ten minutes before its end). Nothing of the project's sets that order.

14.7 The planted trim fault's stalled run
-----------------------------------------

The trim bench with the planted bit-4 fault (``signoff sim signoff/driflash.toml trim --corner ff_hot``
on a copy with the fault's patch applied) stalls in range A, not in range B as first written: the
session paused at 2.1241 us, altered comparator 8's input to 35.4 mV and comparator 15's to 208.2 mV
(code 34 of both curves), and never reached its next pause at 2.1291 us. Range B finished in 3
minutes. The same stall came at the same time point in the whole run of commit 4428d56 and in this
reproduction, and a backtrace of the stalled process showed it inside ngspice's device evaluation,
so ngspice was stepping, not waiting. The same run with only that 5 ns segment cut into ten pauses
of 0.5 ns went through it in 0.3 s and finished the curve in 573 cycles. So the stall is a time-step
trap of the simulator at one sequence of pauses, not a property of the circuit; the faulted curve
itself is regular (comparator 8, range A: -67.3 mV on code 15 and -105.4 mV on code 16, the reversed
step that the fault must show). The bench's 20-minute limit bounds the stall, and the fault stage
still spends that limit.

With KLU in the comparator decks and the tail switch nodes started (section 27), the same faulted
bench went through at ff_hot in 467 s of CPU; the trap was not understood, only no longer met on this
sequence of pauses, so the bench's limit stays. Section 29.1 gives the cause found later: a pause
whose breakpoint ngspice dropped, which the run stepped over.

A worker process that died would also have held the bench for ever, because multiprocessing.Pool
waits for a lost task's result. run_jobs now runs its jobs through a ProcessPoolExecutor, which fails
the run when a worker dies (tests/test_workers.py).

15. Memory of the regeneration nodes
====================================

The ramp at ss_cold coded four samples out of order in range A: near codes 3 to 6 a sample read one
code higher than the sample 3.1 mV above it. The comparator bench showed the cause. With the trim
word held at 32, comparators 8 and 15 were bisected with a previous cycle 50 mV or 3 mV above or below
the level, so that the previous decision tripped or did not.

.. list-table:: Trip points (mV) after a previous decision that did not trip / that tripped, code 32
   :header-rows: 1

   * - dip, din reset
     - ss_cold: comparator 8, 15
     - tt
     - ff_hot
   * - 0.5 um
     - 1.62 / 2.62, 184.62 / 185.38
     - 2.12 / 2.38, 175.12 / 175.12
     - 2.12 / 2.12, 169.88 / 170.12
   * - 1 um
     - 2.38 / 2.38, 183.62 / 183.62
     - 2.38 / 2.38, 173.88 / 173.88
     - 2.12 / 2.12, 168.38 / 168.38
   * - 2 um
     - 2.12 / 2.12, 181.38 / 181.62
     -
     -

The regeneration nodes carry the trim banks, and at 0.5 um their resets did not bring them back to
vdd within the 2.5 ns low phase at ss_cold, so a decision that tripped left the next trip point up to
1 mV higher. The resets are now 1 um, in the schematic and in the layout.

16. The nearest trim code
=========================

The trim search ends with one pass at 1.5 mV below each target, which decides between the highest
code whose trip point lies below the target and the next one. 1.5 mV was half of the first
comparator's trim step. The lvt comparator's steps are 4.2 to 6 mV, so a trip point could end up to
4.5 mV above its target, past the 4 mV of residual_a: mismatch sample 1 ended with comparator 15 at
180.88 mV on code 29 (linearity bench, schematic). The test now sits 2.5 mV below the target, which
bounds the error near half a step, and the bisection after the trim search takes [target - 3,
target + 5] mV.

17. Kickback
============

The kickback bench bisects comparator 15 in the converter with 100 and 10 ohm sources and after
previous samples at -FS and +FS. The trip point after either previous sample agrees within 0.25 to
1 mV, but it rises with a lower source impedance, by about 0.26 mV per ohm of each side's
resistance:

.. list-table:: Trip point of comparator 15 against source resistance, tt, schematic (kickback bench)
   :header-rows: 1

   * - source (differential)
     - after -200 mV (mV)
     - after +200 mV (mV)
   * - 100 ohm, first
     - 175.38
     - 175.63
   * - 10 ohm
     - 187.13
     - 187.13
   * - 98 ohm, later in the run
     - 175.13
     - 176.13
   * - 8 ohm
     - 187.38
     - 187.38
   * - 50 ohm
     - 182.13
     - 181.88

The shift does not depend on the order of the runs. MIM capacitors on the input line did not move it
either: 1 pF or 2 pF between vinp and vinn (two antiparallel plates) gave 0.54 and 0.58 LSB, and 1 pF or
2 pF from each line to vss gave 0.53 and 0.50 LSB, against 0.49 LSB without them.

17.1 The kick is mostly common mode
-----------------------------------

Three runs at tt, range A, separate the mechanism (schematic; converter runs use the kickback bench's
trim words and bisect comparator 15 after a -200 mV sample, as that bench does):

- The input line seen from the pins during comparator 15's evaluation at +175 mV, behind 50 ohm a
  side: the common mode dips by 25 mV 0.2 ns after the clock edge, while the source nodes fall from
  1.8 V to 0.15 V, and stays 8 to 12 mV low until the regeneration nodes have fallen, 0.9 ns after the
  edge. The difference vinp - vinn dips by 6 to 10 mV in the same time. Behind 5 ohm a side both are
  ten times smaller. At the reset edge the common mode rises by 47 mV as the charge comes back.
- An ideal common-mode clamp on the converter deck (a current of 1 A/V of the common mode's departure
  from 0.9 V drawn from each pin, which leaves the difference alone) moved comparator 15's trip point
  from 173.1 to 191.1 mV behind 50 ohm and from 185.6 to 187.4 mV behind 5 ohm: the shift between
  the two sources fell from 12.5 to 3.75 mV and changed sign. So the common-mode kick moves the trip
  point by about -18 mV behind 50 ohm, and the differential kick by about +4 mV.
- On comparators 8 and 15 alone (trim code 35, static inputs), the trip point of comparator 15 was
  166.9, 187.1 and 208.6 mV at a common mode of 0.88, 0.90 and 0.92 V: 1.04 mV of trip point per
  millivolt of common mode.

The pair turns on when its source nodes have fallen to about the common mode less a threshold, and
the unequal reference capacitors part the two source nodes in proportion to the rest of their fall,
so the trip point grows with the common mode almost one for one. Every evaluation draws the gate
charge of 30 input devices from the line (about 13 fC a device, 190 fC a side), and behind 50 ohm
that charge lowers the common mode while comparator 15 integrates. The cross-coupled dummies of
section 10 doubled the part of the gate charge that follows the input difference, and the input
capacitors cannot hold 190 fC for a nanosecond at 50 ohm (it would take tens of pF).

Even with the common mode held ideally the differential kick leaves 3.75 mV, 0.15 LSB, so the row
needs both a trip point that does not follow the input common mode (a reference that scales with the
pair's threshold rather than with the common mode) and a smaller or neutralized differential gate
charge. That is a new input stage; the row stays open in signoff/pending with this analysis and the
attempts of sections 10, 17 and 26.

18. Wire loads of the drawn comparator
======================================

The extracted comparator_top misses its trimmed trip point by 17.6 to 27.6 mV, with its trim word at
63 (trip bench, extracted). Its wiring adds 35.6 fF to each regeneration node, 24.9 fF to each output
and 16.0 and 14.4 fF to the source nodes. The same capacitors added to the schematic comparator put
comparator 15's trip point at 156.6 mV on code 63 at tt, where the schematic without them trims to
173.4 mV on code 32, and the extracted cell gives 157.4 mV on code 63. So the plates and the trim reach
were sized without the wire loads that the drawing adds. The schematic comparators carry no wire load
on these nodes, which the specification asks for, so every comparator's plates need deriving again
with those loads, and then the trim reach, the decision time and the converter rows with them. This
is open in signoff/pending (trimmed_trip, extracted_in_converter, wire_loads).

18.1 Which wiring costs the trip point
--------------------------------------

The trip bench was run at tt on the extracted comparator_top with groups of its wiring capacitors
deleted from the extracted netlist, one group a run (extracted, trip bench, range A):

.. list-table:: Trimmed trip point of the extracted comparator_top against its wiring, tt
   :header-rows: 1

   * - wiring left out
     - trim code
     - trip point (mV)
   * - none (as extracted)
     - 63, out of reach
     - 153.6
   * - the 10.2 fF between outp and outn
     - 63, out of reach
     - 163.1
   * - every capacitor on outp and outn (about 25 fF each)
     - 55
     - 175.9
   * - every capacitor on the regeneration nodes dip and din (about 36 fF each)
     - 43
     - 173.6
   * - every capacitor on the source nodes vrp and vrn
     - 63, out of reach
     - 150.4

The regeneration nodes' wiring costs the most, about 90 mV at code 63, and the outputs' about
50 mV, a fifth of it from the 10.2 fF between outp and outn. Of the regeneration node's 36 fF,
14.6 fF goes to vss and 8.8 fF to the six trim lines of its side. The source nodes' wiring helps a little,
because vrp carries more of it than vrn.

The same loads added to the schematic of every comparator (35.6 fF on dip and din, 24.9 fF on outp
and outn, 16 and 14.4 fF on vrp and vrn, all to vss) were run on the trim bench. At tt the reach fell
from 90.8 to 62.1 mV, the largest step from 5.25 to 3.13 mV, and the decision time of comparator 15
in range B at 0.25 mV rose from 1.39 to 2.38 ns. At ss_cold the bench stopped in range B: the trip
point of comparator 8 on code 1 lay outside every widened window (below -96 mV around a prediction
of +32 mV), so no range-B curve was measured. The drawn cell's wiring therefore has to shrink before
the plates are derived again: the trim bank folded next to the core, so that dip and din stay short,
and outp and outn routed apart. The plates, trim and decision time then follow from the smaller loads.

19. The trim step at ss_cold
============================

The trim bench of this version gives a largest step of 6.06 mV at ss_cold, at the 31 to 32 carry of
comparator 8 in range B, where its mean step is 5.23 mV, against 6.00 mV before the resets of
section 15 and the one-cycle trials of section 14.5; both lie within one bisection step of the limit.
The carry exceeds the mean step by about 0.8 mV, so bit 5 weighs about 0.5 % more than the lower bits
and one unit together. Its driver was the first suspect, and the trim bench was run in range B at
ss_cold with bit 5's four driver devices at other widths (schematic):

.. list-table:: Range B at ss_cold against the width of bit 5's drivers (trim bench, schematic)
   :header-rows: 1

   * - bit-5 driver width
     - carry step, comparator 8 (mV)
     - mean step, comparator 8 (mV)
     - decision time (ns)
   * - 4.20 um
     - 6.44
     - 5.24
     - 2.33
   * - 5.04 um
     - 6.19
     - 5.24
     - 2.38
   * - 6.72 um (the design)
     - 6.06
     - 5.23
     - 2.37
   * - 8.40 um
     - 6.19
     - 5.23
     - 2.38
   * - 10.08 um
     - 6.06
     - 5.23
     - 2.34

A weaker driver makes the carry larger, and a stronger one leaves it within a bisection step of the
design's, so the driver is not what sets it. Comparator 8's range-B step is 5.23 mV on average,
close to the limit itself; the plan's way is the finer range-B unit switched by rng, or a seventh bit
(architecture 5.1, R22), which is not built. trim_step stays open in signoff/pending.

20. Crossings
=============

``make crossings`` ran the noise, stability and startup decks and the trim bench at ss, -40 C, 1.89 V
with res and cap low, and at ff, 85 C, 1.71 V with res and cap high (schematic). The decks run at the
crossing's own temperature, so the noise figure of the ss crossing is at -40 C, not at the 85 C of the
noise row.

.. list-table:: Shortest benches at the crossings (schematic, ``make crossings``)
   :header-rows: 1

   * - figure
     - ss, -40 C, 1.89 V, res and cap low
     - ff, 85 C, 1.71 V, res and cap high
     - limit
   * - noise.vn_rms_mv (estimate)
     - 0.443
     - 0.965
     - 1.5
   * - stability.phase_margin_deg (buffer; core)
     - 75.1; 104.5
     - 71.0; 101.8
     - 45
   * - stability.line_tau_ns
     - 153
     - 363
     - 80 to 500
   * - stability.supply_slope (V/V)
     - 0.0606
     - 0.0720
     - 0.064 to 0.078 (own row)
   * - stability.level_noise_mv, level_drift_mv
     - 0.308, 0.342
     - 0.319, 0.453
     - 0.35, 1.0
   * - startup.settle_us, failures, supply current (uA)
     - 12.3, 0, 61.5
     - 20.0, 0, 40.9
     - 25, 0, 150
   * - trim.range_mv, step_mv
     - 76.72, 6.625
     - 97.59, 4.875
     - 50, 6
   * - trim.decision_ns
     - 1.98
     - 1.10
     - 2.2 (own budget)

Two figures miss at the ss crossing. The trim step is 6.625 mV, 0.625 mV over the limit, where
ss_cold misses by 0.06 mV, and the level's supply slope falls to 0.061 V/V with low
resistors, under the own row's 0.064 V/V: 0.6 mV less level over the supply range, an estimated
0.25 % of scale at 0.4 % per millivolt (not measured there).
Both are listed in signoff/pending (crossings). ``make crossings`` printed cpu_s: 0.1, because a job's CPU
counted only its worker process and not the ngspice and bench processes that it started; the benches'
own cpu_s lines left out the processes that find held trim words and a sample's operating point in
the same way. A job's CPU now includes the processes that it waited for (driflash/workers.py).

``make crossings`` then ran the scale of comparator 15 at the two crossings, trimmed at 27 C and 1.8 V
with the crossing's passives (``python3 -m driflash.scale --crossings``, schematic). Both hold the
targets: range A -0.50 % and range B -1.00 % at ss, -40 C, 1.89 V with res and cap low (trim codes 40
and 44), range A -0.50 % and range B -0.63 % at ff, 85 C, 1.71 V with res and cap high (codes 24 and
19). The trim codes move by 8 to 13 from mid-scale with the passives, because tail_bias's level
follows its resistors. The whole target took 17.5 minutes and 46 CPU minutes.

21. Reference scale of this version
===================================

``make scale`` ran on the circuits of commit 8f0e19d, which no later commit changed (schematic, transistor tail_bias with its clocked load, comparator
15 trimmed at 27 C and 1.8 V for each process and then held, bisected to 0.25 mV; 46 minutes on three
workers, 115 CPU minutes). Every point lies within the targets of +-3.5 % in range A and +-4.5 % in
range B.

.. list-table:: Worst scale error of comparator 15 over -40 to 85 C and 1.71 to 1.89 V (``make scale``)
   :header-rows: 1

   * - process, res and cap
     - trim code and trip at 27 C, 1.8 V (A; B)
     - worst range A
     - worst range B
   * - tt, nom
     - 32, 173.38 mV; 32, 349.62 mV
     - +1.87 % at -40 C, 1.71 V
     - +0.63 % at 85 C, 1.89 V
   * - ss, high
     - 31, 176.38 mV; 29, 349.12 mV
     - +1.75 % at -40 C, 1.71 V and at 85 C, 1.89 V
     - -1.44 % at -40 C, 1.89 V
   * - ff, low
     - 34, 173.38 mV; 35, 348.88 mV
     - +2.00 % at 85 C, 1.89 V
     - -0.81 % at 85 C, 1.71 V

22. Model parameters from the comparators alone
===============================================

The model bench (``signoff sim signoff/driflash.toml model``) takes every parameter of the
real-number model from the fifteen comparators alone, each with its own reference bank, SR latch and
input behind 50 ohm, on the clock tree and tail_bias (driflash/characterize.py). A pass there is one
decision of all fifteen, each at its own level after a cycle one LSB below it, so the converter's trim
search and bisection run unchanged and a pass costs two cycles instead of fifteen. At a corner away
from 27 C and 1.8 V the trim words are found at the trim condition in a session of their own and
held. The bench then bisects the fifteen trip points to 0.25 mV, measures each comparator's delay
from its ck to its t at 0.25, 1, 4, 16 and 64 mV of overdrive (mean of a rising and a falling
decision), reads each leaf's ck edge for the sampling offsets, and runs benches/noise.cir at the
corner's own temperature for the noise, which includes the level's share. The model interpolates the
delay in the logarithm of the overdrive and extends its first segment below 0.25 mV, so a decision
at a vanishing overdrive outlasts the high phase and leaves its latch unchanged.

Because every comparator has an input of its own, these trip points carry none of the common-mode
kick of section 17, which the agreement bench measures against the whole converter (section 25).

Most of the bench's time goes to settling the level line. It starts from the tail level bench's
line, which the fifteen real comparators load slightly differently from the dummies, and took 140 to
200 cycles to settle in each session, against about 30 cycles for the search and bisection. Section 27
found the cause in the start of the tail switch nodes and cut the settling to about 80 cycles at tt.

23. Encoder bench
=================

The encoder bench (benches/encoder_tb.sv, run by driflash/encoderbench.py in Icarus Verilog) runs
the real-number model with ideal parameters on clk and rst_n, and forces the model's thermometer
t[15:1] to its own words, so that the encoder inside the model, rtl/encoder.sv, sees every
thermometer word, every word one bit away from a thermometer word (196) and every word two bits away
(1080). It checks each registered code two edges of the model's cke later against a reference
written differently from the RTL: it scans t from the top, fires a line at the top of each run of
ones with two zeros above it, and merges the fired lines' Gray words as the ROM does. A reset in the
middle of the run is checked for unknown outputs on every cycle. Around the model as it stands the
bench gave no failure and no unknown output, and with the planted fault of the bubble corrector
(tests/cases/fault_bubble_corrector.patch applied to a copy) 1190 failures (``signoff sim
signoff/driflash.toml encoder --corner tt``). On the first version of the bench, which drove
rtl/encoder.sv alone, removing the reset of code or of the thermometer register gave 5 and 1
failures, and a reset value of x gave 5 unknown outputs; those three cases were not rerun around
the model.

24. Encoder flow
================

The encoder runs through the stock OpenROAD flow for sky130hd from the same RTL (flow/, ``make
flow``), with cke at 200 MHz, a 5 % early and late derate, and repair and timing at
sky130_fd_sc_hd's ss, -40 C, 1.60 V and ff, 100 C, 1.95 V views, the nearest views beyond the
converter's ss_cold and ff_hot. The routed block has 106 cells on a 47 um square die, no
detailed-route violation, a worst setup slack of 1.32 ns (slow view) and a worst hold slack of
0.16 ns (slow view; 0.19 ns at the fast one), from ``signoff sim signoff/driflash.toml flow --corner
tt``, one CPU minute. The first constraints timed rst_n like the thermometer inputs, and the removal
check from rst_n failed by 0.33 ns, which the flow cannot repair. rst_n is released asynchronously to
cke, and a register that leaves reset one edge late spoils only the first code after reset, so the
SDC now bounds its paths by one period from the pin and drops its removal check.


25. Agreement of the model with the whole converter
====================================================

The agreement bench (driflash/agreement.py, ``signoff sim signoff/driflash.toml agreement --corner
tt``) takes the model's trip points and trim words from the fifteen comparators alone (section 22),
holds those trim words on the whole converter at the same corner, and bisects its fifteen trip points
to 0.5 mV from windows centred on the model's. Holding one set of trim words keeps the quantization of
two trim searches out of the figure. The model bench and the agreement bench share range A's
comparator runs through the store (driflash/store.py), so a corner pays for them once; the agreement
bench makes range B's itself. At tt the bench took 20.7 CPU minutes with both ranges' comparator runs
made in it, 10.1 of them for range B (comparator runs and converter together) and 10.5 for range A.

At tt (schematic) the converter's trip points lie inside the model's: by 14.75 mV at comparator 1
and 14.25 mV at comparator 15 in range A, falling about linearly to 0.25 mV at comparator 8, and by
5.6 to 9.3 mV at every comparator but 8 in range B. The figure, trip_error_mv = 14.75 mV against 2 mV,
misses. Range A's error is a gain error of -8.3 %, and it is the converter's own trim search that
pays for it: the converter's trim words run from 27 to 36 at tt, where the comparators alone need only
31 and 32. Each comparator alone drives its own 50 ohm source, where in the converter the fifteen
share one line, so the converter's input common mode should fall by about fifteen times as much
during each evaluation (section 17.1 measured 25 mV behind 50 ohm in the converter; the dip of a
comparator alone was not measured), and the trip points follow the common mode. The
comparators alone thus carry none of the shared line's kick, which is the same fault as the kickback
row's. The row stays open in signoff/pending until the input stage holds the common mode (section 17),
and the model's SNDR stands for comparators whose trip points sit where their own trim search put them.

In the whole run on commit ac6648e the bench gave 14.75 mV at tt, 15.08 mV at ss_cold (comparator 5,
range A) and 18.13 mV at ff_hot (comparator 12, range B), each with the converter's trip points
inside the model's, in 13.2, 19.5 and 19.8 CPU minutes with range A's comparator runs read from the
model bench's store entry. In the first whole run, on commit cd4bcad, the converter's windows were
+-4 mV at every corner, and at ss_cold in range A and ff_hot in range B comparator 8 tripped at the
lower edge of its window but not at the upper one, so the bisection stopped with no figure; the cause
was not found. The corners away from the trim condition now start from the linearity bench's
windows (+-10 mV in range A, +-16 mV in range B), with which a run of the converter alone on the
same trim words bisected comparator 8 to -7.74 mV at ss_cold in range A.

26. Common-mode charge return
=============================

Section 17.1 found that the kick is mostly the common mode: each evaluation draws the gate charge of
the 30 input devices from the shared line while the pair integrates. The charge can be handed back
at the same moment by a device whose channel vanishes as the input device's forms. The circuit tried
gives each side of every comparator a small inverter on its source node (pfet 1 / 0.15 um, nfet
0.5 / 0.15 um) driving the source and drain of an lvt dummy whose gate is that side's input. In the
reset phase the source node sits at VDD, the inverter's output is low and the dummy's channel holds
gate charge from the line. When the source node falls past mid-supply, just before the input device
turns on, the inverter's output rises, the dummy's channel empties, and its gate charge goes back to
the line as the input device draws its own; in the reset phase the two swap back. The dummy follows
its own side's source node, so the return keeps the time and the side of each device's draw, and
being lvt like the pair it follows the same threshold over the corners.

It was first left out of the design, because the trim bench at ff_hot stalled with it (section
26.1). Section 28 puts it in, with Gear integration. Its six devices, in the comparator subcircuit,
are:

.. code-block:: spice

   xnip   vrpb   vrp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
   xnin   vrpb   vrp    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
   xnnp   vrnb   vrn    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
   xnnn   vrnb   vrn    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
   xmdp   vrpb   vinp   vrpb   vss  sky130_fd_pr__nfet_01v8_lvt w=3.5   l=0.3   ad=1.015 as=1.015 pd=7.58 ps=7.58
   xmdn   vrnb   vinn   vrnb   vss  sky130_fd_pr__nfet_01v8_lvt w=3.5   l=0.3   ad=1.015 as=1.015 pd=7.58 ps=7.58

In layout/comparator_top.tcl each core half took the inverter of its own side (pfet beside the
source-node reset, nfet after the p-tap) and one 1.75 um finger of each dummy next to the input
pair's dummies, and place_row let a gate whose net has a metal2 bus drop along its gate column to
that bus through a via1, as the inverters' gates on vrp and vrn need.

The dummy's width was chosen on the kickback bench (``signoff sim signoff/driflash.toml kickback
--corner tt``, schematic), run in copies of the project with the dummy at each width. In these copies
the six new devices had no drain areas (ad, as, pd, ps):

.. list-table:: Kickback against the dummy's width (kickback bench, schematic, range A)
   :header-rows: 1

   * - dummy width
     - corner
     - trip point at 100 / 10 ohm after -200 mV (mV)
     - shift_lsb
   * - none (the design)
     - tt
     - 175.38 / 187.13
     - 0.47
   * - none (the design)
     - ss_cold
     - 177.13 / 185.38
     - 0.40
   * - 2 um
     - tt
     - 175.38 / 182.38
     - 0.28
   * - 3 um
     - tt
     - 172.13 / 175.13
     - 0.12
   * - 3.5 um
     - tt
     - 173.88 / 175.38
     - 0.07
   * - 3.5 um
     - ss_cold
     - 182.13 / 183.38
     - 0.05
   * - 3.5 um
     - ff_hot
     - 178.38 / 180.13
     - 0.07
   * - 4 um
     - tt
     - 173.38 / 171.38
     - 0.08
   * - 4 um
     - ss_cold
     - 182.88 / 180.13
     - 0.12
   * - 4 um
     - ff_hot
     - 176.63 / 175.38
     - 0.05
   * - 6 um
     - tt
     - 173.13 / 164.13
     - 0.36
   * - 8 um
     - tt
     - 176.13 / 160.88
     - 0.65

The shift between the two sources changes sign between 3.5 and 4 um, where the returned charge
matches the drawn one. With 3.5 um and the drain areas given, on the project itself (schematic):

- kickback bench: 0.02 LSB at tt and 0.03 LSB at ff_hot, but 0.17 LSB at ss_cold, where the trip
  point after +200 mV lay 4.25 mV below that after -200 mV behind 10 ohm, a memory that the copy
  without drain areas did not show (183.38 mV after either sample);
- the converter's own trim words fell from 27 to 36 to 30 to 33 at tt, so its trip points came near
  those of the comparators alone, as section 25 expected: the agreement bench at tt gave 1.75 mV in
  range A (against 14.75 mV) and 5.88 mV in range B, a trip_error_mv of 5.875 mV against 2 mV;
- trim bench at tt 90.53 mV reach, 5.25 mV step,
  1.394 ns; at ss_cold 63.09 mV, 6.00 mV and 2.34 ns; ramp bench at ss_cold 3 range-A errors
  against 4;
- the extracted comparator_top's trimmed trip point missed by 19.4 to 28.1 mV, against 17.6 to
  27.6 mV.

In the copies without drain areas, the power bench gave 3.58 mW at tt against 3.44 mW, and the
kickback bench's CPU at ss_cold, run beside three other benches, rose from 534 to 573 s.

26.1 The trim bench stalled at ff_hot
-------------------------------------

With the charge return the trim bench at ff_hot did not finish in its 20 minutes: range A's session
stopped advancing in its fifth cycle, between 27 and 28 ns, around the falling clock edge, where the
source nodes are reset and the dummies' channels form again. Its deck, run in batch ngspice with the
same pauses (at 2.8, 9.1, 14.1, 19.1 and 24.1 ns and on), stalled at the same point, and went through
to 60 ns in 6.6 s of CPU without the pauses, so it is the time-step trap of section 14.7 again. One
change at a time, on that reproduction: the dummies and inverters without drain areas, or the
trapezoidal rule replaced by Gear's, went through; an inverter nfet of 0.42 um or a pfet of
0.84 um stalled; an inverter nfet of 0.5 / 0.3 um went through. With that nfet on the project, the
trim bench at ff_hot stalled again, later, in range A at 2.4491 us, and the kickback bench gave 0.02,
0.27 and 0.12 LSB at tt, ss_cold and ff_hot, its ss_cold figure from a 6.75 mV difference between the
previous samples behind 100 ohm. Each small change of the new devices moved both the stall and the
previous-sample figures at ss_cold, so neither is a property of the circuit that was found; the
figures at ss_cold scatter by some millivolts at the converter's 100 ps largest step (section 12).
The charge return waits for a way of running the benches that no pause sequence stalls, and for
the converter's step to be chosen again at ss_cold.
Section 29.1 gives the cause found later, a pause that ngspice stepped over, and its fix.


27. Start and solver of the comparator benches
==============================================

The comparator benches (trim, trip, and the fifteen comparators alone of the model and agreement
benches) cost more a cycle than the whole converter, and the bank of fifteen spent most of its cycles
waiting for the level line (section 22). Two causes were found and mended; the converter's own
sessions are unchanged.

**Solver.** The comparator decks used ngspice's default Sparse solver, the converter KLU. The deck of
the fifteen comparators alone (model bench, tt, range A), run for 20 cycles in batch ngspice at the
50 ps largest step beside two other runs, took 92.8 s of analysis with Sparse and 63.2 s with KLU,
with the same 2503 accepted time points and 10164 against 10165 iterations; the factor and solve time
fell from 21.7 to 6.0 s, and device evaluation (50 to 64 s) is the rest. The comparator decks now ask
for KLU (driflash/comparators.py).

**Start of the tail switch nodes.** Every comparator bench started from the tail level bench's
settled line and tail_bias nodes, and its line then fell by about 0.75 mV in the first evaluation and
came back over some 200 cycles. The tail level bench itself, started from its own settled nodes, did
the same (802.05 mV, then 801.27 mV at cycle 1, 801.91 mV at cycle 35, tt, range A), so the cause lay
in the start, not in the comparators' load: the switch node between each tail and its ck switch
(tsp, tsn) sits at its periodic value before the sampling edge, but the operating point, with ck low,
puts it at the switch's leakage balance, and the first edge then takes a different charge through the
tail's gate capacitance. With the dummies' switch nodes also given by .ic, the level bench's line
moved from 802.00 mV at cycle 1 to 801.97 mV at cycle 10 and 802.01 mV at cycle 35; with every other
node of the bench given as well, the same to 0.2 uV, so no other node matters. The level bench now
stores each dummy's switch nodes, and the comparator decks start the switch nodes of every comparator
and dummy from them, except comparator 15's, whose netlist may be the extracted cell.

On the fifteen comparators alone (tt, range A, the same machine and load) the line now falls by
0.27 mV instead of 0.75 mV, to 801.87 mV at cycle 20, and meets the settling test of section 12 at
cycle 80; a cycle costs about 3.1 s against 4.0 s before. The benches, each run with
``signoff sim signoff/driflash.toml BENCH --corner C`` on the working tree beside up to three other
runs, against the whole run of commit 60117c2 (section 14.6, with every core busy):

.. list-table:: Comparator benches before and after, schematic
   :header-rows: 1

   * - bench, corner
     - cycles (range A / B)
     - CPU (s)
     - figures
   * - trim, tt
     - 418 / 354, were 412 / 414
     - 335, was 357
     - 90.78 mV reach, 5.25 mV step, as before
   * - trim, ss_cold
     - 362 / 372, were 422 / 429
     - 270, was 374
     - 62.81 mV reach (was 62.97), 6.19 mV step at the same 31 to 32 carry of comparator 8 (was 6.06)
   * - trim, ff_hot
     - 408 / 415, were 508 / 494
     - 380, was 432
     - 113.8 mV reach, 5.69 mV step, as before
   * - model, tt
     - 129, was 189
     - 440, was 863
     - SNDR 25.79 dB (was 25.78), trip points within 0.25 mV of before
   * - model, ss_cold
     - trim condition and corner sessions
     - 795, was 1494
     - SNDR 25.35 dB, as before
   * - agreement, tt, range B (comparators alone and converter)
     -
     - 758, was 1152
     - range B worst error 9.25 mV at comparator 2, as before; comparator 1's model trim word moved
       from 30 to 31, and on the converter, with the same words elsewhere, comparator 12's trip point
       moved from 193.75 to 197.38 mV and comparator 5's from -144.25 to -146.25 mV

With KLU and the new start, the trim bench with the planted bit-4 fault (section 14.7) went through at
every corner: trim_step 49.25, 53.06 and 48.75 mV at tt, ss_cold and ff_hot, in 431, 485 and 467 s.

``make scale`` and the trim bench of ``make crossings`` use the same comparator decks and now run
with KLU; they were not run again after this change, so their recorded figures (sections 20 and 21)
come from the Sparse solver.


28. Charge return in the design
===============================

The six devices of section 26 are now in circuits/comparator.spice with the 3.5 um dummy, and in the
drawing of comparator_top (layout/comparator_top.tcl): each core half holds the inverter of its own
side, the pfet beside the source-node reset and the nfet after the p-tap, and one 1.75 um finger of
each dummy beside the input pair's dummies. An inverter's gate drops along its gate column to the
metal2 bus of vrp or vrn through a via1. The cell grew from 6710 to 7354 um2 and is DRC and LVS clean
(71 devices and 15 ports matched, ``signoff run signoff/comparator_top.toml`` on the working tree of
commit f3a3f5f). Its extracted wiring adds about 38.1 fF to each regeneration node, 28.8 fF to each
output and 18.9 / 17.1 fF to vrp / vrn, and its trimmed trip point misses +175 mV by 21.4, 26.9 and
18.4 mV at tt, ss_cold and ff_hot at code 63 (extracted, trip bench of that run), so trimmed_trip
stays open.

Every transient now integrates with Gear (section 29), and with it the kickback bench at ss_cold
gave 0.04 LSB (schematic, ``signoff sim signoff/driflash.toml kickback --corner ss_cold`` on the
working tree at commit c367bae, section 30): comparator 15 tripped at 178.13 mV after -200 and after +200 mV behind 100 ohm, and at
177.63 and 177.13 mV behind 10 ohm. The trim bench at ss_cold on the same commit went through in
231 s of CPU with a reach of 63.09 mV, a largest step of 6.00 mV and a decision time of 2.37 ns.

29. Gear and its convergence
============================

Behind its 50 ohm source the input line is an RC of a few picoseconds, and every clock edge kicks it.
The trapezoidal rule rings on such a node at every step: at ss_cold, behind 5 ohm, the line flipped
by 0.7 to 1.7 mV at every 100 ps step through the reset phase, in opposite phase after +200 and
-200 mV, while every circuit node was reset alike. That ringing gave a 4.25 mV previous-sample
difference behind 10 ohm, where Gear's rule gave 0.5 mV, so it was a numerical memory, not the
circuit's. Every ngspice transient of the project now integrates with Gear: the clocked decks through
INTEGRATION in driflash/clocked.py, and benches/power.cir, startup.cir and noise.cir through
``.option method=gear``.

**Convergence.** The kickback bench at ss_cold (schematic, ``signoff sim signoff/driflash.toml
kickback --corner ss_cold``, with the converter's largest step and reltol changed on a copy of the
working tree between commits c367bae and 8c3cc86, whose converter decks are the same) gave these trip
points of comparator 15, bisected to 0.25 mV:

.. list-table:: Kickback bench at ss_cold under three integrations, schematic
   :header-rows: 1

   * - integration, largest step, reltol
     - 100 ohm after -200 / +200 mV
     - 10 ohm after -200 / +200 mV
     - shift (LSB)
     - CPU (s)
   * - Gear, 100 ps, 1e-3 (the CI setting)
     - 178.625 / 178.125
     - 177.625 / 177.125
     - 0.04
     - 600
   * - Gear, 5 ps, 1e-4
     - 178.125 / 177.625
     - 177.125 / 177.125
     - 0.04
     - 2539
   * - trapezoidal, 5 ps, 1e-4
     - 178.125 / 177.875
     - 177.125 / 177.125
     - 0.04
     - 2786
   * - Gear, 100 ps, 1e-4
     - 178.125 / 177.875
     - 177.375 / 177.125
     - 0.03
     - 1157
   * - Gear, 50 ps, 1e-3
     - 177.875 / 177.375
     - 176.875 / 176.875
     - 0.04
     - 571
   * - Gear, 25 ps, 1e-3
     - 177.625 / 177.125
     - 176.625 / 176.625
     - 0.04
     - 686

The two 5 ps references agree within 0.25 mV, and the shift, the kickback row's figure, is 0.03 to
0.04 LSB under every setting. The CI setting lies 0.5 mV above the references at three of the four
trip points, and the 50 and 25 ps steps lie 0.25 to 0.5 mV below them: the absolute trip points
scatter by about +-0.5 mV with the step, twice the bisection's resolution. Gear at 100 ps and reltol
1e-4 agrees with both references within 0.25 mV, but took twice the CPU. The converter stays at its
100 ps step and reltol 1e-3, because the CI run is over its CPU budget already (section 32), and the
convergence stays open in signoff/pending (gear_convergence). The CPU figures come from runs beside
up to six other simulations, so they compare only roughly (the 50 ps run beside fewer).

**Agreement at tt, range B.** The agreement bench was run on range B at tt on two copies of the code
of commit 631f46d with every clocked deck, the bank's and the converter's, at a 5 ps largest step and
reltol 1e-4, one under Gear and one under the trapezoidal rule (``signoff sim signoff/driflash.toml
agreement --corner tt`` on each copy, with the bench's range list cut to B and its time limit
raised; 2637 and 2803 s of CPU). Both found the same trim words as the CI setting (the bank at
50 ps, the converter at 100 ps, reltol 1e-3, in the whole run of commit 631f46d):

.. list-table:: Range B at tt under three integrations, schematic (mV)
   :header-rows: 1

   * - setting
     - bank trip points 1, 3, 5, 8, 11, 13, 15
     - converter trip points 1, 3, 5, 8, 11, 13, 15
     - worst difference
   * - CI setting
     - -351.38, -249.62, -150.38, 2.62, 150.38, 249.62, 348.38
     - -349.62, -246.38, -147.62, 2.38, 147.12, 245.88, 346.62
     - 3.755 (comparator 12)
   * - Gear, 5 ps, 1e-4
     - -352.38, -250.38, -150.62, 2.62, 150.62, 250.38, 349.38
     - -349.62, -246.00, -146.88, 2.38, 146.88, 246.00, 346.62
     - 4.375 (comparator 3)
   * - trapezoidal, 5 ps, 1e-4
     - -352.38, -250.38, -150.88, 2.62, 150.88, 250.38, 349.38
     - -349.62, -246.00, -147.12, 2.38, 147.12, 246.00, 346.62
     - 4.375 (comparator 3)

The two references agree within 0.26 mV, one bisection step, on every trip point of both. Against
them the bank at its 50 ps step sets its trip points up to 1.0 mV inside (comparators 1, 2, 14 and
15), a gain error of about -0.3 %, and the converter at 100 ps up to 0.74 mV off (comparator 5) and
within 0.38 mV elsewhere. So the CI setting reads the agreement row 0.62 mV low at tt, and neither
the bank's step nor the converter's is converged to 0.25 mV; the converged figure of the row at tt
is 4.375 mV. The 5 ps runs took 2637 and 2803 s of CPU for range B alone, against 702 s for range
B in the whole run under its load; steps between 5 and 50 ps were not run.

29.1 Pauses that ngspice missed
-------------------------------

The stalls of sections 14.7 and 26.1, and the tail level deck of range B that stopped between 0.7691
and 0.7741 us at ss_cold under Gear, all showed a session stepping on past a pause, inside device
evaluation. The cause found on the paused decks was not a time-step trap. A clocked session
pauses with ``stop when time = T``, and ngspice sets a breakpoint at T. It drops that breakpoint when
an accepted time point lies within its smallest breakpoint spacing, 5e-5 of the largest step
(5 fs at 100 ps), of T; the run then steps over T, the condition "time = T" (met within a few units
in the last place) never holds, and the transient runs on towards its 50 us end at full cost, which
looked like a stall. Which pause met such a point depended on every device's sizes and on the
integration rule, which is why each small change moved the stall.

Fixes: ClockedRun.advance pauses with ``stop when time ge T``, which holds at the breakpoint or one
time point after it (in a paused RC run both land on T exactly). And every ``tran`` and ``resume``
in driflash/ngspice.py runs in stretches of 5000 accepted points and fails with its time point when
more than 5000 points lie within 1 ns (a run held at a tiny step). A session refuses a pause set
with ``=`` or ``eq``, because ngspice can step over it (tests/test_ngspice.py: a paused run is
unchanged by the stretches, a run held at a tiny step fails, a pause on an equal time is refused,
and a ``ge`` pause set 1e-16 s after a time point holds one point late). The densest nanosecond of
the clocked benches holds about 52 points.

30. Benches that stand alone
============================

The store of earlier versions (build/store) let the first bench of a corner find the settled level
line and the trim words and the other benches read them, so a figure depended on which bench ran
first, and a bench run alone did other work than in the whole run. The store is removed. Each bench
now finds its own trim words and starts its own level.

**Bank of fifteen comparators.** Trim searches, bisections and the model's comparator runs use the
fifteen comparators alone (driflash/bank.py), each with its reference bank, SR latch and
thermometer load, on its own 50 ohm source pair at 0.9 V, with the real clock tree and tail_bias with
all 30 tails. One cycle then advances all fifteen searches: a trim search takes 14 cycles and a
bisection to 0.25 mV about 14 more, where the shared input line of the whole converter took 106 and
105. The trim, linearity and model benches run on the bank alone. The ramp and kickback benches find
their trim words on the bank at 27 C and 1.8 V and hold them on the whole converter, and the
agreement bench holds the bank's trim words there and compares the two sets of trip points.

**Settled start.** tail_bias holds the average of the level line at its operating-point value, and
the line carries a wave of a few millivolts each cycle. A session started from the operating point
starts about 2 mV off that wave, and its slow loop takes 200 to 300 cycles to recover. Every session
now starts from a start run of its own deck in a process of its own: three cycles from the operating
point, every node kept. The measuring session then starts, through .ic lines, with the line and the
buffer's feedback node at their operating point moved by their offset from their average over the
third cycle, every other node of tail_bias at its operating point, and each tail switch node as read
just before the fourth sampling edge (driflash/clocked.py, settled_start). The two decks differ by
their .ic lines alone, which draw no random numbers, so a mismatch sample draws the same devices in
both. Every bench prints the line's distance from its settled wave at its first decision.

The runs below were made with ``signoff sim signoff/driflash.toml BENCH --corner C`` on the working
tree at commit c367bae (schematic), beside up to six other simulations on the machine, while the
settable clock period of section 31 was added to the same tree (its decks at the default period are
identical).

.. list-table:: Benches that stand alone, schematic
   :header-rows: 1

   * - bench, corner
     - figures
     - start distance (mV)
     - CPU (s)
   * - linearity, tt
     - dnl_a 0.10 LSB, dnl_b 0.055 LSB, residual_a 2.375 mV, offset 2.125 mV
     - 0.087 (A), 0.097 (B)
     - 288, was 860
   * - ramp, tt
     - errors_a 0, errors_b 0, 151 converter cycles a range
     - 0.086 (A), 0.097 (B), converter
     - 1159
   * - kickback, ss_cold
     - shift_lsb 0.04, 64 converter cycles
     - 0.067, converter
     - 365
   * - trim, ss_cold
     - range 63.09 mV, step 6.00 mV, decision 2.37 ns
     - 0.070 (A), 0.077 (B)
     - 231

The tail level bench, whose range-B deck had stalled at ss_cold under Gear, is gone with the store,
and the trim bench at ss_cold went through. A transient that stops advancing now fails with its
time point (section 29).

30.1 The decision time at ff_hot found no decision
--------------------------------------------------

With the settled start the trim bench at ff_hot failed with "t15 did not rise": the decision time is
measured at 0.25 mV overdrive above comparator 15's trip point, and that trip point was read off the
trim curve, whose one-cycle trials follow a trial a fraction of a millivolt away. A decision follows
a cycle one LSB below instead, and that history moved the trip point by more than the overdrive, so
the comparator decided the other way. Fix (commit 8c3cc86): comparator 15 is bisected again with
trip_point(), whose trials are a cycle one LSB below and then the level, before its decision time is
measured. The trim bench then went through at every corner (1.343, 2.324 and 0.943 ns in the whole
run of commit 631f46d).

31. Full scale against input common mode and clock
==================================================

``make fullscale`` (driflash/fullscale.py) finds the trim words of both ranges on the bank at tt,
27 C, 1.8 V, 0.9 V common mode and 200 MHz, holds them on the whole converter, and bisects all
fifteen trip points to 0.5 mV at a common mode of 0.88, 0.90 and 0.92 V with the 200 MHz clock and
at 0.90 V with a 100 MHz clock. The full scale is (T_15 - T_1) x 16/14. It was run on the working
tree of commit c367bae with the full-scale target added (schematic), in 3580 s of CPU.

.. list-table:: Full scale of the whole converter, tt, trims held (schematic, make fullscale)
   :header-rows: 1

   * - setting
     - T_1, T_15 range A (mV)
     - full scale A (mV)
     - T_1, T_15 range B (mV)
     - full scale B (mV)
   * - 0.88 V, 200 MHz
     - -155.25, 155.75
     - 355.4
     - -319.38, 316.75
     - 727.0
   * - 0.90 V, 200 MHz
     - -174.25, 175.25
     - 399.4
     - -349.25, 346.62
     - 795.3
   * - 0.92 V, 200 MHz
     - -194.75, 195.75
     - 446.3
     - -379.25, 376.25
     - 863.4
   * - 0.90 V, 100 MHz
     - -174.75, 175.25
     - 400.0
     - -349.25, 346.38
     - 795.0

The full scale moves by 5.69 % (A) and 4.29 % (B) per 10 mV of common mode, the least-squares slope
over the three points against the full scale at 0.90 V, as it did without charge return (5.6 % and
4.3 %). The charge return removes the line's common-mode dip, not the reference's dependence on the
common mode. Halving the clock moves the full scale by +0.14 % (A) and -0.03 % (B), within the
bisection's 0.5 mV resolution.

Rerun on the code of commit 631f46d, ``make fullscale`` gave the same figures in 5913 s of CPU
(38.6 minutes with its three workers); the datasheet's section 3 gives its fifteen trip points at
200 and 100 MHz, none of which moves by more than 0.5 mV between the two clocks.


32. CPU of the whole run
========================

The whole ``.ci/run`` on a clean clone of commit 631f46d with an empty HOME (``HOME=$(mktemp -d)
CI=true bash .ci/run``, nothing else running on the machine's 8 cores) ended SIGNOFF OPEN for both
configurations with every failed item on the pending list, in 80.8 minutes of wall time and 487 CPU
minutes (483 user, 4 system). The table gives each bench's CPU as it printed it (cpu_s, its own
process and its workers) and its cycles. A bank trim search is 14 cycles and a bank start 3 more.

.. list-table:: CPU of the benches in the whole run of commit 631f46d (schematic)
   :header-rows: 1

   * - bench
     - tt / ss_cold / ff_hot CPU (s)
     - cycles
   * - ramp
     - 2113 / 2237 / 2017
     - a range: bank trim search, then 151 converter cycles
   * - agreement
     - 1463 / 1873 / 1664
     - a range: bank trim search and bisection (28 cycles at tt), then 91 (tt) or 121 (corners)
       converter cycles
   * - linearity
     - 781 / 1043 / 973; mismatch samples 1 to 8 at tt: 548 to 822, 5675 in all
     - a range: bank trim search and bisection, 28 to 46 cycles at tt
   * - kickback
     - 471 / 532 / 451
     - bank trim search, then 64 converter cycles
   * - model
     - 357 / 522 / 429
     - bank trim search, bisection and decision delays (48 cycles at tt), and the noise runs
   * - trim
     - 452 / 470 / 433
     - 274 to 298 cycles a range, comparators 8 and 15 at every code
   * - planted faults
     - 2442 in all, 10.4 minutes of wall time
     - the trim fault's trim bench (403 to 415 s a corner) and the swapped-bank fault's model bench
       (345 to 501 s a corner)

Under the run's load (a load average of 9 to 13 on 8 cores for most of it) a bench took 1.6 to 2.7
times the CPU that it took alone: the trim bench at tt 452 against 271 s, the linearity bench at tt
781 against 288 s, the ramp at tt 2113 against 1159 s. The converter's cycle costs 2.2 to 2.6 s
alone and about 6 to 7 s in the whole run. So the budget of 200 CPU minutes is missed by a factor of
2.4, and every ramp and agreement run and the linearity runs at ss_cold and ff_hot exceed 15 CPU
minutes. The converter benches (ramp, agreement, kickback) take 54 % of the 399 CPU minutes that the
benches printed (the planted faults, 41, come on top); their
cycles are few, so what remains is the cost of a converter cycle. The run stays listed as ci_time
in signoff/pending.

The whole run on a clean clone of commit 7d80f82 (the same circuits and benches; the pause check of
driflash/ngspice.py simplified and residual_a printed only at the trim condition) printed the same
figure for every row and corner and took 83.1 minutes of wall time and 497 CPU minutes (493.5 user,
3.7 system). Its benches printed, at tt / ss_cold / ff_hot: ramp 2212 / 2220 / 2109 s, agreement
1291 / 1833 / 1610 s, linearity 671 / 951 / 843 s and 642 to 786 s a mismatch sample (5819 s for the
eight), kickback 560 / 593 / 540 s, model 433 / 523 / 372 s and trim 541 / 577 / 570 s; the planted
faults took 2716 s (11.7 minutes of wall time).

The whole run on a clean clone of commit 7be2845, which changed documents and pending reasons only
against commit 7d80f82, printed the same worst figure and the same range for every row, and took
55.6 minutes of wall time and 324 CPU minutes (321.6 user, 2.5 system), under the 60 minutes and
over the 200 CPU minutes. Its benches printed, at tt / ss_cold / ff_hot: ramp 1361 / 1429 / 1324 s,
agreement 1136 / 1485 / 1319 s, linearity 307 / 427 / 387 s and 317 to 366 s a mismatch sample
(2685 s for the eight), kickback 447 / 477 / 417 s, model 327 / 441 / 353 s and trim 295 / 320 / 327 s;
the planted faults' benches printed 1847 s (8.0 minutes of wall time). With the same circuits and
benches, each bench took 5 % (model at ff_hot) to 55 % (linearity at ss_cold) less CPU than in the
run of commit 7d80f82, and the whole run 35 % less. Why was not examined: the machine's load and
host are the remaining differences, and neither was recorded for the earlier run. On a 2-core
machine the 324 CPU minutes alone take at least 162 minutes, over CI's 120, so ci_time stays open.

32.1 Where a converter cycle's CPU goes
---------------------------------------

A deck of the whole converter at tt as driflash/converter.py writes it (encoder through d_cosim,
Gear, KLU, xtrtol 7, 100 ps largest step), run for 8 cycles in batch ngspice with ``rusage all`` on
the otherwise idle machine, took 34.5 s of CPU: 13 s to load the kit and find the operating point,
then about 2.7 s a cycle. The transient took 994 time points (849 accepted, 143 rejected, about 124
accepted a cycle) and 3760 Newton iterations, and of its 26.9 s, 20.6 s went to evaluating the
devices, 1.7 s to factoring and 0.6 s to solving. About half of the converter's devices are the
trim banks and their line drivers (36 of the 59 devices of each comparator), which hold still in a
converter run but are evaluated at every iteration; device bypass, which would skip them, moved
comparator 15's trip point by 108 mV (section 12).

The same deck run 8 at once took 36.8 to 43.3 s of CPU each (1.17 times), and 12 at once on the 8
cores 46.9 to 51.0 s of user time and 1.3 to 2.3 s of system time each (1.43 times). So a load above
the core count costs part of the factor of 1.6 to 2.7 seen in the whole run, and the rest was not
found. With the benches' cycles fixed by the rows (the ramp's 151 cycles a range, the agreement's
six to eight passes of 15 cycles), the budget of 200 CPU minutes needs a cheaper cycle, which these
settings do not give.

33. Agreement: the shared line's source resistance
==================================================

With the charge return the agreement bench's range A agrees within 0.75, 2.03 and 1.40 mV at tt,
ss_cold and ff_hot, but range B misses by up to 3.75, 2.25 and 5.25 mV (whole run of commit
631f46d, schematic). The errors, converter minus bank with the bank's trim words held, are odd about
comparator 8: at tt +1.75, +2.75, +3.25, +3.25, +2.75, +2.25, +1.26 and -0.25 mV for comparators 1
to 8 and the mirror image above. The converter's trip points lie inside the bank's, most at
comparators 2 to 4 and 11 to 13, and less at the ends.

**Run.** The same bisection of range B at tt on the whole converter, with the bank's trim words and
trip points of that run and the input source at 5 ohm a side instead of 50 (the source resistors
altered after the settled start; an experiment script outside the project, not a bench), gave
errors of -1.25 to +1.25 mV, with no mid-range peak, in 450 s of CPU. So the difference is the
fifteen comparators' differential input current through the shared 50 ohm source: during the
sampling phase every comparator draws a differential gate current that follows its own overdrive,
and on the converter's one line these currents add, where each comparator of the bank sees only its
own. The charge return hands back the common-mode part of that charge, not the differential part
(section 17.1: an ideal common-mode clamp left 0.15 LSB of differential kick). The residual
+-1.25 mV at 5 ohm is a small gain error of the opposite sign, the bank's own 50 ohm kick that the
5 ohm line no longer has.

The runs of section 33.1 overturn the reading of the last paragraph: the part that the shared line
adds is its common-mode kick, not the differential current.

33.1 Third attempt: the charge return against range
---------------------------------------------------

Changes of the comparator, each in a copy of the project at commit 810b3e2 (the code of commit
631f46d), were run on the agreement bench with one range each, at tt and where the table says at
ss_cold or ff_hot (``signoff sim signoff/driflash.toml agreement --corner tt``, schematic), and on
the kickback bench. Errors are converter minus bank, with the bank's trim words held.

.. list-table:: Agreement at tt against the comparator's input coupling (schematic)
   :header-rows: 1

   * - change of every comparator
     - range B, worst (mV)
     - range A, worst (mV)
     - kickback at tt (LSB)
   * - none (the design: 3.5 um dummy)
     - 3.75
     - 0.75 (whole run of commit 631f46d)
     - 0.02 (whole run of commit 631f46d)
   * - ideal 2, 4 fF from each input to the other side's regeneration node
     - 9.25, 14.75
     - not run
     - not run
   * - ideal 1, 1.5 fF from each input to its own regeneration node
     - 4.88, 5.38
     - not run
     - not run
   * - dummy 4.0, 4.5, 5.0 um
     - 2.75, 2.25, 1.75 (1.25 at ss_cold for 5.0)
     - 4.5 um: 4.88; 5.0 um: 7.12
     - 5.0 um: 0.22 (0.18 at ss_cold, 0.24 at ff_hot)
   * - 3.5 um dummy, and a 1.5 um dummy per side switched from a NAND of its source node and rng
     - 4.12
     - 0.75
     - 0.01
   * - 3.5 um dummy, and a 1.5 / 1.0 um dummy per side on the main inverter's output through a
       transmission gate on rng, pulled up to VDD in range A
     - 1.5 um: 2.75 (3.25 at ff_hot); 1.0 um: 1.75 (2.25 at ff_hot)
     - 1.5 um: 1.25; 1.0 um: not run
     - 1.5 um: 0.02

Both kinds of ideal coupling to the regeneration nodes, which change the differential kick with
opposite signs, made range B worse, and every added width of the charge return made it better. So
the error comes from the common-mode kick of fifteen comparators on the one line, times each trip
point's sensitivity to the input common mode (about 1 mV per mV at comparator 15, section 17.1),
which is odd about comparator 8: the bank's comparators, each on its own source, take one kick each.
The 5 ohm run of section 33 removes both kicks and agrees with this reading.

The charge return that cancels that kick differs by range: 3.5 um holds range A (0.75 mV) and the
kickback row (0.02 LSB), and range B needs about 5 um (1.75 mV at tt, 1.25 mV at ss_cold), where range
A misses by 7.12 mV and kickback by 0.22 LSB. A 1.5 um section that only range B switches, driven
from a NAND of the source node and rng, kept range A and kickback but left range B at 4.12 mV. A
likely cause, not checked on the waveforms: the NAND's two-device stack and the extra gate load on
the source node return the charge at another moment than the 5 um dummy on the one inverter did, so
the timing of the return counts as well as its charge. A section on the main dummy's own inverter,
through a transmission gate on rng with a pull-up that holds the extra dummy off in range A, did
better: with 1.0 um range B reached 1.75 mV at tt and 2.25 mV at ff_hot (5.255 mV in the design),
and with 1.5 um it held range A at 1.25 mV and kickback at 0.02 LSB. Its ten added devices a
comparator took a range's CPU from 410 to 560 s to 875 to 1037 s (three runs at once; why was not
examined), and it was not run at ss_cold, with 1.0 um in range A, or on the kickback bench at the
corners. It is not in the design or the drawing: it needs those runs, a drawn cell with its devices,
and a whole run, and its CPU works against ci_time.
The row stays open in signoff/pending at 3.755 mV (the whole run's figure) with these three attempts:
charge return (section 28), the source-resistance run (section 33) and this one.

34. Rows rerun with the charge return and the bank
==================================================

The whole run of commit 631f46d (schematic) reran every row. What changed against the whole run of
commit 53cc4cb:

- ramp_a at ss_cold: 0 samples miscoded, against 4. Those misses fell near codes 5, 6, 7 and 15,
  where the ramp's trip points lay up to 9 mV from those of the linearity bisection, because the
  line's common-mode dip moved with every comparator's state. The run does not separate the two
  changes that removed it: the charge return removes the dip, and the ramp now holds the bank's
  trim words.
- residual_a over the mismatch samples at tt: 1.875 to 2.625 mV, against 8.06 and 5.31 mV in
  samples 1 and 2 before. Both the trim search and the bisection now run on the bank, each
  comparator on its own source with the same history (a cycle one LSB below), so a trip point no
  longer moves between the search and the bisection with the other comparators' states on a shared
  line; on the converter, sample 1's comparator 6 had moved by more than a trim step between them.
  So the line's state-dependent kick was the cause, and the bank removes it from this row; the
  converter's own version of it is the agreement row (section 33).
- kickback: 0.02, 0.04 and 0.04 LSB at tt, ss_cold and ff_hot, against 0.47, 0.40 and 0.59.
- trim_step: 5.25, 6.00 and 5.56 mV at the bench's 0.25 mV resolution, against 6.19 mV at ss_cold
  before; resolved finer, the step at ss_cold fails 6 mV (section 35); the planted bit-4 fault now
  turns it to 47.9 to 52.4 mV. The reach is 90.84, 63.09 and 114.1 mV.
- decision at 0.25 mV in range B with the SR latch: 1.343, 2.324 and 0.943 ns; 2.324 ns at ss_cold
  is over the 2.2 ns of its own budget (listed in signoff/pending).
- noise at 85 C: 0.767, 0.994 and 0.633 mV rms; power at tt 3.60 mW, against 3.44 mW without the
  six charge-return devices per comparator.
- dnl_a 0.10, 0.194 and 0.163 LSB; dnl_b 0.055, 0.22 and 0.145 LSB; over the samples 0.10 to 0.16
  (A) and 0.055 to 0.105 LSB (B). The offset sigma before trim is 10.3 mV over the eight samples.
- sndr 25.70, 25.28 and 25.69 dB; sfdr 35.69, 35.45 and 35.55 dB (model).

At ss_cold and ff_hot the linearity bench of commit 631f46d printed residual_a_mv from the trip
points at that corner's supply and temperature with the trim words of 27 C and 1.8 V held, 6.48 and
3.52 mV, which carry the drift of the scale; signoff judges the row on the eight mismatch samples at
tt only. The row is the error at the trim condition, so the bench now prints
residual_a_mv only at the trim condition and gives the figure at another supply and temperature as
a note.

35. The drawn comparator 15 in its place in the converter
=========================================================

Every converter bench runs comparator 15 from its schematic, because the extracted comparator_top
misses its own trip row (section 18). The drawn cell was put in comparator 15's place on copies of
the converter and bank decks: comparator_top extracted with capacitance only, as the layout script
builds it, with the trim words found by successive approximation at 27 C and 1.8 V on each corner's
own process and passives and then held, the input from 50 ohm a side at 0.9 V, the real clock tree,
tail_bias, SR latches and synthesized encoder, and 100 ps clock and input edges. No bench of this
version runs these cases, and they were not rerun for this note. The drawn cell, as it is built,
fails these rows that the schematic meets:

- DNL at code 14 in range A at every corner, while codes 1 to 13 stay well within the limit. In
  range B the trim runs out at code 63 with comparator 15's trip point below comparator 14's, so
  code 14 is missing and the transfer is not monotonic.
- The residual error in range A at tt and on a mismatch sample, from comparator 15 alone (the
  trimmed_trip miss); comparators 1 to 14 meet it.
- The ramp at tt in both ranges, with samples near the top of the range miscoded.
- Kickback in range A at tt, with Gear and with the trapezoidal rule, where the schematic comparator
  15 in the same converter meets it.
- The trim reach of comparator 15 at ss_cold in range A.
- The top code at ss_cold in range B: comparator 15 never decides within the high phase. Its
  regeneration nodes split, but both outputs are still high when ck falls, so code 15 never occurs.
  The schematic cell in the same bench decides within the phase.
- SNDR at 97 MHz and -0.5 dBFS at ss_cold in range A, both from a static quantizer with the drawn
  cell's trip points and from the transistor converter.

Cause: the drawn cell's wiring loads its regeneration nodes, outputs and source nodes (the loads of
section 18). Neither the plates nor the trim bank was sized for that load, so the trim runs out at
code 63 short of the trip point, the reach shrinks and the decision slows.

The trim step is a separate case. At ss_cold, in range B, the 31 to 32 step of comparator 8,
resolved finer than the trim bench's 0.25 mV bisection, is over 6 mV, with Gear and with the
trapezoidal rule alike, and with all fifteen comparators loading the level line as at the top level.
The bench's 6.00 mV cannot show the miss at its resolution, so signoff passes the row.

Fix: not built. The wiring budget carried by every schematic comparator and a compact drawing within
it (section 18.1), the plates and the trim derived again with those loads, and a seventh trim bit for
the step (design review R34). The documents now give these rows as failing with the drawn cell, and
signoff/pending lists them under extracted_in_converter, decision_time and seventh_trim_bit.
