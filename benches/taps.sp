loop filter preset taps
.include $ROOT/benches/window.inc
.param tpre = 20n
.param vlow = 1.71
.param vhigh = 1.89

vdd vdd 0 {vdd}

* window places, read back in the control block
vwinmid winmid 0 {win_mid}
vwinfast winfast 0 {win_fast}
vwinslow winslow 0 {win_slow}

* codes settle first, then preset rises, all through 50 ohm with 80 ps edges
vpreset preset0 0 pulse(0 {vdd} {tpre} 80p 80p 1 2)
rpreset preset0 preset 50
vhigh high0 0 pulse(0 {vdd} 2n 80p 80p 1 2)
rhigh high0 high 50
vlow low 0 0

* codes 00 mid, 01 fast edge, 10 slow edge, 11 mid, each from vctrl = vdd
xmid vmid preset low low vdd 0 loop_filter
xfast vfast preset low high vdd 0 loop_filter
xslow vslow preset high low vdd 0 loop_filter
xmid11 vmid11 preset high high vdd 0 loop_filter

* the same taps at both supply ends, with logic levels of their own supply
vddlo vddlo 0 {vlow}
vprelo prelo0 0 pulse(0 {vlow} {tpre} 80p 80p 1 2)
rprelo prelo0 prelo 50
vhilo hilo 0 {vlow}
xmidlo vmidlo prelo 0 0 vddlo 0 loop_filter
xfastlo vfastlo prelo 0 hilo vddlo 0 loop_filter
xslowlo vslowlo prelo hilo 0 vddlo 0 loop_filter
vddhi vddhi 0 {vhigh}
vprehi prehi0 0 pulse(0 {vhigh} {tpre} 80p 80p 1 2)
rprehi prehi0 prehi 50
vhihi hihi 0 {vhigh}
xmidhi vmidhi prehi 0 0 vddhi 0 loop_filter
xfasthi vfasthi prehi 0 hihi vddhi 0 loop_filter
xslowhi vslowhi prehi hihi 0 vddhi 0 loop_filter

* source resistance at vctrl, tap and switch, forced 50 mV either side of each tap
xrm1 rm1 preset low low vdd 0 loop_filter
vrm1 rm1 0 {vdd - win_mid + 0.05}
xrm2 rm2 preset low low vdd 0 loop_filter
vrm2 rm2 0 {vdd - win_mid - 0.05}
xrf1 rf1 preset low high vdd 0 loop_filter
vrf1 rf1 0 {vdd - win_fast + 0.05}
xrf2 rf2 preset low high vdd 0 loop_filter
vrf2 rf2 0 {vdd - win_fast - 0.05}
xrs1 rs1 preset high low vdd 0 loop_filter
vrs1 rs1 0 {vdd - win_slow + 0.05}
xrs2 rs2 preset high low vdd 0 loop_filter
vrs2 rs2 0 {vdd - win_slow - 0.05}

* preset held low, supply current of the whole cell
vddoff vddoff 0 {vdd}
xoff voff 0 high low vddoff 0 loop_filter
voff voff 0 {vdd - win_mid}

.ic v(vmid)={vdd} v(vfast)={vdd} v(vslow)={vdd} v(vmid11)={vdd}
.ic v(vmidlo)={vlow} v(vfastlo)={vlow} v(vslowlo)={vlow}
.ic v(vmidhi)={vhigh} v(vfasthi)={vhigh} v(vslowhi)={vhigh}

.options klu
.save v(vdd) v(preset) v(vmid) v(vfast) v(vslow) v(vmid11) v(vmidlo) v(vfastlo) v(vslowlo)
.save v(vmidhi) v(vfasthi) v(vslowhi) v(winmid) v(winfast) v(winslow)
.save i(vrm1) i(vrm2) i(vrf1) i(vrf2) i(vrs1) i(vrs2) i(vddoff)

.control
set num_threads=1

* static current with preset low, from the operating point
op
let off_na = abs(i(vddoff))*1e9
set off_current = "$&off_na"

tran 1n 8u
let tstop = 8u

let supply = v(vdd)[0]
let t0 = 0
meas tran t0 when v(preset)=$&supply/2 rise=1

* final values
let ok = 1
let k = length(time) - 1
let mid_v = vmid[k]
let fast_v = vfast[k]
let slow_v = vslow[k]
let mid11_v = vmid11[k]

