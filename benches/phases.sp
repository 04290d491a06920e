phases: eight phase outputs at 800 MHz, spacing and duty cycle
.include $ROOT/spice/vco.sp
.include $ROOT/benches/window.inc

vdd vdd 0 {vdd}
vss vss 0 0

* window edges as node voltages, read once by the control section
vwin_slow win_slow 0 {win_slow}
vwin_mid win_mid 0 {win_mid}
vwin_fast win_fast 0 {win_fast}

* control voltage stands in for the loop filter
vc vc_src 0 {vdd - win_mid}
rc vc_src vctrl 1k
cc vctrl vss 1p
xbias vctrl vdd vbp vbn vdd vss bias_gen

vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xvco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd vss vco
xdiv div_in div_q vdd vss div2

* lane loads
cl0 ph0 vss 50f
cl1 ph1 vss 50f
cl2 ph2 vss 50f
cl3 ph3 vss 50f
cl4 ph4 vss 50f
cl5 ph5 vss 50f
cl6 ph6 vss 50f
cl7 ph7 vss 50f

* Every ring node starts at mid-swing and s0 alone carries a 20 mV kick. A large imbalance at
* the operating point is stored on the band-bank plates behind open switches, which float, and
* skews phases 4 to 7 by about 3 ps for the whole run.
.ic v(xvco.s0p)={vdd - win_mid / 2 + 0.01} v(xvco.s0n)={vdd - win_mid / 2 - 0.01}
+ v(xvco.s1p)={vdd - win_mid / 2} v(xvco.s1n)={vdd - win_mid / 2}
+ v(xvco.s2p)={vdd - win_mid / 2} v(xvco.s2n)={vdd - win_mid / 2}
+ v(xvco.s3p)={vdd - win_mid / 2} v(xvco.s3n)={vdd - win_mid / 2}

.control
set num_threads=1
set target = 800e6
set ncyc = 24
op
set vsup = "$&v(vdd)"
set wslow = "$&v(win_slow)"
set wmid = "$&v(win_mid)"
set wfast = "$&v(win_fast)"
destroy all
let vh = $vsup / 2
set vh = "$&vh"
let tprobe = 24 / $target
set tprobe = "$&tprobe"
let tstep = 0.01 / $target
set tstep = "$&tstep"
let tfine = 0.005 / $target
set tfine = "$&tfine"

* band search at mid-window, keeping the slowest band that still reaches the target
let band = 0
let bit = 4
while bit >= 1
  let trial = band + bit
  let b2v = floor(trial / 4) * $vsup
  let b1v = floor((trial - 4 * floor(trial / 4)) / 2) * $vsup
  let b0v = (trial - 2 * floor(trial / 2)) * $vsup
  let vcv = $vsup - $wmid
  alter vb2 dc = b2v
  alter vb1 dc = b1v
  alter vb0 dc = b0v
  alter vc dc = vcv
  tran $tstep $tprobe
  let npt = length(time)
  let tleft = time[0,npt-2]
  let a = v(ph0)[0,npt-2]
  let b = v(ph0)[1,npt-1]
  let up = (a lt $vh) and (b ge $vh) and (tleft gt $tprobe / 2)
  let tcross = tleft + ($vh - a) / (b - a + 1e-9) * (time[1,npt-1] - tleft)
  let nup = mean(up) * length(up)
  let fp = 0
  if nup >= 3
    let fp = (nup - 1) / (vecmax(up * tcross) - vecmin(up * tcross + (1 - up) * 1))
  end
  set fp = "$&fp"
  destroy all
  if $fp >= $target
    let band = trial
  end
  let bit = floor(bit / 2)
end
let b2v = floor(band / 4) * $vsup
let b1v = floor((band - 4 * floor(band / 4)) / 2) * $vsup
let b0v = (band - 2 * floor(band / 2)) * $vsup
alter vb2 dc = b2v
alter vb1 dc = b1v
alter vb0 dc = b0v
set band = "$&band"

