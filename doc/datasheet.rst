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
clean clone of commit 631f46d (section 9 gives its verdict). This version is not signed off.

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

The references follow the input common mode, so the full scale does too, and the common mode must
be held close to 0.9 V, or the trim words found at the host's own common mode. The table gives the
outermost trip points T_1 and T_15 of the whole converter and its full scale, (T_15 - T_1) x 16/14,
with the trim words of 0.9 V and 200 MHz held (``make fullscale`` at tt, 27 C, 1.8 V, schematic, on
the working tree of commit c367bae with the full-scale target added; trip points bisected to 0.5 mV;
doc/design_notes.rst section 31).

.. list-table:: Full scale against input common mode and clock (tt, schematic, make fullscale)
   :header-rows: 1

   * - common mode, clock
     - T_1 / T_15, range A (mV)
     - full scale A (mV)
     - T_1 / T_15, range B (mV)
     - full scale B (mV)
   * - 0.88 V, 200 MHz
     - -155.25 / 155.75
     - 355.4
     - -319.38 / 316.75
     - 727.0
   * - 0.90 V, 200 MHz
     - -174.25 / 175.25
     - 399.4
     - -349.25 / 346.62
     - 795.3
   * - 0.92 V, 200 MHz
     - -194.75 / 195.75
     - 446.3
     - -379.25 / 376.25
     - 863.4
   * - 0.90 V, 100 MHz
     - -174.75 / 175.25
     - 400.0
     - -349.25 / 346.38
     - 795.0

The full scale moves by 5.69 % per 10 mV of common mode in range A and 4.29 % in range B (least-squares
slope over the three common modes). Halving the clock to 100 MHz moves it by +0.14 % (A) and
-0.03 % (B), within the bisection's resolution.

The fifteen trip points at 0.9 V common mode and 200 and 100 MHz, with the trim words of 200 MHz held,
are below, from ``make fullscale`` rerun on the code of commit 631f46d (schematic, 5913 s of CPU),
which gave the same full scales as the table above. No trip point moves by more than 0.5 mV, the
bisection's resolution, between the two clocks.

.. list-table:: Trip points of the whole converter at 200 and 100 MHz (tt, 0.9 V, schematic, make fullscale)
   :header-rows: 1

   * - comparator
     - range A, 200 MHz (mV)
     - range A, 100 MHz (mV)
     - range B, 200 MHz (mV)
     - range B, 100 MHz (mV)
   * - 1
     - -174.25
     - -174.75
     - -349.25
     - -349.25
   * - 2
     - -150.25
     - -150.25
     - -296.75
     - -296.75
   * - 3
     - -125.75
     - -125.75
     - -245.75
     - -246.25
   * - 4
     - -100.75
     - -100.25
     - -196.75
     - -197.25
   * - 5
     - -74.75
     - -74.25
     - -147.75
     - -147.75
   * - 6
     - -50.25
     - -49.75
     - -98.75
     - -98.25
   * - 7
     - -23.75
     - -24.25
     - -48.75
     - -48.75
   * - 8
     - -1.75
     - -2.25
     - 2.25
     - 2.25
   * - 9
     - 24.75
     - 24.75
     - 48.75
     - 48.75
   * - 10
     - 50.25
     - 49.75
     - 98.25
     - 97.75
   * - 11
     - 75.25
     - 74.75
     - 147.25
     - 147.25
   * - 12
     - 100.75
     - 100.75
     - 196.62
     - 196.88
   * - 13
     - 125.75
     - 126.25
     - 245.62
     - 246.12
   * - 14
     - 151.25
     - 151.25
     - 296.38
     - 296.38
   * - 15
     - 175.25
     - 175.25
     - 346.62
     - 346.38

4. Static characteristics
=========================

