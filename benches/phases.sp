phases: eight phase outputs near 800 MHz, spacing and duty cycle
.include $ROOT/benches/window.inc

.param vprobe = {(win_slow + win_mid) / 2}
.param tstep1 = 40n
.param tstep2 = 70n
.param tprobe = 100n

vdd vdd 0 {vdd}
vss vss 0 0

* window edges as node voltages, read once by the control section
vwin_slow win_slow 0 {win_slow}
vwin_mid win_mid 0 {win_mid}
vwin_fast win_fast 0 {win_fast}
vwin_probe win_probe 0 {vprobe}
vstep1 step1 0 {tstep1}
vstep2 step2 0 {tstep2}
vprobe_stop probe_stop 0 {tprobe}

* probe: band 0 halfway to the slow edge, band 0 at mid-window, band 7 at mid-window
vc vc_src 0 pwl(0 {vdd - vprobe} {tstep1} {vdd - vprobe} {tstep1 + 1n} {vdd - win_mid})
rc vc_src vctrl 1k
cc vctrl vss 1p
xbias vctrl vdd vbp vbn vdd vss bias_gen

vb2 b2 0 pwl(0 0 {tstep2} 0 {tstep2 + 1n} {vdd})
vb1 b1 0 pwl(0 0 {tstep2} 0 {tstep2 + 1n} {vdd})
vb0 b0 0 pwl(0 0 {tstep2} 0 {tstep2 + 1n} {vdd})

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
set ncyc = 16
op
set vsup = "$&v(vdd)"
set wslow = "$&v(win_slow)"
set wmid = "$&v(win_mid)"
set wfast = "$&v(win_fast)"
set wprobe = "$&v(win_probe)"
set t1 = "$&v(step1)"
set t2 = "$&v(step2)"
set t3 = "$&v(probe_stop)"
destroy all
let vh = $vsup / 2
set vh = "$&vh"
let tstep = 0.02 / $target
set tstep = "$&tstep"
let tfine = 0.005 / $target
set tfine = "$&tfine"

* probe, one transient with three steps; each step's frequency is read over its second half
tran $tstep $t3
let npt = length(time)
let tleft = time[0,npt-2]
let a = v(ph0)[0,npt-2]
let b = v(ph0)[1,npt-1]
let rising = (a lt $vh) and (b ge $vh)
let tcross = tleft + ($vh - a) / (b - a + 1e-9) * (time[1,npt-1] - tleft)
let starts = vector(3)
let stops = vector(3)
let starts[0] = $t1 / 2
let stops[0] = $t1
let starts[1] = ($t1 + $t2) / 2
let stops[1] = $t2
let starts[2] = ($t2 + $t3) / 2
let stops[2] = $t3
let fprobe = vector(3)
let k = 0
while k < 3
  let up = rising and (tleft gt starts[k]) and (tleft lt stops[k])
  let nup = mean(up) * length(up)
  if nup < 3
    echo "error: ph0 does not toggle in probe step $&k"
    quit 1
  end
  let fprobe[k] = (nup - 1) / (vecmax(up * tcross) - vecmin(up * tcross + (1 - up) * 1))
  let k = k + 1
end
let f0_probe = fprobe[0]
let f0_mid = fprobe[1]
let f7_mid = fprobe[2]
set f0_probe = "$&f0_probe"
set f0_mid = "$&f0_mid"
set f7_mid = "$&f7_mid"
destroy all

* The period grows with the band code by the same fraction at every vdd - vctrl,
* and band 0's frequency is taken as linear in vdd - vctrl through the two probe points.
let ratio = ($f0_mid / $f7_mid - 1) / 7
let band = 0
let trial = 1
while trial <= 7
  if $f0_mid / (1 + trial * ratio) >= $target
    let band = trial
  end
  let trial = trial + 1
end
let fneed = $target * (1 + band * ratio)
let dv = $wprobe + (fneed - $f0_probe) / ($f0_mid - $f0_probe) * ($wmid - $wprobe)
if dv < $wslow
  let dv = $wslow
end
if dv > $wfast
  let dv = $wfast
end
let vcv = $vsup - dv
let b2v = floor(band / 4) * $vsup
let b1v = floor((band - 4 * floor(band / 4)) / 2) * $vsup
let b0v = (band - 2 * floor(band / 2)) * $vsup
set band = "$&band"
set vcv = "$&vcv"
set b2v = "$&b2v"
set b1v = "$&b1v"
set b0v = "$&b0v"
alter @vc[pwl] = [ 0 $vcv 1e-9 $vcv ]
alter @vb2[pwl] = [ 0 $b2v 1e-9 $b2v ]
alter @vb1[pwl] = [ 0 $b1v 1e-9 $b1v ]
alter @vb0[pwl] = [ 0 $b0v 1e-9 $b0v ]

* measurement: settle 12 cycles, then keep the rest for the post script
let tsettle = 12 / $target
let tstop = tsettle + ($ncyc + 2) / $target
set tsettle = "$&tsettle"
set tstop = "$&tstop"
tran $tfine $tstop $tsettle
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
echo "band = $band"
echo "vctrl_v = $vcv"
let probe_band0_low_mhz = 1e-6 * $f0_probe
let probe_band0_mid_mhz = 1e-6 * $f0_mid
let probe_band7_mid_mhz = 1e-6 * $f7_mid
echo "probe_band0_low_mhz = $&probe_band0_low_mhz"
echo "probe_band0_mid_mhz = $&probe_band0_mid_mhz"
echo "probe_band7_mid_mhz = $&probe_band7_mid_mhz"
.endc
.end
