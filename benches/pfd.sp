pfd: reset pulse width and phase characteristic
.include $ROOT/benches/window.inc
.include $ROOT/spice/pumps.inc

.param offset = 0
.param period = 20n
.param start = 4n

vdd vdd 0 {vdd}

* ref leads fb by offset
vref ref_src ref_sync pulse(0 {vdd} {start - offset/2} 80p 80p {period/2} {period})
vfb fb_src fb_sync pulse(0 {vdd} {start + offset/2} 80p 80p {period/2} {period})

* three ref edges and then one fb edge leave the pfd idle before the first cycle. The
* operating point is the metastable one (up and dn high, reset half way), and the
* first edge out of it can leave either flip-flop set.
vref_sync ref_sync 0 pwl(0 0 0.2n 0 0.28n {vdd} 0.4n {vdd} 0.48n 0 0.8n 0 0.88n {vdd} 1.0n {vdd} 1.08n 0 1.4n 0 1.48n {vdd} 1.6n {vdd} 1.68n 0)
vfb_sync fb_sync 0 pwl(0 0 2.0n 0 2.08n {vdd} 2.2n {vdd} 2.28n 0)
rref ref_src ref 50
rfb fb_src fb 50

xpfd ref fb up upb dn dnb vdd 0 pfd

* main and proportional pumps as in the loop
vwin vdd vctrl {win_mid}
ven en 0 {vdd}
xbias vctrl en vbp vbn vdd 0 bias_gen
xmain up upb dn dnb en vbn vctrl vdd 0 charge_pump m={pump_main_m}
xprop up upb dn dnb en vbn vbp vdd 0 charge_pump m={pump_prop_m}
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

.options klu
.save v(up) v(dn) v(vdd)

.control
set num_threads=1
let offsets = vector(19)
let offsets[0] = 0
let offsets[1] = 1p
let offsets[2] = -1p
let offsets[3] = 2p
let offsets[4] = -2p
let offsets[5] = 5p
let offsets[6] = -5p
let offsets[7] = 10p
let offsets[8] = -10p
let offsets[9] = 20p
let offsets[10] = -20p
let offsets[11] = 50p
let offsets[12] = -50p
let offsets[13] = 100p
let offsets[14] = -100p
let offsets[15] = 500p
let offsets[16] = -500p
let offsets[17] = 2n
let offsets[18] = -2n
let net = vector(19)
let average = vector(19)
let min_pulse_ps = -1
let failures = 0

let i = 0
while i lt 19
  let phase = offsets[i]
  alterparam offset = $&phase
  reset
  tran 1p 28.5n 0 10p
  let vmid = v(vdd)[0]/2
  let vfull = v(vdd)[0]

  * second cycle only
  let up_area = -1
  let dn_area = -1
  meas tran up_area integ v(up) from=21.5n to=28.5n
  meas tran dn_area integ v(dn) from=21.5n to=28.5n
  if up_area lt 0
    let failures = failures + 1
  end
  if dn_area lt 0
    let failures = failures + 1
  end
  let net[i] = (up_area - dn_area)/vfull
  let average[i] = (up_area - dn_area)/20n

  if i eq 0
    let up_rise = -1
    let up_fall = -1
    let dn_rise = -1
    let dn_fall = -1
    meas tran up_rise when v(up)=$&vmid rise=1 from=21.5n
    meas tran up_fall when v(up)=$&vmid fall=1 from=21.5n
    meas tran dn_rise when v(dn)=$&vmid rise=1 from=21.5n
    meas tran dn_fall when v(dn)=$&vmid fall=1 from=21.5n
    if up_fall lt up_rise
      let failures = failures + 1
    end
    if dn_fall lt dn_rise
      let failures = failures + 1
    end
    let up_width = (up_fall - up_rise)*1e12
    let dn_width = (dn_fall - dn_rise)*1e12
    let min_pulse_ps = up_width
    if dn_width lt up_width
      let min_pulse_ps = dn_width
    end
  end
  destroy tran1
  let i = i + 1
end

* dead zone: the smallest offset from which every larger one moves the net pulse the right way by at least half
let worst = 0
let i = 1
while i lt 19
  let change = net[i] - net[0]
  let wanted = offsets[i]
  if change*wanted lt 0.5*wanted*wanted
    if abs(wanted) gt worst
      let worst = abs(wanted)
    end
  end
  let i = i + 1
end
let dead_zone_ps = 1e9
let i = 1
while i lt 19
  let size = abs(offsets[i])
  if size gt worst
    if size*1e12 lt dead_zone_ps
      let dead_zone_ps = size*1e12
    end
  end
  let i = i + 1
end
let slope = average[17] - average[18]
let gain_sign = (slope gt 0) - (slope lt 0)
let gain_ratio = (net[17] - net[18])/(offsets[17] - offsets[18])
let static_offset_ps = net[0]*1e12
let net_2ns_ps = net[17]*1e12
let net_minus_2ns_ps = net[18]*1e12

echo "min_pulse_ps = $&min_pulse_ps"
echo "gain_sign = $&gain_sign"
echo "gain_ratio = $&gain_ratio"
echo "dead_zone_ps = $&dead_zone_ps"
echo "static_offset_ps = $&static_offset_ps"
echo "net_2ns_ps = $&net_2ns_ps"
echo "net_minus_2ns_ps = $&net_minus_2ns_ps"
echo "failures = $&failures"
.endc
.end
