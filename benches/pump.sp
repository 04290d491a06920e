charge pump currents over the control window
.include $ROOT/benches/window.inc
.include $ROOT/spice/pumps.inc

vdd vdd 0 {vdd}
vwin vdd vctrl {win_mid}
vmid mid 0 {win_mid}
ven en 0 {vdd}

* bias at the window point
xbias vctrl en vbp vbn vdd 0 bias_gen

* pfet threshold by constant current, one finger of the ring load
ivt vtg 0 {0.1u*2/0.15}
xvt vtg vtg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15

* main pump on vctrl
xmu vdd 0 0 vdd en vbn mu vdd 0 charge_pump m={pump_main_m}
vmu vctrl mu 0
xmd 0 vdd vdd 0 en vbn md vdd 0 charge_pump m={pump_main_m}
vmd vctrl md 0

* main pump disabled with both requests asserted
xmo vdd 0 vdd 0 0 vbn mo vdd 0 charge_pump m={pump_main_m}
vmo vctrl mo 0

* leakage onto vctrl in lock: main pump enabled and idle, preset switch open
xlp 0 vdd 0 vdd en vbn lp vdd 0 charge_pump m={pump_main_m}
vlp vctrl lp 0
xlf lf 0 0 0 vdd 0 loop_filter
vlf vctrl lf 0

* proportional pump at vctrl
xpu vdd 0 0 vdd en vbn pu vdd 0 charge_pump m={pump_prop_m}
vpu vctrl pu 0
xpd 0 vdd vdd 0 en vbn pd vdd 0 charge_pump m={pump_prop_m}
vpd vctrl pd 0

* proportional pump at vctrl - 0.3 V_gt
bstep vctrl low v = 0.3*max(v(vtg)-v(vctrl), 0)
xlu vdd 0 0 vdd en vbn lu vdd 0 charge_pump m={pump_prop_m}
vlu low lu 0
xld 0 vdd vdd 0 en vbn ld vdd 0 charge_pump m={pump_prop_m}
vld low ld 0

* proportional pump at vctrl + 0.3 V_gt, where vbp goes while ref leads
bstep_high high vctrl v = 0.3*max(v(vtg)-v(vctrl), 0)
xhu vdd 0 0 vdd en vbn hu vdd 0 charge_pump m={pump_prop_m}
vhu high hu 0
xhd 0 vdd vdd 0 en vbn hd vdd 0 charge_pump m={pump_prop_m}
vhd high hd 0

.dc vwin {win_slow} {win_fast+1e-6} 0.05

.control
set num_threads=1
run

* currents in uA, up sinks from out and down sources into it
let win = v(vdd) - v(vctrl)
let main_up = i(vmu)*1e6
let main_dn = -i(vmd)*1e6
let prop_up = i(vpu)*1e6
let prop_dn = -i(vpd)*1e6
let low_up = i(vlu)*1e6
let low_dn = -i(vld)*1e6
let high_up = i(vhu)*1e6
let high_dn = -i(vhd)*1e6

let leak = abs(i(vlp)) + abs(i(vlf))
let leak_share = 200*leak/(abs(i(vmu)) + abs(i(vmd)))

let mis_main = 200*abs(main_up - main_dn)/(main_up + main_dn)
let mis_prop = 200*abs(prop_up - prop_dn)/(prop_up + prop_dn)
let mis_low = 200*abs(low_up - low_dn)/(low_up + low_dn)
let mis_high = 200*abs(high_up - high_dn)/(high_up + high_dn)
let worst = vecmax(mis_main)
if vecmax(mis_prop) > worst
  let worst = vecmax(mis_prop)
end
if vecmax(mis_low) > worst
  let worst = vecmax(mis_low)
end
if vecmax(mis_high) > worst
  let worst = vecmax(mis_high)
end

* mid-window point, found by index and checked
let npoints = length(win)
let k = floor((v(mid)[0] - win[0])/(win[1] - win[0]) + 0.5)
let miss = abs(win[k] - v(mid)[0])
if npoints < 7
  echo "error: only $&npoints window points"
else
  if miss > 1e-6
    echo "error: no point at mid-window"
  else
    let up_mid = main_up[k]
    let dn_mid = main_dn[k]
    let ratio = (prop_up[k] + prop_dn[k])/(up_mid + dn_mid)
    let off_na = abs(i(vmo)[k])*1e9
    let leak_na = vecmax(leak)*1e9
    let leak_pct = vecmax(leak_share)
    let vtp = v(vdd)[0] - v(vtg)[0]
    let low_end = vecmin(v(low))
    let high_end = vecmax(v(high))
    print win v(vctrl) v(low) v(high) main_up main_dn prop_up prop_dn low_up low_dn high_up high_dn
    echo "mismatch_pct = $&worst"
    echo "i_up_ua = $&up_mid"
    echo "i_dn_ua = $&dn_mid"
    echo "prop_ratio = $&ratio"
    echo "off_na = $&off_na"
    echo "leak_na = $&leak_na"
    echo "leak_pct = $&leak_pct"
    echo "vtp_v = $&vtp"
    echo "prop_low_v = $&low_end"
    echo "prop_high_v = $&high_end"
  end
end
.endc
.end
