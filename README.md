# driflash

driflash is a 4-bit, 200 MS/s flash ADC hard macro on SKY130 for the I/Q baseband of a wideband
receiver. Fifteen StrongARM comparators sample the differential input directly. Each takes its trip
point from unequal MIM capacitors on the source nodes of its input pair, and its offset is trimmed by a
6-bit bank of nfet gate capacitors on its regeneration nodes. A NAND SR latch holds each decision, and
a synthesized encoder turns the thermometer code into a registered 4-bit code. The pin rng selects a
400 mVpp range (A, LSB 25 mV) or an 800 mVpp range (B, LSB 50 mV). The supply is 1.71 to 1.89 V.

```
 vinp,vinn ──┬──────────┬─── ... ──┐          100 ohm source, 0.9 V common mode
          [cmp 1]    [cmp 2] ... [cmp 15]  <── trim01..trim15[5:0], rng
   reference_bank_7 (swapped) ... reference_bank_7          cmp 15 is comparator_top
          [sr 1]     [sr 2] ...  [sr 15]   NAND SR latches with input buffers
             └──── t[15:1] thermometer ──┘
   [encoder: register on ckb, 1-of-N, quasi-Gray ROM, Gray to binary, register on ckb] ──> code[3:0]
 clk ──> [clock_tree] ──> ck to the 15 comparators, ckb to the encoder
```

## 1. Results

The table below gives the figures of the first converter at the typical corner (tt, 1.8 V, 27 C).
Every figure is from the schematic with wire-load estimates, from the whole run of `signoff run
signoff/driflash.toml` that `.ci/run` made on a clean clone, whose tt runs match those of `signoff sim signoff/driflash.toml BENCH --corner
tt`. The rows not met at the other corners and the rows that have no bench yet are listed in
signoff/pending.

| Row | Figure | Limit | Source |
|---|---|---|---|
| ramp_typical_a | 0 samples miscoded (128 ramp and 16 alternating samples) | 0 | schematic, ramp bench |
| ramp_typical_b | 0 samples miscoded (128 ramp and 16 alternating samples) | 0 | schematic, ramp bench |
| dnl_a | 0.12 LSB | at most 0.5 LSB | schematic, linearity bench |
| dnl_b | 0.035 LSB | at most 0.5 LSB | schematic, linearity bench |
| trim_range | 52.1 mV | at least 50 mV | schematic, trim bench |
| trim_step | 3.65 mV | at most 6 mV | schematic, trim bench |
| noise | 0.98 mV rms, estimate from .noise at 85 C | at most 1.5 mV rms | schematic, noise bench |
| kickback | 0.10 LSB (100 against 10 ohm source, and after +FS against -FS) | at most 0.1 LSB | schematic, kickback bench |
| power | 3.36 mW (range B, the worse) | at most 5 mW | schematic, power bench |

The eight mismatch samples at tt gave a residual trip-point error of at most 1.9 mV, a range-A DNL of
at most 0.12 LSB and a range-B DNL of at most 0.155 LSB, all schematic. At ss_cold and ff_hot the trip
points scale by -27 % and +19 %, and the ramp, range-B DNL and trim reach at ss_cold and the kickback
at ff_hot miss their limits (doc/design_notes.rst, section 6). The whole run ends SIGNOFF OPEN, so the
converter is not signed off.

## 2. Setting up and running

The project needs the sign-off command `signoff`, which is installed on the machine and judges every
figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed
off. It also needs ngspice 45 with its shared library, Icarus Verilog, Yosys with read_slang and the
sky130A kit in $PDK_ROOT.

On a fresh machine, this runs the main job, the ramp at the typical corner:

    make ramp

and this passes the tests, the unit tests and then `signoff run` on each configuration in signoff/:

    make check

Both install the Python packages in requirements.txt and build the encoder first.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE, one block a file |
| rtl/ | the encoder in SystemVerilog, its synthesis script and its SPICE writers |
| driflash/ | trim search, bisection, DNL and ramp measurements, and the converter's ngspice runs |
| benches/ | plain ngspice decks (noise, power) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
| tests/ | unit tests, with their inputs in tests/cases/ |
