* power.cir  Supply power of the whole converter at 200 MS/s

* ==============================================================================
* include
* ==============================================================================

.include ../circuits/driflash.spice
.include ../build/encoder/encoder_cells.spice

* ==============================================================================
* parameters
* ==============================================================================

* A full-scale 97 MHz sine, every trim word at mid-scale (32). The encoder runs
* as kit-cell transistors here, so its power is the cells' own.
.param amplitude_a=0.1 amplitude_b=0.2

* ==============================================================================
* sources
* ==============================================================================

* The supply node is not called vdd, because ngspice reads a node of a long
* instance line that shares a .param's name as that parameter.
vsupply  vpwr   0     {vdd}
vground  vss    0     0
vclock   clks   0     pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
rclock   clks   clk   50
vreset   rsts   0     pwl(0 0 2n 0 2.1n {vdd})
rreset   rsts   rst_n 1k
vrange   rngs   0     0
rrange   rngs   rng   1k
vinputp  inps   0     sin(0.9 {amplitude_a} 97meg)
vinputn  inns   0     sin(0.9 {-amplitude_a} 97meg)
rinputp  inps   vinp  50
rinputn  inns   vinn  50
vtrim1   tone   0     {vdd}
vtrim0   tzero  0     0
cloads   code0  vss   5f
cloadt   code1  vss   5f
cloadu   code2  vss   5f
cloadv   code3  vss   5f

* ==============================================================================
* circuit
* ==============================================================================

xadc vinp vinn clk rng rst_n
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ tzero tzero tzero tzero tzero tone
+ code0 code1 code2 code3 vpwr vss driflash

* ==============================================================================
* measurements
* ==============================================================================

.control
set num_threads=1
option method=gear
tran 100p 60n 0 100p
meas tran current_a avg i(vsupply) from=10n to=60n
let supply = v(vpwr)[0]
alter vrange dc = $&supply
alter @vinputp[sin] = [ 0.9 0.2 97meg ]
alter @vinputn[sin] = [ 0.9 -0.2 97meg ]
tran 100p 60n 0 100p
meas tran current_b avg i(vsupply) from=10n to=60n
let power_a = -1000 * tran1.current_a * tran1.supply
let power_b = -1000 * current_b * tran1.supply
let power_mw = (power_a + power_b + abs(power_a - power_b)) / 2
echo "range A $&power_a mW, range B $&power_b mW"
print power_mw
.endc

.end
