* ==============================================================================
* sr_latch.spice  NAND SR latch holding one thermometer bit
* ==============================================================================

.subckt sr_latch set_n reset_n t tb vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* Only the first inverter loads the comparator output, so its load does not
* depend on the state held. A NAND2 input would change with its other input.
xset_pin_n    set_a   set_n   vss     vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, 1.3 fF on the comparator output
xset_pin_p    set_a   set_n   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ 1.5x n, its rise starts every decision
xset_buf_n    set_b   set_a   vss     vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ its fall drives the NAND2 input
xset_buf_p    set_b   set_a   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ rises only in reset, not timed

xreset_pin_n  reset_a reset_n vss     vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches the set input
xreset_pin_p  reset_a reset_n vdd     vdd sky130_fd_pr__pfet_01v8 w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ matches the set input
xreset_buf_n  reset_b reset_a vss     vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches the set input
xreset_buf_p  reset_b reset_a vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matches the set input

* ------------------------------------------------------------------------------
* Cross-coupled NAND2 pair
* ------------------------------------------------------------------------------

xt_set_p      t       set_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ raises t into 7 fF plus the tb gates
xt_hold_p     t       tb      vdd     vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ equal to the set device
xt_hold_n     t       tb      t_mid   vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ series pair pulls t down once tb rises
xt_set_n      t_mid   set_b   vss     vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ equal to the upper device

xtb_reset_p   tb      reset_b vdd     vdd sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ its rise starts the fall of t
xtb_hold_p    tb      t       vdd     vdd sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ equal to the reset device
xtb_hold_n    tb      t       tb_mid  vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ tb falls after t is set, not timed
xtb_reset_n   tb_mid  reset_b vss     vss sky130_fd_pr__nfet_01v8 w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86  $ equal to the upper device

.ends sr_latch
