# driflash

driflash is a 4-bit, 200 MS/s flash ADC hard macro on SKY130 for the I/Q baseband of a wideband
receiver. Fifteen StrongARM comparators sample the differential input directly. Each takes its trip
point from unequal MIM capacitors on the source nodes of its lvt input pair, and its offset is trimmed
by a 6-bit bank of nfet gate capacitors on its regeneration nodes. The comparators' tail current
sources sit at one level from tail_bias, a bandgap-type reference that rises with supply and
temperature just enough to hold every trip point over -40 to 85 C and 1.71 to 1.89 V. A NAND SR latch
holds each decision, and a synthesized encoder turns the thermometer code into a registered 4-bit
code. The pin rng selects a 400 mVpp range (A, LSB 25 mV) or an 800 mVpp range (B, LSB 50 mV).

```
 vinp,vinn ──┬──────────┬─── ... ──┐          100 ohm source, 0.9 V common mode
          [cmp 1]    [cmp 2] ... [cmp 15]  <── trim01..trim15[5:0], rng
   reference_bank_7 (swapped) ... reference_bank_7          cmp 15 is comparator_top (drawn)
          [sr 1]     [sr 2] ...  [sr 15]   NAND SR latches with input buffers
             └──── t[15:1] thermometer ──┘
   [encoder: register on cke, 1-of-N, quasi-Gray ROM, Gray to binary, register on cke] ──> code[3:0]
 clk ──> [clock_tree] ──> ck to the 15 comparators, cke (two stages ahead of ck) to the encoder
 rng ──> [tail_bias] ──> vtail to the 30 tail current sources (0.80 V in range A, 0.74 V in range B)
```

The code of the sample taken at clock edge n is valid from just after edge n+2 to just after edge n+3.
After power-up the tail level settles within 20 us (startup bench). After a change of rng it follows
the line's time constant of about 240 ns, so a host waits about 2 us, an estimate from that time
constant, before it uses the codes.

## 1. Results

The table below gives every row of the specification, at the three corners of the check, schematic
unless the Source column says model, extracted or RTL. Every figure of the table, of the mismatch
paragraph and of the tail level's paragraph below comes from one whole `.ci/run`
on a clean clone of commit 53cc4cb with an empty HOME, which ended SIGNOFF OPEN for both
configurations in 103 minutes and 583 CPU minutes on 8 cores. Rows not met
are listed in signoff/pending with their best figures. Only a run whose last line reads SIGNOFF PASS
is signed off, and this version is not.

