loop filter preset taps
.param tpre = 20n

vdd vdd 0 {vdd}

* codes settle first, then preset rises, all through 50 ohm with 80 ps edges
vpreset preset0 0 pulse(0 {vdd} {tpre} 80p 80p 1 2)
rpreset preset0 preset 50
vhigh high0 0 pulse(0 {vdd} 2n 80p 80p 1 2)
rhigh high0 high 50
vlow low 0 0

* codes 00 mid, 01 fast edge, 10 slow edge, 11 mid
xmid vmid preset low low vdd 0 loop_filter
xfast vfast preset low high vdd 0 loop_filter
xslow vslow preset high low vdd 0 loop_filter
xmid11 vmid11 preset high high vdd 0 loop_filter

* source resistance at vctrl, divider and switch, forced 50 mV either side of each tap
xrm1 rm1 preset low low vdd 0 loop_filter
vrm1 rm1 0 {vdd/2 + 0.05}
xrm2 rm2 preset low low vdd 0 loop_filter
vrm2 rm2 0 {vdd/2 - 0.05}
xrf1 rf1 preset low high vdd 0 loop_filter
vrf1 rf1 0 {vdd/3 + 0.05}
xrf2 rf2 preset low high vdd 0 loop_filter
vrf2 rf2 0 {vdd/3 - 0.05}
xrs1 rs1 preset high low vdd 0 loop_filter
vrs1 rs1 0 {2*vdd/3 + 0.05}
xrs2 rs2 preset high low vdd 0 loop_filter
vrs2 rs2 0 {2*vdd/3 - 0.05}

* preset held low, supply current of the whole cell
vddoff vddoff 0 {vdd}
xoff voff 0 high low vddoff 0 loop_filter
voff voff 0 {vdd/2}

.ic v(vmid)={vdd} v(vfast)={vdd} v(vslow)={vdd} v(vmid11)={vdd}

.control
set num_threads=1

* static current with preset low, from the operating point
op
let off_na = abs(i(vddoff))*1e9
set off_current = "$&off_na"

tran 1n 3u

let supply = v(vdd)[0]
let t0 = 0
meas tran t0 when v(preset)=$&supply/2 rise=1

* final values
let ok = 1
let mid_v = vmid[length(time)-1]
let fast_v = vfast[length(time)-1]
let slow_v = vslow[length(time)-1]
let mid11_v = vmid11[length(time)-1]

* settling to 1 % of each step
let level = mid_v + 0.01*(supply - mid_v)
let ts_mid = 0
meas tran ts_mid when v(vmid)=$&level fall=1
let level = fast_v + 0.01*(supply - fast_v)
let ts_fast = 0
meas tran ts_fast when v(vfast)=$&level fall=1
let level = slow_v + 0.01*(supply - slow_v)
let ts_slow = 0
meas tran ts_slow when v(vslow)=$&level fall=1
let level = mid11_v + 0.01*(supply - mid11_v)
let ts_mid11 = 0
meas tran ts_mid11 when v(vmid11)=$&level fall=1

let settle = ts_mid
if ts_fast > settle
  let settle = ts_fast
end
if ts_slow > settle
  let settle = ts_slow
end
if ts_mid11 > settle
  let settle = ts_mid11
end
if t0 <= 0 | ts_mid <= t0 | ts_fast <= t0 | ts_slow <= t0 | ts_mid11 <= t0
  let ok = 0
end
let settle_ns = (settle - t0)*1e9

* thevenin from the forced currents
let k = length(time) - 1
let r_mid = 0.1/abs(i(vrm1)[k] - i(vrm2)[k])/1e3
let r_fast = 0.1/abs(i(vrf1)[k] - i(vrf2)[k])/1e3
let r_slow = 0.1/abs(i(vrs1)[k] - i(vrs2)[k])/1e3
let thevenin = r_mid
if r_fast > thevenin
  let thevenin = r_fast
end
if r_slow > thevenin
  let thevenin = r_slow
end

if ok = 1
  echo "tap_mid_v = $&mid_v"
  echo "tap_mid11_v = $&mid11_v"
  echo "tap_fast_v = $&fast_v"
  echo "tap_slow_v = $&slow_v"
  echo "settle_ns = $&settle_ns"
  echo "thevenin_kohm = $&thevenin"
  echo "off_current_na = $off_current"
else
  echo "error: preset edge or settling not found"
end
.endc
.end
