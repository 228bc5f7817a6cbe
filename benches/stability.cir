* stability.cir  Loop margins, level and noise of tail_bias

* ==============================================================================
* include
* ==============================================================================

.include ../circuits/comparator.spice
.include ../circuits/tail_bias.spice

* ==============================================================================
* parameters
* ==============================================================================

* Each loop is broken at a series resistor of the block (xrfb in the buffer,
* xrgc at the core amplifier's output), which the control block opens and the
* probe below replaces with an ideal one of about the same value.
.param rprobe=2.2k

* ==============================================================================
* sources
* ==============================================================================

vsupply  vpwr   0     dc {vdd} ac 0
vground  vss    0     0
vrange   rng    0     0
vclock   ck     0     0

* The block has false states (one without current, one with its core below
* the working point), so the operating point starts from the working state.
.nodeset v(vtail)=0.8 v(xbias.vref)=0.8 v(xbias.va)=0.7 v(xbias.vb)=0.7
.nodeset v(xbias.vsf)=0 v(xbias.ao)=1 v(xbias.vpg)=1 v(xbias.vgf)=0.9

* Tian probes, a series voltage and a shunt current at each break
vbufv    vtail  ybuf        dc 0 ac 0
rbufp    ybuf   xbias.vfb   {rprobe}
ibufi    0      vtail       dc 0 ac 0
vcorev   xbias.ao ycore     dc 0 ac 0
rcorep   ycore  xbias.vpg   {rprobe}
icorei   0      xbias.ao    dc 0 ac 0

* ==============================================================================
* circuit
* ==============================================================================

xbias    rng vtail vpwr vss tail_bias
xtail01  ck vtail vpwr vss comparator_tail_dummy
xtail02  ck vtail vpwr vss comparator_tail_dummy
xtail03  ck vtail vpwr vss comparator_tail_dummy
xtail04  ck vtail vpwr vss comparator_tail_dummy
xtail05  ck vtail vpwr vss comparator_tail_dummy
xtail06  ck vtail vpwr vss comparator_tail_dummy
xtail07  ck vtail vpwr vss comparator_tail_dummy
xtail08  ck vtail vpwr vss comparator_tail_dummy
xtail09  ck vtail vpwr vss comparator_tail_dummy
xtail10  ck vtail vpwr vss comparator_tail_dummy
xtail11  ck vtail vpwr vss comparator_tail_dummy
xtail12  ck vtail vpwr vss comparator_tail_dummy
xtail13  ck vtail vpwr vss comparator_tail_dummy
xtail14  ck vtail vpwr vss comparator_tail_dummy
xtail15  ck vtail vpwr vss comparator_tail_dummy

* ==============================================================================
* measurements
* ==============================================================================

* The loop gain is T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), where run 1
* drives the voltage probe and run 2 the current probe (v at the driven side,
* i through the voltage probe). The loop runs come first, because ngspice
* numbers an operating point's plot in the same series, and so they are ac1
* to ac4. The noise is integrated from 10 Hz, and the line's own loop limits
* its bandwidth to about 1 MHz.
.control
set num_threads=1
alter r.xbias.xrfb.rbody resistance = 1e15
alter r.xbias.xrfb.rhead resistance = 1e15
alter r.xbias.xrgc.rbody resistance = 1e15
alter r.xbias.xrgc.rhead resistance = 1e15

* buffer loop
alter vbufv acmag = 1
ac dec 20 10 1g
alter vbufv acmag = 0
alter ibufi acmag = 1
ac dec 20 10 1g
alter ibufi acmag = 0
let gain_buffer = -1 / (1 - 1 / (2 * (ac1.vbufv#branch * ac2.v(vtail) - ac1.v(vtail) * ac2.vbufv#branch) + ac1.v(vtail) + ac2.vbufv#branch))
let db_buffer = vdb(gain_buffer)
let margin_buffer = 180 + 180 / pi * cph(gain_buffer)
meas ac crossing_buffer when db_buffer=0
meas ac pm_buffer find margin_buffer when db_buffer=0

* core loop
alter vcorev acmag = 1
ac dec 20 10 1g
alter vcorev acmag = 0
alter icorei acmag = 1
ac dec 20 10 1g
let gain_core = -1 / (1 - 1 / (2 * (ac3.vcorev#branch * ac4.v(xbias.ao) - ac3.v(xbias.ao) * ac4.vcorev#branch) + ac3.v(xbias.ao) + ac4.vcorev#branch))
let db_core = vdb(gain_core)
let margin_core = 180 + 180 / pi * cph(gain_core)
meas ac crossing_core when db_core=0
meas ac pm_core find margin_core when db_core=0

* level, and its slope from 1.71 to 1.89 V, kept in variables across plots
* The default reltol leaves the level about 0.5 mV from its solution, which is
* the size of the whole temperature budget.
option reltol=1e-6
op
let level = v(vtail)
let current = -1e6 * i(vsupply)
let supply = v(vpwr)
set level_a = $&level
set current = $&current
set supply = $&supply
alter vrange dc = $supply
op
let level = v(vtail)
set level_b = $&level
alter vrange dc = 0
alter vsupply dc = 1.89
op
let level = v(vtail)
set level_high = $&level
alter vsupply dc = 1.71
op
let level = v(vtail)
set level_low = $&level
alter vsupply dc = $supply

* noise
alter vsupply acmag = 1
noise v(vtail) vsupply dec 10 10 100meg
let noise = 1000 * onoise_total
set noise = $&noise

* drift of both ranges from 27 C to -40 C and 85 C at this corner's supply,
* taken about the intended rise of 0.09 mV/K, last because it leaves the
* temperature changed
let drift = 0
set drift = 0
foreach range 0 $supply
  alter vrange dc = $range
  option temp = 27
  op
  let level = v(vtail)
  set level_27 = $&level
  foreach temperature -40 85
    option temp = $temperature
    op
    let change = 1000 * abs(v(vtail) - $level_27 - 9e-5 * ($temperature - 27))
    if change > $drift
      set drift = $&change
    end
  end
end

let phase_margin_deg = ac2.pm_buffer
if ac4.pm_core < phase_margin_deg
  let phase_margin_deg = ac4.pm_core
end
let line_tau_ns = 1e9 / (2 * pi * ac2.crossing_buffer)
let pm_buffer = ac2.pm_buffer
let pm_core = ac4.pm_core
let crossing_buffer = ac2.crossing_buffer
let crossing_core = ac4.crossing_core
let level_a_v = $level_a
let level_b_v = $level_b
let supply_slope = ($level_high - $level_low) / 0.18
let supply_current_ua = $current
let level_noise_mv = $noise
let level_drift_mv = $drift
echo "level noise: estimate from .noise, 10 Hz to 100 MHz, clock stopped"
print level_a_v level_b_v supply_slope supply_current_ua level_noise_mv level_drift_mv
print pm_buffer pm_core phase_margin_deg crossing_buffer crossing_core line_tau_ns
.endc

.end
