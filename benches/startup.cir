* startup.cir  Start-up of tail_bias after slow and fast supply ramps

* ==============================================================================
* include
* ==============================================================================

.include ../circuits/comparator.spice
.include ../circuits/tail_bias.spice

* ==============================================================================
* parameters
* ==============================================================================

* The first run ramps the supply over 1 ms with the clock stopped, the second
* over 1 us with the clock running into the tails of 15 comparators. Each run
* lasts long enough after its ramp for the level's filter to settle. The
* first run holds the clock's first edge beyond its end, because every edge
* of a stopped pulse source would still force a time step.
.param ramp_time=1m clock_delay=2m

* ==============================================================================
* sources
* ==============================================================================

* The supply node is not called vdd, because ngspice reads a node of a long
* instance line that shares a .param's name as that parameter. The tails'
* drains have a supply of their own, so that vsupply carries tail_bias alone.
vsupply  vpwr   0     pwl(0 0 {ramp_time} {vdd})
bdrain   vload  0     v = v(vpwr)
vground  vss    0     0
vrange   rng    0     0
vclockr  clkr   0     pulse(0 1 {clock_delay} 50p 50p 2.45n 5n)
bclock   clks   0     v = v(vpwr) * v(clkr)
rclock   clks   ck    50

* ==============================================================================
* circuit
* ==============================================================================

xbias    rng vtail vpwr vss tail_bias
xtail01  ck vtail vload vss comparator_tail_dummy
xtail02  ck vtail vload vss comparator_tail_dummy
xtail03  ck vtail vload vss comparator_tail_dummy
xtail04  ck vtail vload vss comparator_tail_dummy
xtail05  ck vtail vload vss comparator_tail_dummy
xtail06  ck vtail vload vss comparator_tail_dummy
xtail07  ck vtail vload vss comparator_tail_dummy
xtail08  ck vtail vload vss comparator_tail_dummy
xtail09  ck vtail vload vss comparator_tail_dummy
xtail10  ck vtail vload vss comparator_tail_dummy
xtail11  ck vtail vload vss comparator_tail_dummy
xtail12  ck vtail vload vss comparator_tail_dummy
xtail13  ck vtail vload vss comparator_tail_dummy
xtail14  ck vtail vload vss comparator_tail_dummy
xtail15  ck vtail vload vss comparator_tail_dummy

* The probe averages the clock ripple of the line over about four cycles, so
* that settling is judged on the level and not on the edge disturbance.
eprobe   vcopy  0     vtail  0     1
rprobe   vcopy  vmean 10k
cprobe   vmean  0     2p

* ==============================================================================
* measurements
* ==============================================================================

* A run counts as failed when its final level is more than 20 mV from the
* level's nominal value at this supply. settle_us is the last time the level
* leaves a 1 mV band around its final value, counted from the end of the ramp.
.control
set num_threads=1
option method=gear
save v(vmean) i(vsupply)

* slow ramp, clock stopped
tran 100n 1.02m 0 500n uic
let final_slow = v(vmean)[length(v(vmean)) - 1]
let error_slow = abs(v(vmean) - final_slow)
let settle_slow = 0
let leave_slow = 0
meas tran leave_slow when error_slow=1m cross=last
if leave_slow > 1m
  let settle_slow = 1e6 * (leave_slow - 1m)
end

* fast ramp, clock running
alterparam ramp_time=1u
alterparam clock_delay=2n
reset
tran 100p 26u 0 1n uic
let final_fast = v(vmean)[length(v(vmean)) - 1]
let error_fast = abs(v(vmean) - final_fast)
let settle_fast = 0
let leave_fast = 0
meas tran leave_fast when error_fast=1m cross=last
if leave_fast > 1u
  let settle_fast = 1e6 * (leave_fast - 1u)
end
meas tran current_fast avg i(vsupply) from=24u to=26u

let expected = v(vpwr)[length(v(vpwr)) - 1] * 0.089 + 0.8 - 0.089 * 1.8
let failures = 0
if abs(tran1.final_slow - expected) > 20m
  let failures = failures + 1
end
if abs(final_fast - expected) > 20m
  let failures = failures + 1
end
let settle_us = tran1.settle_slow
if settle_fast > settle_us
  let settle_us = settle_fast
end
let supply_current_ua = -1e6 * current_fast
print settle_us failures supply_current_ua
.endc

.end
