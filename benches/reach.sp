reach: band 0 at the preset's fast tap, counted through the divider with the pumps off
.include $ROOT/spice/divider.sp
.include $ROOT/spice/pll.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* reach_n comes from the row; nsel = N/2 - 4
.param nsel = {reach_n/2 - 4}
* the ring settles within 20 ns of the operating point, so 80 ns leaves at least one
* whole fb period after it at N = 16 down to 620 MHz
.param tstop = 80n

vsupply vdd 0 {vdd}

* 50 MHz reference through 50 ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_source ref 50

* controls as pll_ctrl drives them in the reach check: band 0, preset on the fast tap
* (tap1 tap0 = 01), bias on, pumps off
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vn2 n2_source 0 {vdd*floor(nsel/4)}
vn1 n1_source 0 {vdd*(floor(nsel/2) - 2*floor(nsel/4))}
vn0 n0_source 0 {vdd*(nsel - 2*floor(nsel/2))}
rn2 n2_source nsel2 1k
rn1 n1_source nsel1 1k
rn0 n0_source nsel0 1k
vbias bias_source 0 {vdd}
rbias bias_source bias_en 1k
vpreset preset_source 0 {vdd}
rpreset preset_source preset_en 1k
vtap1 tap1 0 0
vtap0 tap0_source 0 {vdd}
rtap0 tap0_source tap0 1k
vpump pump_en 0 0

xpll ref b2 b1 b0 nsel2 nsel1 nsel0 bias_en preset_en tap1 tap0 pump_en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd 0 pll

* lane loads
cl0 ph0 0 50f
cl1 ph1 0 50f
cl2 ph2 0 50f
cl3 ph3 0 50f
cl4 ph4 0 50f
cl5 ph5 0 50f
cl6 ph6 0 50f
cl7 ph7 0 50f

* fb into the clock pins of pll_ctrl's first flops, fb and gray counter
xflop0 fb 0 vdd 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xflop1 fb 0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1

* vctrl starts at the tap from the operating point; the ring starts unbalanced
.ic v(xpll.xvco.s0p)={vdd} v(xpll.xvco.s0n)={vdd - 1.2}

.options klu
.csparam tstop = {tstop}

.control
set num_threads=1
save v(fb) v(ph0) v(xpll.vctrl) v(vdd)
tran 20p $&tstop 0 20p
wrdata reach.txt v(fb) v(ph0) v(xpll.vctrl) v(vdd)
.endc
.end
