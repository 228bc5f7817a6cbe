* ==============================================================================
* reference_banks.spice  Source-node reference capacitors, both ranges
* ==============================================================================

* Bank j sets a trip point of +j LSB when its p plates sit on vrp, and -j LSB
* when a comparator takes the bank with vrp and vrn swapped. The two plates of
* each range add up to the same area in every bank, so every comparator's
* source nodes carry the same load and its trim step matches comparator 15's.
* With a 2 x 2 um vrn plate in every bank the comparators near mid-scale
* trimmed in steps of up to 7.3 mV at ss_cold. Plate sides come from the trip
* point against plate side measured on one comparator at tt, 27 C and 1.8 V
* with trim code 32. Range B's plates are sized with range A's switched in.

.subckt reference_bank_0 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.09  l=3.09
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=3.09  l=3.09
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.10  l=3.10
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=3.10  l=3.10
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_0

.subckt reference_bank_1 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.20  l=3.20
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.98  l=2.98
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.16  l=3.16
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=3.03  l=3.03
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_1

.subckt reference_bank_2 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.32  l=3.32
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.85  l=2.85
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.23  l=3.23
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.96  l=2.96
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_2

.subckt reference_bank_3 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.43  l=3.43
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.71  l=2.71
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.31  l=3.31
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.87  l=2.87
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_3

.subckt reference_bank_4 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.55  l=3.55
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.56  l=2.56
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.41  l=3.41
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.76  l=2.76
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_4

.subckt reference_bank_5 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.66  l=3.66
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.39  l=2.39
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.53  l=3.53
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.60  l=2.60
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_5

.subckt reference_bank_6 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.78  l=3.78
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.21  l=2.21
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.69  l=3.69
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.36  l=2.36
xswitch vrp vrn vbp vbn rng vdd vss range_switch
.ends reference_bank_6

.subckt reference_bank_7 vrp vrn rng vdd vss
xcap   vrp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.89  l=3.89
xcan   vrn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.00  l=2.00
xcbp   vbp   vss  sky130_fd_pr__cap_mim_m3_1 w=3.90  l=3.90
xcbn   vbn   vss  sky130_fd_pr__cap_mim_m3_1 w=2.00  l=2.00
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
