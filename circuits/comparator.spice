* ==============================================================================
* comparator.spice  StrongARM comparator with trim banks
* ==============================================================================

.subckt comparator vinp vinn ck outp outn vrp vrn trim0 trim1 trim2 trim3 trim4 trim5 rng vtail vdd vss

* input pair
* lvt devices keep the pair in moderate inversion, so the trip point no
* longer scales like kT/q.
xmip   dip    vinp   vrp    vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.3   ad=2.320 as=2.320 pd=16.58 ps=16.58
xmin   din    vinn   vrn    vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.3   ad=2.320 as=2.320 pd=16.58 ps=16.58

* charge return
* Each input device draws its gate charge from the shared input line as its
* channel forms. A dummy of the same type on the same input empties its
* channel at that moment and hands the charge back. Its source and drain
* follow an inverter on that side's source node, which rises just before the
* input device turns on. The dummy width matches the drawn charge where the
* 100 and 10 ohm trip points cross (3.5 to 4 um). The inverters are near
* minimum size, so they conduct little while the source node falls.
xnip   vrpb   vrp    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xnin   vrpb   vrp    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xnnp   vrnb   vrn    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xnnn   vrnb   vrn    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdp   vrpb   vinp   vrpb   vss  sky130_fd_pr__nfet_01v8_lvt w=3.5   l=0.3   ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn   vrnb   vinn   vrnb   vss  sky130_fd_pr__nfet_01v8_lvt w=3.5   l=0.3   ad=1.015 as=1.015 pd=7.58 ps=7.58

* split tails
* Each tail is a current source at the tail level in series with a switch
* on ck. The level line then carries no gate charge, and the tail current
* does not depend on VDD through a gate driver. At 0.25 mV overdrive in
* range B at ss_cold, 16 um decides in 2.06 ns where 11 um took over 2.4 ns.
xmtp   vrp    vtail  tsp    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.3   ad=4.640 as=4.640 pd=32.58 ps=32.58
xmtn   vrn    vtail  tsn    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.3   ad=4.640 as=4.640 pd=32.58 ps=32.58
xmsp   tsp    ck     vss    vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58  $ 4x the tail's speed, little degeneration
xmsn   tsn    ck     vss    vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58
xcdec  vtail  vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF local level decoupling

* cross-coupled latch
xmlp   outp   outn   dip    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmln   outn   outp   din    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmpp   outp   outn   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xmpn   outn   outp   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58

* resets, conducting while ck is low
* The source-node resets charge the reference capacitors back to VDD in every
* reset phase, which removes any memory of the last sample. The regeneration
* nodes carry the trim banks, and at 0.5 um their resets left the trip point
* 0.76 to 1.0 mV higher after a decision that tripped, at ss_cold.
xrop   outp   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xron   outn   ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdp   dip    ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58  $ 0.5 um left dip 1 mV per decision at ss_cold
xrdn   din    ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.290 as=0.290 pd=2.58 ps=2.58
xrsp   vrp    ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58
xrsn   vrn    ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58

* trim line drivers
* A bit's driver grows with its bank. The regeneration node kicks the trim
* line through the gate capacitor, and a weak driver lets the line follow,
* which made bit 5 worth less than bits 0 to 4 and the 31 to 32 step negative.
xdp0p  trimb0 trim0  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp0n  trimb0 trim0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn0p  trimd0 trimb0 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn0n  trimd0 trimb0 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp1p  trimb1 trim1  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp1n  trimb1 trim1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn1p  trimd1 trimb1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn1n  trimd1 trimb1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp2p  trimb2 trim2  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp2n  trimb2 trim2  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn2p  trimd2 trimb2 vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn2n  trimd2 trimb2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp3p  trimb3 trim3  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xdp3n  trimb3 trim3  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xdn3p  trimd3 trimb3 vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xdn3n  trimd3 trimb3 vss    vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xdp4p  trimb4 trim4  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xdp4n  trimb4 trim4  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xdn4p  trimd4 trimb4 vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xdn4n  trimd4 trimb4 vss    vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15  ad=0.974 as=0.974 pd=7.30 ps=7.30
xdp5p  trimb5 trim5  vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.72  l=0.15  ad=1.949 as=1.949 pd=14.02 ps=14.02
xdp5n  trimb5 trim5  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15  ad=1.949 as=1.949 pd=14.02 ps=14.02
xdn5p  trimd5 trimb5 vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.72  l=0.15  ad=1.949 as=1.949 pd=14.02 ps=14.02
xdn5n  trimd5 trimb5 vss    vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15  ad=1.949 as=1.949 pd=14.02 ps=14.02

* trim banks
* Bit b is a gate capacitor of 2^b fingers of 0.42 um on each regeneration
* node. The vinp-side device has its channel formed when the bit is 1, the
* vinn-side device when it is 0, so the total load is constant for every code.
xcp0   trimb0 dip    trimb0 vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp1   trimb1 dip    trimb1 vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84
xcp2   trimb2 dip    trimb2 vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15  nf=4 ad=0.365 as=0.365 pd=4.26 ps=4.26
xcp3   trimb3 dip    trimb3 vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15  nf=8 ad=0.609 as=0.609 pd=7.10 ps=7.10
xcp4   trimb4 dip    trimb4 vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15  nf=16 ad=1.096 as=1.096 pd=12.78 ps=12.78
xcp5   trimb5 dip    trimb5 vss  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15  nf=32 ad=2.071 as=2.071 pd=24.14 ps=24.14
xcn0   trimd0 din    trimd0 vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn1   trimd1 din    trimd1 vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84
xcn2   trimd2 din    trimd2 vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15  nf=4 ad=0.365 as=0.365 pd=4.26 ps=4.26
xcn3   trimd3 din    trimd3 vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15  nf=8 ad=0.609 as=0.609 pd=7.10 ps=7.10
xcn4   trimd4 din    trimd4 vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15  nf=16 ad=1.096 as=1.096 pd=12.78 ps=12.78
xcn5   trimd5 din    trimd5 vss  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15  nf=32 ad=2.071 as=2.071 pd=24.14 ps=24.14

.ends comparator

.subckt comparator_tail_dummy ck vtail vdd vss
* Load of one comparator on the level line, for benches that leave the
* comparator itself out. Each tail discharges a source-node stand-in that a
* reset device charges to vdd while ck is low, so that a tail stops drawing
* once its node is empty, as a comparator's tail does. With the drains held
* at vdd instead, the dummies drew more charge than comparators and the line
* settled 0.095 mV lower for each comparator they stood for; with these
* nodes, 0.04 mV (tt, range A, comparator bench against tail level bench).
xmtp   dsp    vtail  tsp    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.3   ad=4.640 as=4.640 pd=32.58 ps=32.58
xmtn   dsn    vtail  tsn    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.3   ad=4.640 as=4.640 pd=32.58 ps=32.58
xmsp   tsp    ck     vss    vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58
xmsn   tsn    ck     vss    vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15  ad=1.160 as=1.160 pd=8.58 ps=8.58
xrsp   dsp    ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58  $ as the comparator's source-node reset
xrsn   dsn    ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.580 as=0.580 pd=4.58 ps=4.58
xcsp   dsp    vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 60 fF, the smallest of 5, 7 and 9 um tried gave the closest line
xcsn   dsn    vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdec  vtail  vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends comparator_tail_dummy