| Row | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| ramp_typical_a, ramp_a (samples miscoded) | 0 | 4 | 0 | 0 | schematic, ramp bench |
| ramp_typical_b, ramp_b (samples miscoded) | 0 | 0 | 0 | 0 | schematic, ramp bench |
| dnl_a (LSB) | 0.22 | 0.464 | 0.244 | at most 0.5 | schematic, linearity bench |
| dnl_b (LSB) | 0.198 | 0.224 | 0.425 | at most 0.5 | schematic, linearity bench |
| trim_range (mV) | 90.78 | 62.81 | 113.8 | at least 50 | schematic, trim bench |
| trim_step (mV) | 5.25 | 6.188 | 5.688 | at most 6 | schematic, trim bench |
| decision time at 0.25 mV, range B, with the SR latch (ns, own budget) | 1.363 | 2.338 | 0.982 | 2.2 | schematic, trim bench |
| noise at 85 C (mV rms, estimate from .noise with the level's share) | 0.767 | 0.996 | 0.636 | at most 1.5 | schematic, noise bench |
| kickback (LSB) | 0.47 | 0.40 | 0.59 | at most 0.1 | schematic, kickback bench |
| power (mW, range B, the worse) | 3.44 | | | at most 5 | schematic, power bench |
| trimmed_trip of comparator_top (mV) | 21.38 | 27.62 | 17.62 | at most 4 | extracted, trip bench |
| sndr, range A, 97 MHz at -0.5 dBFS (dB) | 25.79 | 25.35 | 25.71 | at least 23.5 | model, model bench (ideal 4-bit model: 25.90) |
| sfdr, stretch (dB) | 36.57 | 35.07 | 35.17 | at least 30 | model, model bench (ideal: 35.89) |
| agreement, model against the whole converter (mV) | 14.75 | 15.08 | 18.13 | at most 2 | schematic and model, agreement bench |
| encoder_bench, encoder_reset (cycles) | 0, 0 | | | 0 | RTL in the model, Icarus, no corners |
| route violations of the encoder | 0 | | | 0 | OpenROAD flow, no corners |
| setup and hold slack of the encoder, 5 % derate (ns) | 1.32, 0.16 | | | at least 0 | OpenROAD flow at its slow and fast Liberty corners |

The eight mismatch samples at tt (linearity bench, schematic) gave a range-A DNL of 0.10 to 0.415 LSB
and a range-B DNL of 0.075 to 0.166 LSB, both met, and a residual trip-point error of 1.9 to 8.1 mV
against 4 mV: samples 1 and 2 miss with 8.06 and 5.31 mV. The first converter met that row, so this
is a regression of the lvt comparator; it is listed in signoff/pending. The offset before trim has a
sigma of 9.3 mV over the eight samples (comparator 8, stretch row).

`make scale` holds comparator 15 within -1.44 to +2.00 % of its 27 C, 1.8 V trip point over -40 to
85 C and 1.71 to 1.89 V at tt, ss and ff in both ranges, with the transistor tail level and the trim
held (schematic, on the circuits of commit 8f0e19d, which no later commit changed; doc/design_notes.rst,
section 21), against +-3.5 % and +-4.5 %.

The tail level's own rows (startup, stability) are met at every corner: the level settles within
20.8 us of a supply ramp with no failure to start, tail_bias draws at most 58 uA, its loops hold 67
deg of phase margin or more, the line's time constant is 227 to 244 ns, the level carries at most
0.35 mV rms of noise and departs by at most 0.94 mV from its intended temperature slope.

Four findings of this version are open (doc/design_review.rst, P3 and P4, and doc/design_notes.rst,
sections 17 to 19 and 25). The kickback shift is the input pairs' gate current through the source
resistance, which no input capacitor removes; dummies that hand that charge back gave 0.02, 0.17 and
0.03 LSB at tt, ss_cold and ff_hot (schematic, kickback bench run on that circuit), but stalled the
trim bench at ff_hot in a simulator time-step trap, so they wait on the branch charge-return (section
26). The drawn comparator's wiring (35.6 fF on each regeneration node, 24.9 fF on each output, 15 fF
on each source node) is missing from the schematic, so its plates cannot trim it to +175 mV. And range
B's trim step at ss_cold sits one bisection step over its limit at a carry. The agreement row misses
for the kickback's reason: the fifteen comparators share one input line whose common mode falls in
each evaluation, which the comparators alone, from which the model takes its trip points, do not see
(doc/design_notes.rst, section 25).


## 2. Setting up and running

The project needs the sign-off command `signoff`, which is installed on the machine and judges every
figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed
off. It also needs ngspice 45 with its shared library, Icarus Verilog, Yosys with read_slang, the
sky130A kit in $PDK_ROOT, and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, whose scripts need
PyYAML (python3-yaml, which .ci/run installs).

On a fresh machine, this runs the main job, the ramp at the typical corner:

    make ramp

and this passes the tests, the unit tests and then `signoff run` on each configuration in signoff/:

    make check

Both install the Python packages in requirements.txt and build the encoder first, and `make check`
builds the layout of comparator_top with Magic. The benches of one corner share the settled tail level
and the trim words through build/store, under a hash of every input that made them. These targets run outside CI and record their results
in doc/design_notes.rst:

| Target | Runs |
|---|---|
| make scale | comparator 15 alone at tt, ss and ff, trimmed at 27 C and 1.8 V, then at nine supply and temperature points in both ranges |
| make crossings | the noise, stability, startup and trim benches at ss, -40 C, 1.89 V and ff, 85 C, 1.71 V with res and cap opposite the transistors, and the scale there |
| make trim-drift | the linearity bench on the eight mismatch samples at -40 C, 1.71 V and 85 C, 1.89 V with the trim words of 27 C and 1.8 V |
| make cycle-time | the CPU time of one converter cycle under several solver settings |
| make layout-png | the picture of the comparator_top layout in doc/ |
| make encoder-bench | the encoder's self-checking bench and reset test in Icarus Verilog |
| make flow | the encoder through the OpenROAD flow, with its routing and timing figures |
| make flow-png | the picture of the routed encoder in doc/ |
| make datasheet-png RUN=... | the datasheet's curves in doc/, from the build/signoff/driflash of a whole run |

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file |
| layout/ | the Magic script that draws comparator_top, and the picture script of both layouts |
| rtl/ | the encoder in SystemVerilog, its synthesis script and its SPICE writers |
| model/ | the real-number SystemVerilog model of the converter, around the encoder's RTL |
| flow/ | the encoder's OpenROAD flow settings, constraints and timing script |
| driflash/ | trim search, bisection, DNL, ramp and spectrum measurements, the comparator and converter runs, the model's parameters |
| benches/ | plain ngspice decks (noise, power, startup, stability) and the encoder's testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its plot script, the design review and the design notes |
| tests/ | unit tests, with their inputs in tests/cases/ |
