phases: eight phase outputs near 800 MHz, spacing and duty cycle
.include $ROOT/benches/window.inc

vdd vdd 0 {vdd}
vss vss 0 0

* window edges as node voltages, read once by the control section
vwin_slow win_slow 0 {win_slow}
vwin_mid win_mid 0 {win_mid}
vwin_fast win_fast 0 {win_fast}

* control voltage where the loop capacitor would be, band 0 at mid-window to begin with
vc vc_src 0 pwl(0 {vdd - win_mid} 1n {vdd - win_mid})
rc vc_src vctrl 1k
cc vctrl vss 1p
xbias vctrl vdd vbp vbn vdd vss bias_gen

* band code
vb2 b2x 0 pwl(0 0 1n 0)
vb1 b1x 0 pwl(0 0 1n 0)
vb0 b0x 0 pwl(0 0 1n 0)
rb2 b2x b2 1k
rb1 b1x b1 1k
rb0 b0x b0 1k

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

.options klu

.control
set num_threads=1
set target = 800e6
set kept = 2
let tstep = 0.02 / $target
set tstep = "$&tstep"
* The measurement takes 150 steps a cycle. Against 200 steps the spacing moved by 0.07 ps
* at most over the 20 samples at tt, no more than the placement of the step grid alone moves
* the interpolated edges, and the duty cycle by under 0.01 %.
let tfine = 0.00667 / $target
set tfine = "$&tfine"

* Each probe point is read over the last 4 ns of its 8 ns. The climb through the bands runs
* on in one transient, paused at every point, but the second vctrl point starts a transient
* of its own from the operating point: a vctrl step in a running ring takes 10 to 14 ns to
* settle, while from a fresh start the frequency read between 4 and 8 ns is within about
* 1 % of its later value.
set tprobe = 8e-9
set tread = 4e-9

* d(ln f)/d(vdd - vctrl) near 800 MHz, which only places the second vctrl point; the
* extracted ring gives about 1.5 at ss and 2.2 at tt and ff
let slope = 1.6

* The probe climbs from band 0 at mid-window while the band runs at or above the target, as
* the loop's search ends in the slowest band that still reaches it, then tries one vctrl
* in that band and takes vctrl for the target from the line through the two points. Its
* state lives in the const plot, because a transient's plot is destroyed once read.
let band = 0
let fmid = vector(8)
let dv_second = 0
let f_second = 0
let searching = 1
let step = 0
let starts = 0
save v(ph0) v(vdd) v(win_slow) v(win_mid) v(win_fast)
stop when time > $tprobe
tran $tstep 100e-9

