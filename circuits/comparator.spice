* ==============================================================================
* comparator.spice  StrongARM comparator with trim banks
* ==============================================================================

.subckt comparator vinp vinn ck outp outn vrp vrn trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* input pair
* A wide pair holds each source node as a follower once it conducts, so the
* side whose reference capacitor empties first keeps its lead. The area also
* keeps the pair's Vth mismatch near 2.5 mV sigma.
xmip   dip   vinp  vrp   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.3  ad=2.32  as=2.32  pd=16.58 ps=16.58
xmin   din   vinn  vrn   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.3  ad=2.32  as=2.32  pd=16.58 ps=16.58

* split tails
* The tails are weak on purpose. A strong tail empties both source nodes long
* before the drains move, and the reference capacitors then set almost nothing
* (about 0.2 mV/fF). At this width the trip point moves about 2 mV/fF.
xmtp   vrp   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmtn   vrn   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58

* cross-coupled latch
xmlp   outp  outn  dip   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmln   outn  outp  din   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpp   outp  outn  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmpn   outn  outp  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* resets, conducting while ck is low
* The source-node resets charge the reference capacitors back to VDD within
* 2 ns at ss_cold in range B, which removes any memory of the last sample.
xrop   outp  ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xron   outn  ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrdp   dip   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrdn   din   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xrsp   vrp   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrsn   vrn   ck    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* trim word inverters
xinv0  trimb0 trim0 vdd vss  trim_inverter
xinv1  trimb1 trim1 vdd vss  trim_inverter
xinv2  trimb2 trim2 vdd vss  trim_inverter
xinv3  trimb3 trim3 vdd vss  trim_inverter
xinv4  trimb4 trim4 vdd vss  trim_inverter
xinv5  trimb5 trim5 vdd vss  trim_inverter

* trim banks
* Bit b is a gate capacitor of 2^b unit widths on each regeneration node. The
* vinp-side device has its channel formed when the bit is 1, the vinn-side
* device when it is 0, so the total load is constant for every code.
xcp0   trimb0 dip trimb0 vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcp1   trimb1 dip trimb1 vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xcp2   trimb2 dip trimb2 vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
xcp3   trimb3 dip trimb3 vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15 ad=0.974 as=0.974 pd=7.30  ps=7.30
xcp4   trimb4 dip trimb4 vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xcp5   trimb5 dip trimb5 vss  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xcn0   trim0  din trim0  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xcn1   trim1  din trim1  vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xcn2   trim2  din trim2  vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
xcn3   trim3  din trim3  vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.15 ad=0.974 as=0.974 pd=7.30  ps=7.30
xcn4   trim4  din trim4  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xcn5   trim5  din trim5  vss  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

.ends comparator

.subckt trim_inverter out in vdd vss
xmp    out   in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xmn    out   in    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
.ends trim_inverter
