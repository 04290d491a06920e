radphase loop on behavioural blocks (development aid, feeds no row)
* ring, pumps, bias and divider as equations with the plan's numbers, to check the
* phase-error measurement and the loop equations before the transistor blocks are in
.param vdd=1.8 nratio=16 fref=50e6 icp=12.5u iprop={24*icp}
.param kv=1.778e9 vgt=0.45 vtp=0.45 rbias={0.3*vgt/iprop}
.param vstart={vdd - vtp - 800e6/kv}

vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 2n 100p 100p {0.5/fref - 100p} {1/fref})
rref refs ref 50
cref ref 0 20f

* phase detector
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
aup one refd NULL rstd up_d upb_d ff
adn one fbd NULL rstd dn_d dnb_d ff
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
aone one onegen
.model onegen d_pullup
aand [up_d dn_d] rstd andgate
.model andgate d_and(rise_delay=150p fall_delay=50p)
aout [up_d dn_d] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.nodeset v(one)=1

* pumps, loop capacitor and bias
bmain 0 vctrl i = icp*(v(dn) - v(up))/{vdd}
c1 vdd vctrl 20p
ebias vrep 0 vctrl 0 1
rout vrep vbp {rbias}
bprop 0 vbp i = iprop*(v(dn) - v(up))/{vdd}

* ring as a phase integrator, in cycles
bring 0 theta i = max(kv*(vdd - v(vbp) - vtp), 1e6)
ctheta theta 0 1
bfb fb 0 v = {vdd/2}*(1 + tanh(20*sin(2*pi*v(theta)/nratio)))

.ic v(vctrl)={vstart} v(theta)=0
.tran 20p 3u
.control
set num_threads=1
run
wrdata dev_loop.txt v(ref) v(fb) v(vctrl)
.endc
.end
