* ==============================================================================
* reference_banks.spice  Source-node reference capacitors, both ranges
* ==============================================================================

* Bank j sets a trip point of +j LSB when its p plates sit on vrp, and -j LSB
* when a comparator takes the bank with vrp and vrn swapped. The vrn plates
* are the smallest that the kit draws (2 x 2 um). Plate sides come from the
* trip point against capacitance measured on comparator 15 at tt, because
* that curve bends well away from the capacitance ratio alone.

.subckt reference_bank_0 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=2.0   l=2.0
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=2.0   l=2.0
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_0

.subckt reference_bank_1 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=2.87  l=2.87
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.07  l=3.07
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_1

.subckt reference_bank_2 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.59  l=3.59
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.82  l=3.82
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_2

.subckt reference_bank_3 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=4.21  l=4.21
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=4.43  l=4.43
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_3

.subckt reference_bank_4 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=4.78  l=4.78
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=5.82  l=5.82
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_4

.subckt reference_bank_5 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=5.28  l=5.28
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=6.96  l=6.96
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_5

.subckt reference_bank_6 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=5.77  l=5.77
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=7.91  l=7.91
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_6

.subckt reference_bank_7 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=6.37  l=6.37
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=9.34  l=9.34
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2     l=2
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_7

.subckt range_switch vrp vrn vbp vbn rng vdd vss

* rng inverter
xip    rngb  rng   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xin    rngb  rng   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* transmission gates
* Ron stays near 300 ohm over the source-node swing, so Ron x 180 fF is about
* a tenth of the source-node fall time.
xtnp   vrp   rng   vbp   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtpp   vrp   rngb  vbp   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xtnn   vrn   rng   vbn   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtpn   vrn   rngb  vbn   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* pull-downs in range A
* A floating range-B plate would charge through the gates' junctions and
* couple into the source nodes, so it is held at vss while the gate is off.
xpdp   vbp   rngb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpdn   vbn   rngb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends range_switch
