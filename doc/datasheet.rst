===================================================
driflash: 4-bit 200 MS/s flash ADC macro, SKY130
===================================================

1. Description
==============

driflash is a 4-bit flash analog-to-digital converter for the I/Q baseband of a wideband receiver,
built as a hard macro on the SKY130 process. It samples a differential input directly at 200 MS/s
with fifteen StrongARM comparators. Each comparator takes its trip point from unequal MIM capacitors
on the source nodes of its lvt input pair, and a 6-bit bank of nfet gate capacitors on its
regeneration nodes trims its offset. The comparators' tail current sources sit at one level from
tail_bias, a bandgap-type reference that rises with supply and temperature just enough to hold every
trip point over -40 to 85 C and 1.71 to 1.89 V. A NAND SR latch holds each decision, and a synthesized
encoder turns the thermometer code into a registered 4-bit binary code. The pin rng selects a
400 mVpp range (A, LSB 25 mV) or an 800 mVpp range (B, LSB 50 mV).

The block diagram below shows the signal path.

::

   vinp, vinn --+----------+---- ... ----+        100 ohm source, 0.9 V common mode
             [cmp 1]    [cmp 2]  ...  [cmp 15]   <-- trim01..trim15[5:0], rng
             [sr 1]     [sr 2]   ...  [sr 15]    NAND SR latches
                +---- t[15:1] thermometer ---+
   [encoder: register on cke, 1-of-N, quasi-Gray ROM, Gray to binary, register on cke] --> code[3:0]
   clk --> [clock_tree] --> ck to the 15 comparators, cke two stages ahead to the encoder
   rng --> [tail_bias]  --> vtail to the 30 tail current sources

Every figure below names the run that made it and whether it comes from the schematic, the
extracted layout or the real-number model. Figures marked "whole run" come from one ``.ci/run`` on a
clean clone of commit 53cc4cb (section 9 gives its verdict). This version is not signed off.

2. Pins
=======

The macro has one supply, and every digital pin is a 1.8 V CMOS level. The pins are listed below.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, shared by the analog part and the logic
   * - vinp, vinn
     - in
     - differential input, 0.9 V common mode, +-200 mV (range A) or +-400 mV (range B)
   * - clk
     - in
     - 200 MHz sampling clock, 50 % duty; high evaluates, low resets
   * - rng
     - in
     - 0 selects range A, 1 selects range B
   * - rst_n
     - in
     - asynchronous reset of the encoder's registers, active low
   * - trim01[5:0] to trim15[5:0]
     - in
     - offset-binary trim word of each comparator; codes 31 and 32 straddle zero
   * - code[3:0]
     - out
     - registered binary code

3. Operating conditions
=======================

The macro is specified over the conditions below. The three corners of the check combine them with
the process and the passives as listed.

.. list-table:: Operating conditions
   :header-rows: 1

   * - parameter
     - value
   * - supply
     - 1.71 to 1.89 V
   * - temperature
     - -40 to 85 C
   * - input common mode
     - 0.9 V, from a 100 ohm differential source
   * - sample rate
     - 200 MS/s
   * - corner tt
     - typical devices, 1.8 V, 27 C
   * - corner ss_cold
     - slow devices, res and cap high, 1.71 V, -40 C
   * - corner ff_hot
     - fast devices, res and cap low, 1.89 V, 85 C

The trip point of a comparator follows the input common mode by about 1.04 mV per millivolt (tt,
comparators alone, schematic; doc/design_notes.rst section 17.1), so the common mode must be held
close to 0.9 V.

4. Static characteristics
=========================

The table gives the static figures at the three corners, with the trim words found at 27 C and 1.8 V
for each process and held. DNL and residual error come from trip points bisected to 0.25 mV on the
whole transistor converter.