while step < 9
  * The window is read from the probe's own first point. A separate op first would look
  * for the ring's balanced point, which fails to converge in some samples at ss.
  if step eq 0
    let vsup = v(vdd)[0]
    let vwin = v(win_slow)[0]
    set wslow = "$&vwin"
    let vwin = v(win_mid)[0]
    set wmid = "$&vwin"
    let vwin = v(win_fast)[0]
    set wfast = "$&vwin"
    let vh = vsup / 2
    set vh = "$&vh"
    set vsup = "$&vsup"
  end

  let npt = length(time)
  let tleft = time[0,npt-2]
  let a = v(ph0)[0,npt-2]
  let b = v(ph0)[1,npt-1]
  let rising = (a lt $vh) and (b ge $vh)
  let tcross = tleft + ($vh - a) / (b - a + 1e-9) * (time[1,npt-1] - tleft)
  let up = rising and (tleft gt time[npt-1] - $tread)
  let nup = mean(up) * length(up)
  * A ring that starts slowly gets up to two more probe lengths at its first point, so that
  * every sample that toggles at 8 ns keeps its figures (ss sample 12 had not started by then).
  if (nup < 2) and (step eq 0) and (starts lt 2)
    set probe_plot = $curplot
    let tend = time[npt-1] + $tprobe
    set tend = "$&tend"
    setplot const
    let starts = starts + 1
    delete all
    save v(ph0) v(vdd) v(win_slow) v(win_mid) v(win_fast)
    stop when time > $tend
    setplot $probe_plot
    resume
    continue
  end
  if nup < 2
    echo "error: ph0 does not toggle in probe step $&step"
    quit 1
  end
  let fread = (nup - 1) / (vecmax(up * tcross) - vecmin(up * tcross + (1 - up) * 1))
  set fread = "$&fread"
  let tend = time[npt-1] + $tprobe
  set tend = "$&tend"
  set probe_plot = $curplot
  setplot const

  if searching eq 0
    let f_second = $fread
    break
  end
  let fmid[band] = $fread
  let climbing = ($fread ge $target) and (band lt 7)
  if climbing
    let band = band + 1
  else
    if ($fread < $target) and (band > 0)
      let band = band - 1
    end
    let dv_second = $wmid + ln($target / fmid[band]) / slope
    if dv_second < $wslow
      let dv_second = $wslow
    end
    if dv_second > $wfast
      let dv_second = $wfast
    end
    let vcv = $vsup - dv_second
    set vcv = "$&vcv"
    alter @vc[pwl] = [ 0 $vcv 1e-9 $vcv ]
    let searching = 0
  end
  let b2v = floor(band / 4) * $vsup
  let b1v = floor((band - 4 * floor(band / 4)) / 2) * $vsup
  let b0v = (band - 2 * floor(band / 2)) * $vsup
  set b2v = "$&b2v"
  set b1v = "$&b1v"
  set b0v = "$&b0v"
  alter @vb2[pwl] = [ 0 $b2v 1e-9 $b2v ]
  alter @vb1[pwl] = [ 0 $b1v 1e-9 $b1v ]
  alter @vb0[pwl] = [ 0 $b0v 1e-9 $b0v ]
  delete all
  save v(ph0) v(vdd) v(win_slow) v(win_mid) v(win_fast)
  let step = step + 1
  if climbing
    stop when time > $tend
    setplot $probe_plot
    resume
  else
    destroy $probe_plot
    tran $tstep $tprobe
  end
end
if searching
  echo "error: the probe did not finish"
  quit 1
end

* vctrl for the target, from the mid-window point and the second point of the band
let fmid_band = fmid[band]
let dv = $wmid
if abs(dv_second - $wmid) > 1e-3
  let dv = $wmid + ($target - fmid_band) / (f_second - fmid_band) * (dv_second - $wmid)
end
if dv < $wslow
  let dv = $wslow
end
if dv > $wfast
  let dv = $wfast
end
let vcv = $vsup - dv
set band = "$&band"
set vcv = "$&vcv"
set fmid_band = "$&fmid_band"
set f_second = "$&f_second"
set dv_second = "$&dv_second"
destroy all
alter @vc[pwl] = [ 0 $vcv 1e-9 $vcv ]

* The measurement starts afresh so that no band-bank plate keeps the probe's charge. After
* its start the frequency drifts by a few tenths of a percent for about 12 cycles, and from
* the 8th cycle on the figures only wander by a few hundredths of a ps and of a percent
* around their later values. The divider on ph0 toggles once a cycle, so the cycles repeat
* in pairs, and 8 cycles are skipped and 2 kept.
let tsettle = 8 / $target
let tstop = tsettle + ($kept + 1.5) / $target
set tsettle = "$&tsettle"
set tstop = "$&tstop"
delete all
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
tran $tfine $tstop $tsettle
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
echo "band = $band"
echo "vctrl_v = $vcv"
let probe_mid_mhz = 1e-6 * $fmid_band
let probe_second_mhz = 1e-6 * $f_second
echo "probe_mid_mhz = $&probe_mid_mhz"
echo "probe_second_mhz = $&probe_second_mhz"
echo "probe_second_v = $dv_second"
.endc
.end
