bias generator start-up from vctrl at vdd
.include $ROOT/benches/window.inc
.include $ROOT/spice/pumps.inc
* held stages come from the vco's schematic, because the drawn vco is flat and its
* running ring takes this bench past 30 minutes
.include $ROOT/build/vco.spice

vdd vdd 0 {vdd}
vring vddring 0 {vdd}
vpump vddpump 0 {vdd}
vfilter vddfilter 0 {vdd}

* loop filter preset to mid-window from vctrl = vdd, and the bias enabled after the
* preset lead of pll_ctrl, three tap time constants of 10 kOhm and 40 pF (60 reference cycles)
.param tpreset = 100n
.param tlead = 1.2u
vpreset preset0 0 pwl(0 0 {tpreset} 0 {tpreset + 100p} {vdd})
rpreset preset0 preset 50
xfilter vctrl preset 0 0 vddfilter 0 loop_filter

* enable from logic
ven enx 0 pwl(0 0 {tpreset + tlead} 0 {tpreset + tlead + 100p} {vdd})
ren enx en 50

xbias vctrl en vbp vbn vdd 0 bias_gen

* ring stages held switched, and both pumps idle, as loads
xd0 vddring 0 o0p o0n vbp vbn vddring 0 delay_cell
xd1 vddring 0 o1p o1n vbp vbn vddring 0 delay_cell
xd2 vddring 0 o2p o2n vbp vbn vddring 0 delay_cell
xd3 vddring 0 o3p o3n vbp vbn vddring 0 delay_cell
xmain 0 vddpump 0 vddpump 0 vbn vctrl vddpump 0 charge_pump m={pump_main_m}
xprop 0 vddpump 0 vddpump 0 vbn vbp vddpump 0 charge_pump m={pump_prop_m}

.tran 0.5n 3.5u
.ic v(vctrl)={vdd}
.options klu
.save v(vdd) v(en) v(vctrl) v(vbn) v(vbp) i(vring) i(vdd)

.control
set num_threads=1
run

meas tran vbn_end avg v(vbn) from=3.4u to=3.5u
meas tran vbp_end avg v(vbp) from=3.4u to=3.5u
meas tran vctrl_end avg v(vctrl) from=3.4u to=3.5u
meas tran vdd_end avg v(vdd) from=3.4u to=3.5u
meas tran iring avg i(vring) from=3.4u to=3.5u
meas tran ibias avg i(vdd) from=3.4u to=3.5u
meas tran ten when v(en)={vdd/2} rise=1
meas tran vctrl_at_en find v(vctrl) when v(en)={vdd/2} rise=1

* last time outside 1 % of the final value
let outn = abs(v(vbn) - vbn_end) gt 0.01*vbn_end
let outp = abs(v(vbp) - vbp_end) gt 0.01*vbp_end
let vbn_settle_ns = (vecmax(time*outn) - ten)*1e9
let vbp_settle_ns = (vecmax(time*outp) - ten)*1e9
let bias_settle_ns = vbn_settle_ns
if vbp_settle_ns > vbn_settle_ns
  let bias_settle_ns = vbp_settle_ns
end
let i_tail_ua = -iring/4*1e6
let i_bias_ua = -ibias*1e6
let p_bias_mw = -ibias*vdd_end*1e3
let vbn_v = vbn_end
let vbp_v = vbp_end
let vctrl_v = vctrl_end
let drop_at_bias_v = vdd_end - vctrl_at_en

echo "bias_settle_ns = $&bias_settle_ns"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "i_tail_ua = $&i_tail_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "p_bias_mw = $&p_bias_mw"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vctrl_v = $&vctrl_v"
echo "drop_at_bias_v = $&drop_at_bias_v"
.endc
.end