.. list-table:: Static characteristics (schematic unless noted)
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
     - source
   * - ramp, samples miscoded, range A / B
     - 0 / 0
     - 4 / 0
     - 0 / 0
     - 0
     - whole run, ramp bench
   * - DNL after trim, range A (LSB)
     - 0.22
     - 0.464
     - 0.244
     - 0.5
     - whole run, linearity bench
   * - DNL after trim, range B (LSB)
     - 0.198
     - 0.224
     - 0.425
     - 0.5
     - whole run, linearity bench
   * - residual trip-point error after trim, range A (mV)
     - 3.125
     -
     -
     - 4
     - whole run, linearity bench, at the trim condition
   * - input-referred noise at 85 C (mV rms)
     - 0.767
     - 0.996
     - 0.636
     - 1.5
     - whole run, noise bench (.noise estimate with the level's share)
   * - kickback, range A (LSB)
     - 0.47
     - 0.40
     - 0.59
     - 0.1
     - whole run, kickback bench
   * - power, range B (mW)
     - 3.44
     -
     -
     - 5
     - whole run, power bench

Over the eight mismatch samples at tt (whole run, linearity bench, schematic) the DNL after trim
was 0.10 to 0.415 LSB in range A and 0.075 to 0.166 LSB in range B, and the residual error 1.9 to
8.1 mV in range A, which misses 4 mV in samples 1 and 2. The offset before trim had a sigma of 9.3 mV.

The trip point of comparator 15, trimmed at 27 C and 1.8 V and held, stays within -1.44 to +2.00 %
of its value over -40 to 85 C and 1.71 to 1.89 V at tt, ss and ff in both ranges (``make scale``,
schematic, on the circuits of commit 8f0e19d, which no later commit changed; doc/design_notes.rst section 21). That is the
converter's gain error over supply and temperature.

.. figure:: datasheet_linearity.png

   Transfer curve in range A and DNL after trim in both ranges at the three corners (whole run,
   linearity bench, schematic).

5. Dynamic performance
======================

The real-number model codes a 97.02 MHz sine (1987 cycles in 4096 samples at 200 MS/s) at -0.5 dBFS of
each corner's own full scale in range A. Its trip points, decision delays against overdrive,
sampling offsets and noise come from the fifteen comparators alone at the same corner (section 22 of
doc/design_notes.rst). The ideal 4-bit model at the same amplitude gives 25.90 dB SNDR and 35.89 dB
SFDR.

.. list-table:: Dynamic performance, range A (model)
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
     - source
   * - SNDR (dB)
     - 25.79
     - 25.35
     - 25.71
     - at least 23.5
     - whole run, model bench
   * - SFDR (dB)
     - 36.57
     - 35.07
     - 35.17
     - at least 30
     - whole run, model bench
   * - model trip points against the whole converter, worst of both ranges (mV)
     - 14.75
     - 15.08
     - 18.13
     - at most 2
     - whole run, agreement bench, schematic converter against the model

.. figure:: datasheet_spectrum.png

   Output spectrum of the model at the three corners (whole run, model bench, model).

6. Timing
=========

The comparators sample on the rising edge of clk and reset while it is low. The encoder registers
t[15:1] on cke, which rises two gate delays before each comparator clock, and registers code[3:0] on
the following cke edge. The code of the sample taken at edge n is therefore valid from just after
edge n+2 to just after edge n+3, and a host captures it on edge n+3.

.. list-table:: Timing
   :header-rows: 1

   * - parameter
     - value
     - source
   * - latency, sampling edge to code capture
     - 3 clock cycles
     - by construction
   * - decision at 0.25 mV, range B, with the SR latch set (ns), tt / ss_cold / ff_hot
     - 1.363 / 2.338 / 0.982, against a 2.2 ns budget
     - whole run, trim bench, schematic
   * - encoder worst setup slack, 5 % derate
     - 1.32 ns
     - whole run, flow bench, routed encoder at ss -40 C 1.60 V
   * - encoder worst hold slack, 5 % derate
     - 0.16 ns
     - whole run, flow bench, routed encoder at ss -40 C 1.60 V

7. Trim
=======

Each comparator has a 6-bit offset-binary trim word. Bit b moves 2^b units of gate capacitance from
the vinn-side regeneration node to the vinp-side one, so the trim load is the same for every code.
The trim words are found for each range at 27 C and 1.8 V by successive approximation on the
comparators' own decisions, with the nearest of the two final codes kept, and are held over supply
and temperature. A host reloads all 90 trim pins when it changes rng. After a change of rng the tail
level follows the line's time constant of about 240 ns (tail level bench), so a host waits about
2 us, an estimate from that time constant, before it uses the codes.

.. list-table:: Trim (whole run, trim bench, schematic)
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - signed reach, smaller sign, worst range (mV)
     - 90.78
     - 62.81
     - 113.8
     - at least 50
   * - largest step (mV)
     - 5.25
     - 6.188
     - 5.688
     - at most 6

.. figure:: datasheet_trim.png

   Trip points of comparators 8 and 15 against their trim code, both ranges, three corners (whole
   run, trim bench, schematic).

8. Layout of comparator_top
===========================

comparator_top, comparator 15 with reference_bank_7, is drawn by a Magic script from the kit's
device generators (layout/comparator_top.tcl). The input pair, tails and latch are placed
common-centroid about one axis with dummies, and the trim banks are mirrored about it. The cell is
DRC- and LVS-clean and covers 6710 um2 (whole run). Its extracted netlist, with wiring capacitance
only, trims comparator 15 to 17.6 to 27.6 mV below +175 mV at trim code 63, against 4 mV: the wiring
adds about 36 fF to each regeneration node and 25 fF to each output, which the plates were not sized
for (doc/design_notes.rst section 18). The converter benches therefore run comparator 15 from its
schematic.

.. figure:: comparator_top_layout.png

   Layout of comparator_top (``make layout-png``).

The encoder's routed layout (``make flow-png``) is shown below.

.. figure:: encoder_routed.png

   The encoder after the OpenROAD flow for sky130hd, 47 um square.

9. What is not signed off
=========================

The whole run ended SIGNOFF OPEN: every failed item is on the pending list, signoff/pending, which
gives each item's best figure and reason. In short:

- kickback misses its 0.1 LSB at every corner, because the input devices' gate charge lowers the
  input common mode during each evaluation and the trip point follows the common mode;
- ramp_a at ss_cold and residual_a in two mismatch samples miss, with trip points that move between
  the search and the ramp by up to 9 mV;
- trim_step is 6.19 mV at ss_cold, just over 6 mV, so the planted trim fault cannot be
  told from it;
- the extracted comparator_top misses its trimmed trip point, so no converter bench runs it
  extracted;
- the model's trip points lie outside the whole converter's by up to 18.13 mV, because the
  comparators alone, from which the model takes them, do not share the input line whose common mode
  falls in each evaluation; the model's SNDR therefore stands for a converter whose trip points sit
  where each comparator's own trim search puts them;
- the whole run exceeds its CPU budget of 240 CPU minutes.