* bisection of vdd - vctrl over the window
let lo = $wslow
let hi = $wfast
let count = 0
while count < 9
  let dv = (lo + hi) / 2
  let vcv = $vsup - dv
  alter vc dc = vcv
  tran $tstep $tprobe
  let npt = length(time)
  let tleft = time[0,npt-2]
  let a = v(ph0)[0,npt-2]
  let b = v(ph0)[1,npt-1]
  let up = (a lt $vh) and (b ge $vh) and (tleft gt $tprobe / 2)
  let tcross = tleft + ($vh - a) / (b - a + 1e-9) * (time[1,npt-1] - tleft)
  let nup = mean(up) * length(up)
  let fp = 0
  if nup >= 3
    let fp = (nup - 1) / (vecmax(up * tcross) - vecmin(up * tcross + (1 - up) * 1))
  end
  set fp = "$&fp"
  destroy all
  if $fp < $target
    let lo = dv
  else
    let hi = dv
  end
  let count = count + 1
end
let dv = (lo + hi) / 2
let vcv = $vsup - dv
alter vc dc = vcv
set vctrl = "$&vcv"

* final run: settle, then measure over the cycle count
let tsettle = 12 / $target
let tstop = tsettle + ($ncyc + 3) / $target
set tsettle = "$&tsettle"
set tstop = "$&tstop"
tran $tfine $tstop
let npt = length(time)
let tleft = time[0,npt-2]
let dt = time[1,npt-1] - tleft
let a = v(ph0)[0,npt-2]
let b = v(ph0)[1,npt-1]
let up = (a lt $vh) and (b ge $vh) and (tleft gt $tsettle)
let tcross = tleft + ($vh - a) / (b - a + 1e-9) * dt
let nup = mean(up) * length(up)
if nup < $ncyc + 1
  echo "error: ph0 does not toggle"
  quit 1
end
let t0 = vecmin(up * tcross + (1 - up) * 1)
let t1 = vecmax(up * tcross)
let period = (t1 - t0) / (nup - 1)
let wstart = t0 - period / 16
let wstop = wstart + $ncyc * period
let inwin = (tleft ge wstart) and (tleft lt wstop)

* mean edge times of each phase over the window
let trise = vector(8)
let duty = vector(8)
let k = 0
foreach ph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
  let a = v($ph)[0,npt-2]
  let b = v($ph)[1,npt-1]
  let tcross = tleft + ($vh - a) / (b - a + 1e-9) * dt
  let up = (a lt $vh) and (b ge $vh) and inwin
  let down = (a ge $vh) and (b lt $vh) and inwin
  if abs(mean(up) * length(up) - $ncyc) gt 0.5 or abs(mean(down) * length(down) - $ncyc) gt 0.5
    echo "error: $ph edge count differs from the cycle count"
    quit 1
  end
  let rise_t = mean(up * tcross) * length(up) / $ncyc
  let fall_t = mean(down * tcross) * length(down) / $ncyc
  let high = fall_t - rise_t
  if high < 0
    let high = high + period
  end
  let trise[k] = rise_t
  let duty[k] = 100 * high / period
  let k = k + 1
end

* adjacent spacing against one eighth of the period
let spacing = vector(8)
let i = 0
while i < 7
  let spacing[i] = trise[i+1] - trise[i]
  let i = i + 1
end
let spacing[7] = trise[0] + period - trise[7]
let serr = abs(spacing - period / 8)
let spacing_error_ps = 1e12 * vecmax(serr)
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let f_mhz = 1e-6 / period

* a band edge that misses the target would measure another frequency
if abs(f_mhz * 1e6 / $target - 1) gt 0.02
  echo "error: the band search did not reach the target frequency"
  quit 1
end
echo "band = $band"
echo "vctrl_v = $vctrl"
echo "f_mhz = $&f_mhz"
echo "spacing_error_ps = $&spacing_error_ps"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
.endc
.end
