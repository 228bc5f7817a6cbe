* noise.cir  Input-referred noise of comparators 8 and 15

* ==============================================================================
* include
* ==============================================================================

.include ../circuits/comparator_top.spice

* ==============================================================================
* parameters
* ==============================================================================

* The outputs are held near VDD through 1 kohm, so the latch stays in its
* integration-phase bias and the pair's noise reaches the outputs linearly.
* The noise bandwidth is 1/(2 x 0.5 ns), the integration time of a decision.
.param rhold=1k

* ==============================================================================
* sources
* ==============================================================================

vsupply  vpwr   0     {vdd}
vground  vss    0     0
vclock   ck     0     {vdd}
vrange   rng    0     0
vinp08   inp08  0     dc 0.9  ac 1
vinn08   inn08  0     dc 0.9
vinp15   inp15  0     dc 0.9  ac 1
vinn15   inn15  0     dc 0.9
vtrim1   tone   0     {vdd}
vtrim0   tzero  0     0

* ==============================================================================
* circuit
* ==============================================================================

xcmp08   inp08 inn08 ck outp08 outn08 vrp08 vrn08 tzero tzero tzero tzero tzero tone vpwr vss comparator
xref08   vrp08 vrn08 rng vpwr vss reference_bank_0
xcmp15   inp15 inn15 ck outp15 outn15 rng tzero tzero tzero tzero tzero tone vpwr vss comparator_top
rholdp08 outp08 vpwr {rhold}
rholdn08 outn08 vpwr {rhold}
rholdp15 outp15 vpwr {rhold}
rholdn15 outn15 vpwr {rhold}

* ==============================================================================
* control
* ==============================================================================

.control
set num_threads=1
op
noise v(outp08,outn08) vinp08 dec 20 1meg 1g
noise v(outp15,outn15) vinp15 dec 20 1meg 1g
let vn08 = noise2.inoise_total
let vn15 = noise4.inoise_total
let vn_rms_mv = 1000 * (vn08 + vn15 + abs(vn08 - vn15)) / 2
echo "estimate from .noise, integration-phase bias, 1 GHz bandwidth"
print vn_rms_mv
.endc

.end