The table gives the static figures at the three corners, with the trim words found at 27 C and 1.8 V
for each process and held. DNL and residual error come from trip points bisected to 0.25 mV on the
fifteen transistor comparators alone, each on its own 50 ohm source pair with the real clock tree,
SR latches and tail level; the ramp and kickback rows run the whole converter with those trim words,
and the agreement row in section 5 gives how far the two sets of trip points lie apart.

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
     - 0 / 0
     - 0 / 0
     - 0
     - whole run, ramp bench
   * - DNL after trim, range A (LSB)
     - 0.10
     - 0.194
     - 0.163
     - 0.5
     - whole run, linearity bench
   * - DNL after trim, range B (LSB)
     - 0.055
     - 0.22
     - 0.145
     - 0.5
     - whole run, linearity bench
   * - residual trip-point error after trim, range A (mV)
     - 2.375
     -
     -
     - 4
     - whole run, linearity bench, at the trim condition
   * - input-referred noise at 85 C (mV rms)
     - 0.767
     - 0.994
     - 0.633
     - 1.5
     - whole run, noise bench (.noise estimate with the level's share)
   * - kickback, range A (LSB)
     - 0.02
     - 0.04
     - 0.04
     - 0.1
     - whole run, kickback bench
   * - power, range B (mW)
     - 3.60
     -
     -
     - 5
     - whole run, power bench

The table holds with comparator 15 run from its schematic. With the drawn comparator 15 (extracted)
in its place, the converter fails DNL at code 14 in both ranges at every corner, and code 14 goes
missing in range B. The residual error, the ramp at tt and the kickback row also fail (section 8).

Over the eight mismatch samples at tt (whole run, linearity bench, schematic) the DNL after trim
was 0.10 to 0.16 LSB in range A and 0.055 to 0.105 LSB in range B, and the residual error 1.875 to
2.625 mV in range A, against 4 mV. The offset before trim had a sigma of 10.3 mV.

The trip point of comparator 15, trimmed at 27 C and 1.8 V and held, stays within -1.44 to +2.00 %
of its value over -40 to 85 C and 1.71 to 1.89 V at tt, ss and ff in both ranges (``make scale``,
schematic, on the circuits of commit 8f0e19d, before the charge-return devices, and not run on this
version; doc/design_notes.rst section 21). That is the converter's gain error over supply and
temperature.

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
     - 25.70
     - 25.28
     - 25.69
     - at least 23.5
     - whole run, model bench
   * - SFDR (dB)
     - 35.69
     - 35.45
     - 35.55
     - at least 30
     - whole run, model bench
   * - model trip points against the whole converter, worst of both ranges (mV)
     - 3.755
     - 2.255
     - 5.255
     - at most 2
     - whole run, agreement bench, schematic converter against the model

The model takes comparator 15's trip point from its schematic. With the drawn comparator 15's trip
point (extracted, doc/design_notes.rst section 35), SNDR at ss_cold fails 23.5 dB.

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
     - 1.343 / 2.324 / 0.943, against a 2.2 ns budget. The drawn comparator 15 (extracted, design
       notes section 35) does not decide at ss_cold in range B, so code 15 is missing there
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
decisions of the fifteen comparators alone, with the nearest of the two final codes kept, and are
held over supply and temperature. A host reloads all 90 trim pins when it changes rng. After a change
of rng the tail level follows the line's time constant of 227 to 244 ns (whole run, stability bench,
schematic), so a host waits about 2 us, an estimate from that time constant, before it uses the
codes.

.. list-table:: Trim (whole run, trim bench, schematic)
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - signed reach, smaller sign, worst range (mV)
     - 90.84
     - 63.09
     - 114.1
     - at least 50
   * - largest step (mV)
     - 5.25
     - fails: 6.00 is the bench's figure at 0.25 mV resolution, and comparator 8's range-B step
       resolved finer is over 6
     - 5.562
     - at most 6

.. figure:: datasheet_trim.png

   Trip points of comparators 8 and 15 against their trim code, both ranges, three corners (whole
   run, trim bench, schematic).

The table holds for the schematic comparators. The drawn comparator 15's trim reach at ss_cold fails
50 mV (extracted, doc/design_notes.rst section 35).

8. Layout of comparator_top
===========================

comparator_top, comparator 15 with reference_bank_7, is drawn by a Magic script from the kit's
device generators (layout/comparator_top.tcl). The input pair, tails and latch are placed
common-centroid about one axis with dummies, the trim banks are mirrored about it, and each core half
holds its charge-return inverter and a finger of each dummy. The cell is DRC- and LVS-clean and covers
7354 um2 (whole run). Its extracted netlist, with wiring capacitance only, trims comparator 15 to
18.4 to 26.9 mV below +175 mV at trim code 63, against 4 mV (whole run, trip bench): the wiring adds
about 38 fF to each regeneration node and 29 fF to each output, which the plates were not sized for
(doc/design_notes.rst sections 18 and 28). The converter benches therefore run comparator 15 from its
schematic. With the extracted cell in its place, the converter fails the DNL, residual error, ramp
and kickback rows of section 4, and loses code 15 at ss_cold in range B (doc/design_notes.rst
section 35).

.. figure:: comparator_top_layout.png

   Layout of comparator_top (``make layout-png``).

The encoder's routed layout (``make flow-png``) is shown below.

.. figure:: encoder_routed.png

   The encoder after the OpenROAD flow for sky130hd, 47 um square.

9. What is not signed off
=========================

The whole run ended SIGNOFF OPEN: every failed item is on the pending list, signoff/pending, which
gives each item's best figure and reason. In short:

- the model's trip points, taken from the fifteen comparators alone, lie outside the whole
  converter's by up to 3.755, 2.255 and 5.255 mV at tt, ss_cold and ff_hot, mostly in range B,
  against 2 mV: on the converter the fifteen comparators' common-mode kicks add on the shared 50 ohm
  source, where each comparator alone takes its own, and the charge return that cancels them in
  range A is too small in range B (behind 5 ohm a side the difference falls to 1.25 mV;
  doc/design_notes.rst sections 33 and 33.1);
- the extracted comparator_top misses its trimmed trip point; with it in its place the converter
  fails DNL at code 14 in both ranges, the residual error, kickback, the ramp at tt and SNDR at
  ss_cold, and loses code 15 at ss_cold in range B; its trim reach at ss_cold fails 50 mV
  (sections 4 to 8);
- the decision at 0.25 mV in range B takes 2.324 ns at ss_cold, over its own 2.2 ns budget;
- the trim step at ss_cold fails 6 mV (section 7);
- the converter's 100 ps time step puts trip points up to 0.74 mV, and the 50 ps step of the
  comparators alone up to 1.0 mV, from a 5 ps reference, so the agreement row reads 4.375 mV at tt
  under both references (section 29);
- the whole run took 487 CPU minutes against its budget of 200, 497 in the run of commit 7d80f82
  and 324 in the run of commit 7be2845 (doc/design_notes.rst section 32).
