* ==============================================================================
* tail_bias.spice  Bandgap-referenced tail level with buffered line
* ==============================================================================

.subckt tail_bias rng vtail vdd vss

* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------

* The core has two false states, one without current and one with va = vb
* below the working point, where the curvature branch balances both sides.
* Both leave vref under 0.5 V, so vsf stays high until vref passes about
* 0.6 V. It pulls the amplifier output down, and holds the follower and the
* line at vss, because the buffer would otherwise lift the line towards vdd
* and leave it to discharge through rsink. The pull-up is an lvt stack, so
* that it works from a low supply yet loses to xsfdn at every corner.
xsfa   vsn   vss   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xsfb   vsf   vss   vsn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xsfdn  vsf   vref  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmsa   ao    vsf   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42
xmsf   vgf   vsf   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmsd   vtail vsf   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* core mirror
* ------------------------------------------------------------------------------

* Long lvt devices hold the branch currents equal at the low headroom left
* above vref at 1.71 V.
xm1    va    vpg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm2    vb    vpg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm3    vq3   vpg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4a   vref  vpg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4b   vref  vpg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm5    vbn   vpg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm6    vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* bandgap core
* ------------------------------------------------------------------------------

* Each branch carries vbe / r1 + dvbe / r0, with dvbe from the 8:1 emitter
* area. The pair xr1a, xr1b sets the temperature slope of the level (a longer
* r1 makes it rise with temperature). The level rises 0.09 mV/K, which
* cancels what is left of the comparators' own drift. The pair xr3a, xr3b draws a current
* proportional to vbe(PTAT bias) - vbe(constant bias) from both branches
* into xq3, which cancels most of the curvature of vbe.
xq1    vss   vss   va         sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h   vss   vss   ve2        sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3    vss   vss   vq3        sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0    vb    ve2   vss        sky130_fd_pr__res_high_po   w=0.35 l=36
xr1a   va    vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=367.6
xr1b   vb    vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=367.6
xr3a   va    vq3   vss        sky130_fd_pr__res_high_po   w=0.35 l=50
xr3b   vb    vq3   vss        sky130_fd_pr__res_high_po   w=0.35 l=50

* ------------------------------------------------------------------------------
* core amplifier
* ------------------------------------------------------------------------------

* The loads run at the current density of the mirror, so ao rests where the
* mirror gates need it and the amplifier has no systematic offset at any
* supply. The native pair keeps its tail in saturation down to va = 0.4 V.
* xrgc only separates the output from the mirror gates, so that the
* stability bench can inject across it.
xa1    ad    vb    at    vss  sky130_fd_pr__nfet_03v3_nvt w=40   l=0.9   ad=11.6  as=11.6  pd=80.58 ps=80.58
xa2    ao    va    at    vss  sky130_fd_pr__nfet_03v3_nvt w=40   l=0.9   ad=11.6  as=11.6  pd=80.58 ps=80.58
xa3    ad    ad    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xa4    ao    ad    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xa5    at    vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=16   l=4    ad=4.64  as=4.64  pd=32.58 ps=32.58
xca    ao    vdd              sky130_fd_pr__cap_mim_m3_1  w=30   l=30
xrgc   ao    vpg   vss        sky130_fd_pr__res_high_po   w=0.35 l=2

* ------------------------------------------------------------------------------
* level and range select
* ------------------------------------------------------------------------------

* vref = i(xm4a, xm4b) x (rl || rs) + vdd x rl / (rl + rs), with rl the sum
* of xrla and xrlb. xrlb sets the level of range A (0.80 V), xrla the step
* down to range B (0.74 V, the tap feeds the buffer while rng is high), and
* xrs the supply slope (0.071 V/V). xcf and rl || rs (about 107 kohm) put a pole near 70 kHz, which
* holds the level's noise and sets the settling after start-up.
xrs    vdd   vref  vss        sky130_fd_pr__res_high_po   w=0.35 l=1530.0
xrla   vref  vtap  vss        sky130_fd_pr__res_high_po   w=1    l=25.8
xrlb   vtap  vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=107.95
xcf    vref  vss              sky130_fd_pr__cap_mim_m3_1  w=100  l=100

* range select
xrinvp rngb  rng   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xrinvn rngb  rng   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xsan   vref  rngb  vsel  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xsap   vref  rng   vsel  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xsbn   vtap  rng   vsel  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xsbp   vtap  rngb  vsel  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* buffer amplifier
* ------------------------------------------------------------------------------

* Two stages, so that the first stage's loads and xb6 share one current
* density and the buffer keeps its offset near zero over supply and
* temperature. The Miller capacitor sets the crossover at 0.5 to 1 MHz, and
* the zero of xrz sits below the pole of the follower on the line, so the
* margin holds with the clock stopped.
xb1    bd    vfb   bt    vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xb2    o1    vsel  bt    vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=4    ad=2.9   as=2.9   pd=20.58 ps=20.58
xb3    bd    bd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xb4    o1    bd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
xb5    bt    vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=8    ad=1.16  as=1.16  pd=8.58  ps=8.58
xb6    vgf   o1    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xb7    vgf   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
xrz    o1    oz    vss        sky130_fd_pr__res_high_po   w=0.35 l=150
xcb    oz    vgf              sky130_fd_pr__cap_mim_m3_1  w=28   l=28
xrfb   vtail vfb   vss        sky130_fd_pr__res_high_po   w=0.35 l=2

* ------------------------------------------------------------------------------
* line driver
* ------------------------------------------------------------------------------

* A native follower leaves the buffer enough headroom at ss, -40 C and
* 1.71 V. xrsink keeps about 17 uA in it with the clock stopped.
xf     vdd   vgf   vtail vss  sky130_fd_pr__nfet_03v3_nvt w=40   l=0.8  ad=11.6  as=11.6  pd=80.58 ps=80.58
xrsink vtail vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=40

* Shared decoupling of about 100 pF. It alone holds the line at the edges of
* ck, where the 30 tails move the level by 0.5 to 1 mV.
xcdec  vtail vss              sky130_fd_pr__cap_mim_m3_1  w=30   l=30   m=55

.ends tail_bias
