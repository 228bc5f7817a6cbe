* noise.cir  Input-referred noise of comparators 8 and 15 with the tail level

* ==============================================================================
* include
* ==============================================================================

.include ../circuits/comparator_top.spice
.include ../circuits/tail_bias.spice
.include ../circuits/sr_latch.spice

* ==============================================================================
* parameters
* ==============================================================================

* The outputs are held near VDD through 1 kohm, so the latch stays in its
* integration-phase bias and the pair's noise reaches the outputs linearly.
* The tail level moves every trip point in proportion, which the differential
* .noise cannot show, so its noise is added through the trip sensitivity that
* the transient part measures on comparator 15 in range B, with the level
* moved 5 mV either side.
.param rhold=1k

* ==============================================================================
* sources
* ==============================================================================

vsupply  vpwr   0     {vdd}
vground  vss    0     0
vclock   ck     0     {vdd}
vrange   rng    0     0
vrangeb  rngb   0     {vdd}
vinp08   inp08  0     dc 0.9  ac 1
vinn08   inn08  0     dc 0.9
vinp15   inp15  0     dc 0.9  ac 1
vinn15   inn15  0     dc 0.9
vtrim1   tone   0     {vdd}
vtrim0   tzero  0     0

* sampling comparator
vclocks  cks    0     pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
rclocks  cks    ckt   50
vinpt    inpts  0     dc 0.9
vinnt    innts  0     dc 0.9
rinpt    inpts  inpt  50
rinnt    innts  innt  50
vshift   vtail  vtailt 0

* ==============================================================================
* circuit
* ==============================================================================

xbias    rng   vtail vpwr vss tail_bias
xcmp08   inp08 inn08 ck outp08 outn08 vrp08 vrn08 tzero tzero tzero tzero tzero tone rng vtail vpwr vss comparator
xref08   vrp08 vrn08 rng vpwr vss reference_bank_0
xcmp15   inp15 inn15 ck outp15 outn15 rng tzero tzero tzero tzero tzero tone vtail vpwr vss comparator_top
rholdp08 outp08 vpwr {rhold}
rholdn08 outn08 vpwr {rhold}
rholdp15 outp15 vpwr {rhold}
rholdn15 outn15 vpwr {rhold}

* Comparator 15 in range B behind two clock inverters, its trip point found
* at the level and 5 mV either side of it.
xckt1p   ckt_b ckt   vpwr vpwr sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xckt1n   ckt_b ckt   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckt2p   ckt_c ckt_b vpwr vpwr sky130_fd_pr__pfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
xckt2n   ckt_c ckt_b vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
cinpt    inpt  vss   150f
cinnt    innt  vss   150f
xcmpt    inpt  innt  ckt_c outpt outnt rngb tzero tzero tzero tzero tzero tone vtailt vpwr vss comparator_top
xsrt     outpt outnt tt ttb vpwr vss sr_latch
ctt      tt    vss   7f

* ==============================================================================
* control
* ==============================================================================

.control
set num_threads=1
option method=gear

* comparator noise
op
noise v(outp08,outn08) vinp08 dec 20 1meg 1g
noise v(outp15,outn15) vinp15 dec 20 1meg 1g
noise v(vtail) vinp08 dec 20 1k 1g
setplot const
let vn08 = noise2.inoise_total
let vn15 = noise4.inoise_total
let vn_comparator_mv = 1000 * (vn08 + vn15 + abs(vn08 - vn15)) / 2
let level_noise_mv = 1000 * noise6.onoise_total

* trip sensitivity to the level
let shifts = vector(2)
let trips = vector(2)
let side = 0
while side < 2
  let shifts[side] = (2 * side - 1) * 5m
  let value = shifts[side]
  alter vshift dc = $&value
  let lo = 250
  let hi = 450
  while hi - lo > 0.25
    let mid = (lo + hi) / 2
    let vp = 0.9 + mid / 2000
    let vn = 0.9 - mid / 2000
    alter vinpt dc = $&vp
    alter vinnt dc = $&vn
    tran 5p 14.9n 0 20p
    let decided = v(tt)[length(v(tt)) - 1]
    if decided > 0.9
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let trips[side] = (lo + hi) / 2
  let side = side + 1
end
let sensitivity = abs(trips[1] - trips[0]) / (1000 * (shifts[1] - shifts[0]))
let vn_level_mv = sensitivity * level_noise_mv
let vn_rms_mv = sqrt(vn_comparator_mv^2 + vn_level_mv^2)
echo "trips $&trips mV at level shifts $&shifts V"
echo "estimate from .noise: comparator $&vn_comparator_mv mV rms, level $&level_noise_mv mV rms x $&sensitivity mV/mV"
print vn_rms_mv
.endc

.end