* settling from vdd until each tap stays within 3 mV of its final value, the residue at
* which the first count of the band search may start
let out = abs(v(vmid) - mid_v) gt 3m
let ts_mid = vecmax(time*out)
let out = abs(v(vfast) - fast_v) gt 3m
let ts_fast = vecmax(time*out)
let out = abs(v(vslow) - slow_v) gt 3m
let ts_slow = vecmax(time*out)
let out = abs(v(vmid11) - mid11_v) gt 3m
let ts_mid11 = vecmax(time*out)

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
if t0 <= 0 | ts_mid <= t0 | ts_fast <= t0 | ts_slow <= t0 | ts_mid11 <= t0 | settle > 0.8*tstop
  let ok = 0
end
let settle_ns = (settle - t0)*1e9

* drops below each supply, and their spread over the supply range
let mid_drop = supply - mid_v
let fast_drop = supply - fast_v
let slow_drop = supply - slow_v
let mid_drop_lo = 1.71 - vmidlo[k]
let fast_drop_lo = 1.71 - vfastlo[k]
let slow_drop_lo = 1.71 - vslowlo[k]
let mid_drop_hi = 1.89 - vmidhi[k]
let fast_drop_hi = 1.89 - vfasthi[k]
let slow_drop_hi = 1.89 - vslowhi[k]
let mids = vector(3)
let mids[0] = mid_drop
let mids[1] = mid_drop_lo
let mids[2] = mid_drop_hi
let fasts = vector(3)
let fasts[0] = fast_drop
let fasts[1] = fast_drop_lo
let fasts[2] = fast_drop_hi
let slows = vector(3)
let slows[0] = slow_drop
let slows[1] = slow_drop_lo
let slows[2] = slow_drop_hi
let mid_spread_mv = (vecmax(mids) - vecmin(mids))*1e3
let fast_spread_mv = (vecmax(fasts) - vecmin(fasts))*1e3
let slow_spread_mv = (vecmax(slows) - vecmin(slows))*1e3
let spread_mv = mid_spread_mv
if fast_spread_mv > spread_mv
  let spread_mv = fast_spread_mv
end
if slow_spread_mv > spread_mv
  let spread_mv = slow_spread_mv
end

* largest distance of any tap from its place in the window, over the supply range
let win_mid = v(winmid)[k]
let win_fast = v(winfast)[k]
let win_slow = v(winslow)[k]
let error = vector(9)
let error[0] = abs(mid_drop - win_mid)
let error[1] = abs(mid_drop_lo - win_mid)
let error[2] = abs(mid_drop_hi - win_mid)
let error[3] = abs(fast_drop - win_fast)
let error[4] = abs(fast_drop_lo - win_fast)
let error[5] = abs(fast_drop_hi - win_fast)
let error[6] = abs(slow_drop - win_slow)
let error[7] = abs(slow_drop_lo - win_slow)
let error[8] = abs(slow_drop_hi - win_slow)
let error_mv = vecmax(error)*1e3
if abs(mid11_v - mid_v) > 1e-3 | slow_drop >= mid_drop | mid_drop >= fast_drop
  let ok = 0
end

* thevenin from the forced currents
* Trap alternates the forcing currents by about 8 % from one point to the next and the
* swing never dies out, so each current is the mean of the last two points.
let j = k - 1
let r_mid = 0.2/abs(i(vrm1)[k] + i(vrm1)[j] - i(vrm2)[k] - i(vrm2)[j])/1e3
let r_fast = 0.2/abs(i(vrf1)[k] + i(vrf1)[j] - i(vrf2)[k] - i(vrf2)[j])/1e3
let r_slow = 0.2/abs(i(vrs1)[k] + i(vrs1)[j] - i(vrs2)[k] - i(vrs2)[j])/1e3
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
  echo "tap_mid_drop_v = $&mid_drop"
  echo "tap_fast_drop_v = $&fast_drop"
  echo "tap_slow_drop_v = $&slow_drop"
  echo "tap_mid_drop_low_v = $&mid_drop_lo"
  echo "tap_fast_drop_low_v = $&fast_drop_lo"
  echo "tap_slow_drop_low_v = $&slow_drop_lo"
  echo "tap_mid_drop_high_v = $&mid_drop_hi"
  echo "tap_fast_drop_high_v = $&fast_drop_hi"
  echo "tap_slow_drop_high_v = $&slow_drop_hi"
  echo "tap_spread_mv = $&spread_mv"
  echo "tap_error_mv = $&error_mv"
  echo "settle_ns = $&settle_ns"
  echo "thevenin_kohm = $&thevenin"
  echo "off_current_na = $off_current"
else
  echo "error: preset edge or settling not found, or taps out of order"
end
.endc
.end
