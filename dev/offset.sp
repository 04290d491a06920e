offset: net charge of the pumps per reference cycle with ref and fb coincident, across the control window
.include $ROOT/spice/pumps.inc

.param vhold = 0.76
.param period = 20n
.param first = 25n
.param late = 100p
.csparam vfull = {vdd}

vdd vdd 0 {vdd}

* ref through 50 ohm, fb through 200 ohm as the divider's output, 100 ps edges; three cycles
* with the edges coincident and two with fb late by {late}
vref ref_source 0 pulse(0 {vdd} {first - 50p} 100p 100p {period/2 - 100p} {period})
rref ref_source ref 50
vfb fb_source 0 pwl(0 0 {first - 50p} 0 {first + 50p} {vdd} {first + period/2 - 50p} {vdd} {first + period/2 + 50p} 0
+ {first + period - 50p} 0 {first + period + 50p} {vdd} {first + 1.5*period - 50p} {vdd} {first + 1.5*period + 50p} 0
+ {first + 2*period - 50p} 0 {first + 2*period + 50p} {vdd} {first + 2.5*period - 50p} {vdd} {first + 2.5*period + 50p} 0
+ {first + 3*period + late - 50p} 0 {first + 3*period + late + 50p} {vdd} {first + 3.5*period - 50p} {vdd} {first + 3.5*period + 50p} 0
+ {first + 4*period + late - 50p} 0 {first + 4*period + late + 50p} {vdd} {first + 4.5*period - 50p} {vdd} {first + 4.5*period + 50p} 0)
rfb fb_source fb 200
cw_fb fb 0 8f

xpfd ref fb up upb dn dnb vdd 0 pfd
ven en 0 {vdd}
xpump_main up upb dn dnb en vbn main_out vdd 0 charge_pump m={pump_main_m}
vmain main_out vctrl 0
xpump_prop up upb dn dnb en vbn prop_out vdd 0 charge_pump m={pump_prop_m}
vprop prop_out vbp 0

* vctrl held by a source, so each cycle starts from the same point
vpreset pre 0 0
vtap tap 0 0
xfilter vctrl pre tap tap vdd 0 loop_filter
vctrl vctrl 0 {vhold}
xbias vctrl en vbp vbn vdd 0 bias_gen

* wire loads as in pll, and the extracted ring's gate load at its 800 MHz point at tt (ac,
* 303 and 970 fF; ss and ff are within 8 %)
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_vbp vbp 0 20f
cw_vbn vbn 0 20f
cring_vbp vbp 0 303f
cring_vbn vbn 0 970f

.options klu

.control
set num_threads=1

* vdd - vctrl across the window, with the 800 MHz points of the extracted vco at tt, ss and ff
let drops = vector(5)
let drops[0] = 0.9
let drops[1] = 1.003
let drops[2] = 1.038
let drops[3] = 1.142
let drops[4] = 1.2
let i = 0
while i lt 5
  let level = vfull - drops[i]
  alterparam vhold = $&level
  reset

  * the net charge is the difference of edge currents near 20 uA, so the step is 5 ps; at
  * 20 ps it read 0.908 against 1.007 fC at tt and vdd - vctrl = 1.038 V
  tran 5p 123n 0 5p

  * the third cycle with the edges coincident and the last with fb late
  let q_main = -1
  let q_late = -1
  let q_prop = -1
  meas tran q_main integ i(vmain) from=63n to=83n
  meas tran q_late integ i(vmain) from=103n to=123n
  meas tran q_prop integ i(vprop) from=63n to=83n
  let failed = (q_main eq -1) + (q_late eq -1) + (q_prop eq -1)
  let mv = floor(1000*drops[i] + 0.5)
  if failed gt 0
    echo "error: a charge measure failed at vdd - vctrl = $&mv mV"
  else

    * static phase error that balances the main pump's charge, fb lagging when positive
    let main_fc = q_main*1e15
    let prop_fc = q_prop*1e15
    let error_ps = 100*q_main/(q_main - q_late)
    echo "main_fc_$&mv = $&main_fc"
    echo "prop_fc_$&mv = $&prop_fc"
    echo "error_ps_$&mv = $&error_ps"
  end
  let i = i + 1
end
.endc
.end
