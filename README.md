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
on a clean clone of commit 631f46d with an empty HOME, which ended SIGNOFF OPEN for both
configurations in 80.8 minutes and 487 CPU minutes on 8 cores. The whole run on a clean clone of
commit 7d80f82, this version's code (the pause check of driflash/ngspice.py simplified, residual_a
printed only at the trim condition), printed the same figure for every row and corner of the table,
and took 83.1 minutes and 497 CPU minutes. The whole run of commit 7be2845, which changed documents
and pending reasons only, printed the same worst figure and range for every row in 55.6 minutes and
324 CPU minutes. Rows not met are listed in signoff/pending with their best figures. Only a run
whose last line reads SIGNOFF PASS is signed off, and this version is not.

| Row | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| ramp_typical_a, ramp_a (samples miscoded) | 0 | 0 | 0 | 0 | schematic, ramp bench |
| ramp_typical_b, ramp_b (samples miscoded) | 0 | 0 | 0 | 0 | schematic, ramp bench |
| dnl_a (LSB) | 0.10 | 0.194 | 0.163 | at most 0.5 | schematic, linearity bench |
| dnl_b (LSB) | 0.055 | 0.22 | 0.145 | at most 0.5 | schematic, linearity bench |
| trim_range (mV) | 90.84 | 63.09 | 114.1 | at least 50 | schematic, trim bench |
| trim_step (mV) | 5.25 | fails: 6.00 is the bench's figure at 0.25 mV resolution | 5.562 | at most 6 | schematic, trim bench |
| decision time at 0.25 mV, range B, with the SR latch (ns, own budget) | 1.343 | 2.324 | 0.943 | 2.2 | schematic, trim bench |
| noise at 85 C (mV rms, estimate from .noise with the level's share) | 0.767 | 0.994 | 0.633 | at most 1.5 | schematic, noise bench |
| kickback (LSB) | 0.02 | 0.04 | 0.04 | at most 0.1 | schematic, kickback bench |
| power (mW, range B, the worse) | 3.60 | | | at most 5 | schematic, power bench |
| trimmed_trip of comparator_top (mV) | 21.38 | 26.88 | 18.38 | at most 4 | extracted, trip bench |
| sndr, range A, 97 MHz at -0.5 dBFS (dB) | 25.70 | 25.28 | 25.69 | at least 23.5 | model, model bench (ideal 4-bit model: 25.90) |
| sfdr, stretch (dB) | 35.69 | 35.45 | 35.55 | at least 30 | model, model bench (ideal: 35.89) |
| agreement, the comparators alone (as the model takes them) against the whole converter (mV) | 3.755 | 2.255 | 5.255 | at most 2 | schematic, agreement bench |
| encoder_bench, encoder_reset (cycles) | 0, 0 | | | 0 | RTL in the model, Icarus, no corners |
| route violations of the encoder | 0 | | | 0 | OpenROAD flow, no corners |
| setup and hold slack of the encoder, 5 % derate (ns) | 1.32, 0.16 | | | at least 0 | OpenROAD flow at its slow and fast Liberty corners |

The eight mismatch samples at tt (linearity bench, schematic) gave a range-A DNL of 0.10 to 0.16 LSB,
a range-B DNL of 0.055 to 0.105 LSB and a residual trip-point error of 1.875 to 2.625 mV against
4 mV, all met; the samples that missed before (8.06 and 5.31 mV) no longer do, because the trim search
and the bisection now run on the same comparators alone (doc/design_notes.rst, section 34). The offset
before trim has a sigma of 10.3 mV over the eight samples (comparator 8, stretch row).

`make scale` holds comparator 15 within -1.44 to +2.00 % of its 27 C, 1.8 V trip point over -40 to
85 C and 1.71 to 1.89 V at tt, ss and ff in both ranges, with the transistor tail level and the trim
held (schematic, on the circuits of commit 8f0e19d, before the charge-return devices; not run on this
version; doc/design_notes.rst, section 21), against +-3.5 % and +-4.5 %.

The tail level's own rows (startup, stability) are met at every corner: the level settles within
20.8 us of a supply ramp with no failure to start, tail_bias draws at most 58 uA, its loops hold 67
deg of phase margin or more, the line's time constant is 227 to 244 ns, the level carries at most
0.35 mV rms of noise and departs by at most 0.94 mV from its intended temperature slope.

Each comparator now hands back its input devices' gate charge through a dummy switched from each
source node (charge return), every transient integrates with Gear, and every bench finds its own
trim words on the fifteen comparators alone and starts its own settled level (doc/design_notes.rst,
sections 28 to 30). Open in this version (signoff/pending): the agreement row, whose range-B
difference comes from the fifteen comparators' common-mode kick on the one shared line, which the
charge return cancels in range A but not in range B (sections 33 and 33.1); the drawn comparator's
trimmed trip point, whose wiring the schematic does not carry yet (section 28); the drawn comparator
15 in its place in the converter, where the converter fails DNL at code 14 in both ranges, the
residual error, kickback, the ramp at tt and SNDR at ss_cold, and loses code 15 at ss_cold in range
B, and where the cell's trim reach at ss_cold fails 50 mV (section 35); the decision time at
ss_cold; the trim step at ss_cold, which fails 6 mV; the time steps of the converter and of the
comparators alone, whose trip points lie up to 0.74 and 1.0 mV from a 5 ps reference, so that the
agreement row reads 4.375 mV at tt under both references (section 29); and the CPU of the whole
run, 324 CPU minutes against 200 in the run of commit 7be2845 (sections 32 and 32.1).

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
builds the layout of comparator_top with Magic. Every bench stands alone: it finds its own trim words
on the fifteen comparators alone, each on its own 50 ohm source pair (driflash/bank.py), and starts
its own settled tail level from three cycles of its own deck run in a process of its own
(driflash/start.py). Nothing is stored between benches, so a bench run alone gives the figure of the
whole run. These targets run outside CI and record their results in doc/design_notes.rst:

| Target | Runs |
|---|---|
| make scale | comparator 15 alone at tt, ss and ff, trimmed at 27 C and 1.8 V, then at nine supply and temperature points in both ranges |
| make crossings | the noise, stability, startup and trim benches at ss, -40 C, 1.89 V and ff, 85 C, 1.71 V with res and cap opposite the transistors, and the scale there |
| make trim-drift | the linearity bench on the eight mismatch samples at -40 C, 1.71 V and 85 C, 1.89 V with the trim words of 27 C and 1.8 V |
| make fullscale | the whole converter's fifteen trip points at tt at 0.88, 0.90 and 0.92 V input common mode and at 100 MHz, with the trim words of 0.9 V and 200 MHz held |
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
