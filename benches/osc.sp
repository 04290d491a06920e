osc: ring frequency, gain and response to vbp in every band
.include $ROOT/benches/window.inc

* bands osc_first to osc_last, each at osc_points control voltages from the fast window edge
* to the slow one, then the pass near 800 MHz when osc_gain is 1. osc_steps = 0 measures the
* free-running frequency alone, and osc_range = 1 measures band osc_first at the fast edge
* and band osc_last at the slow edge, nothing else.
.param osc_first = 0 osc_last = 7 osc_points = 2 osc_steps = 1 osc_range = 0 osc_gain = 1
* band and vdd - vctrl of the gain pass; a band of -1 takes the band run here whose 800 MHz
* crossing lies nearest mid-window
.param osc_gain_band = -1 osc_gain_dv = 0
* run lengths in periods of the frequency guess
.param osc_free = 6 osc_seg = 4.5

.param dv = {win_mid}
.param code2 = 0 code1 = 0 code0 = 0
.param tfree = 10n
.param tseg = 10n
.param istep = 40u

.options klu

vdd vdd 0 {vdd}
vss vss 0 0

* settings for the control section
.csparam vsup = {vdd} wslow = {win_slow} wmid = {win_mid} wfast = {win_fast} istep = {istep}
.csparam osc_first = {osc_first} osc_last = {osc_last} osc_points = {osc_points} osc_steps = {osc_steps}
.csparam osc_range = {osc_range} osc_gain = {osc_gain} osc_gain_band = {osc_gain_band} osc_gain_dv = {osc_gain_dv}
.csparam osc_free = {osc_free} osc_seg = {osc_seg}

* control voltage where the loop capacitor would be
vc vc_src 0 {vdd - dv}
rc vc_src vctrl 1k
cc vctrl vss 1p
xbias vctrl vdd vbp vbn vdd vss bias_gen

* proportional pump stand-in: none, then istep into vbp, then istep out of it.
* vctrl is held, so the bias amplifier holds vbn through both steps.
iprop vss vbp pwl(0 0 {tfree} 0 {tfree + 50p} {istep} {tfree + tseg} {istep} {tfree + tseg + 50p} {-istep})

* band code
vb2 b2x 0 {code2*vdd}
vb1 b1x 0 {code1*vdd}
vb0 b0x 0 {code0*vdd}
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

* tail current copy, drain held at the bias replica's tail voltage
etail tail_d 0 xbias.vt 0 1
vtail tail_d tail_m 0
xtail tail_m vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=3.58 ps=3.58 m=40

* unbalanced start so that the ring cannot rest at its balanced point
.ic v(xvco.s0p)={vdd} v(xvco.s0n)={vdd - win_slow}

.control
set num_threads=1
set vsup = "$&vsup"
set wslow = "$&wslow"
set wmid = "$&wmid"
set wfast = "$&wfast"
set istep = "$&istep"
let x = floor(osc_first + 0.5)
set first = "$&x"
let x = floor(osc_last + 0.5)
set last = "$&x"
let x = floor(osc_points + 0.5)
set npts = "$&x"
let x = floor(osc_steps + 0.5)
set steps = "$&x"
let x = floor(osc_range + 0.5)
set range = "$&x"
let x = floor(osc_gain + 0.5)
set gain = "$&x"
let x = floor(osc_gain_band + 0.5)
set gain_band = "$&x"
set gain_dv = "$&osc_gain_dv"
set nfree = "$&osc_free"
set nseg = "$&osc_seg"
save v(xvco.s0p) v(xvco.s0n) v(vbp) v(vbn) i(vtail)

set f_high = 0
set f_low = 0
set overlap_min = 1000
set tune_min = 1000
set slope_min = 1e9
set slope_max = -1e9
set sign_ok = 1
set best_dist = 1000
set band_800 = -1
set dv_800 = 0
set prev_lo = 0
set prev_hi = 0
set f_fast_last = 0
set f_fast_before = 0
set slow_ratio_last = 0
set f_range = 0
set i_range = 1
set failed = 0
set nbands = 0

if $npts < 2
  echo "error: osc_points must be at least 2"
  set failed = 1
end
if $range = 1
  set steps = 0
  set gain = 0
end
if $steps = 0
  set gain = 0
end
if $failed = 1
  set last = -1
  set gain = 0
end

* one transient a point: free run, then istep into vbp, then out of it.
* code 8 is the gain pass near 800 MHz
set code = $first
while $code < 9
  set run_band = 1
  if $code > $last
    set run_band = 0
  end
  if $range = 1
    if $code > $first
      if $code < $last
        set run_band = 0
      end
    end
  end
  if $code = 8
    set run_band = 0
    if $gain = 1
      set run_band = 1
      if $gain_band >= 0
        set band_800 = $gain_band
        set dv_800 = $gain_dv
      end
      if $band_800 < 0
        echo "error: no band crosses 800 MHz in the window"
        set failed = 1
        set run_band = 0
      end
    end
  end
  if $run_band = 0
    let cn = $code + 1
    set code = "$&cn"
    continue
  end
  if $code = 8
    set bcode = $band_800
  else
    set bcode = $code
  end
  * sources are altered in place, so the deck is parsed once
  let c2 = floor($bcode/4)
  let c1 = floor(($bcode - 4*c2)/2)
  let c0 = $bcode - 4*c2 - 2*c1
  let v2 = c2*$vsup
  let v1 = c1*$vsup
  let v0 = c0*$vsup
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  set fmax = 0
  set fmin = 1e12
  set f_prev = 0
  set i_prev = 0

  set kfirst = 0
  let x = $npts - 1
  set klast = "$&x"
  if $code = 8
    set klast = 1
  end
  if $range = 1
    if $code = $first
      set klast = 0
    else
      set kfirst = $klast
    end
  end
  set k = $kfirst
  while $k <= $klast
    if $code < 8
      let d = $wfast - $k*($wfast - $wslow)/($npts - 1)
    else
      let d = $dv_800 - 0.03 + $k*0.06
    end
    set d = "$&d"
    let vcs = $vsup - $d
    alter vc dc = $&vcs

    * the tail current of this point, for the figures and for the next guess
    op
    let it = i(vtail)
    set it = "$&it"

    * frequency guess, low rather than high: a guess above the ring is retried at a
    * fraction of itself, which costs more than a few spare periods. The first point of a
    * band that runs alone scales with the tail current and falls by 1/(1 + 0.2 band).
    if $code = 8
      if $k = 0
        let fe = 0.85*800e6
      else
        let fe = 0.95*$f_prev*exp(0.7*ln($it/$i_prev))
      end
    else
      set alone = $range
      if $f_fast_last = 0
        set alone = 1
      end
      if $k = $kfirst
        if $alone = 1
          let fe = 0.75e9*$it/1e-3/(1 + 0.2*$code)
          * the last band of a range run starts at the slow edge, where the current alone
          * guesses too low, so it scales from the first band's point instead
          if $range = 1
            if $code > $first
              let fe = 0.9*$f_range*exp(0.7*ln($it/$i_range))/(1 + 0.2*($code - $first))
            end
          end
        else
          if $f_fast_before = 0
            let fe = 0.68*$f_fast_last
          else
            let fe = 0.97*$f_fast_last*$f_fast_last/$f_fast_before
          end
        end
      else
        if $slow_ratio_last = 0
          let fe = 0.9*$f_prev*exp(0.7*ln($it/$i_prev))
        else
          let fe = 0.9*$f_prev*$slow_ratio_last
        end
      end
    end
    if fe le 0
      let fe = 1e8
    end
    set fe = "$&fe"

    set ok = 0
    set tries = 0
    while $ok = 0
      if $tries > 2
        break
      end
      * osc_free periods of free run, then osc_seg after each step of istep
      let tfr = $nfree/$fe
      let ts = $nseg/$fe
      let tstep = 1/$fe/50
      if $steps = 1
        let tstop = tfr + 2*ts
      else
        let tstop = tfr
      end
      let p1 = tfr + 50p
      let p2 = tfr + ts
      let p3 = tfr + ts + 50p
      let ineg = -$istep
      set tfr = "$&tfr"
      set ts = "$&ts"
      set tstep = "$&tstep"
      set tstop = "$&tstop"
      alter @iprop[pwl] = [ 0 0 $tfr 0 $&p1 $istep $&p2 $istep $&p3 $&ineg ]
      tran $tstep $tstop 0 $tstep
      * a failed measure keeps its old value, so each one starts out of range
      let a0 = -1
      let b0 = 1
      let n0 = 1
      let a1 = -1
      let b1 = 1
      let n1 = 1
      let a2 = -1
      let b2 = 1
      let n2 = 1
      let ta = 0.3*$tfr
      let tb = $tfr
      let tc = $tfr + 0.3*$ts
      let tdd = $tfr + $ts
      let te = $tfr + 1.3*$ts
      let tf = $tfr + 2*$ts
      set ta = "$&ta"
      set tb = "$&tb"
      set tc = "$&tc"
      set tdd = "$&tdd"
      set te = "$&te"
      set tf = "$&tf"
      meas tran a0 when v(xvco.s0p)=v(xvco.s0n) rise=1 from=$ta
      meas tran b0 when v(xvco.s0p)=v(xvco.s0n) rise=last from=$ta to=$tb
      meas tran n0 when v(xvco.s0p)=v(xvco.s0n) rise=4 from=$ta
      let good = (a0 gt $ta) * (b0 lt $tb) * (n0 lt $tb)
      if $steps = 1
        meas tran a1 when v(xvco.s0p)=v(xvco.s0n) rise=1 from=$tc
        meas tran b1 when v(xvco.s0p)=v(xvco.s0n) rise=last from=$tc to=$tdd
        meas tran n1 when v(xvco.s0p)=v(xvco.s0n) rise=3 from=$tc
        meas tran a2 when v(xvco.s0p)=v(xvco.s0n) rise=1 from=$te
        meas tran b2 when v(xvco.s0p)=v(xvco.s0n) rise=last from=$te to=$tf
        meas tran n2 when v(xvco.s0p)=v(xvco.s0n) rise=3 from=$te
        meas tran vbp1 avg v(vbp) from=$tc to=$tdd
        meas tran vbp2 avg v(vbp) from=$te to=$tf
        meas tran vbn1 avg v(vbn) from=$tc to=$tdd
        meas tran vbn2 avg v(vbn) from=$te to=$tf
        let good = good * (a1 gt $tc) * (b1 lt $tdd) * (n1 lt $tdd) * (a2 gt $te) * (b2 lt $tf) * (n2 lt $tf)
      end
      if good > 0.5
        set ok = 1
      else
        echo "retry band $bcode at vdd - vctrl = $d: guess $fe Hz too high"
        let fe2 = $fe/2.5
        set fe = "$&fe2"
      end
      let tr = $tries + 1
      set tries = "$&tr"
    end
    if $ok = 0
      set failed = 1
      echo "no oscillation in band $bcode at vdd - vctrl = $d"
      let f0 = 0
      let f1 = 0
      let f2 = 0
      let sl = 0
    else
      let f0 = floor((b0 - a0)/(n0 - a0)*3 + 0.5)/(b0 - a0)
      if $steps = 1
        let f1 = floor((b1 - a1)/(n1 - a1)*2 + 0.5)/(b1 - a1)
        let f2 = floor((b2 - a2)/(n2 - a2)*2 + 0.5)/(b2 - a2)
        let sl = (f1 - f2)/(vbp1 - vbp2)
      end
    end
    set f = "$&f0"
    let fm = f0/1e6
    let ia = $it*1e6
    if $steps = 0
      echo "band $bcode vdd-vctrl $d f_mhz $&fm i_tail_ua $&ia"
    else
      let slm = sl/1e6
      let dvb = (vbp1 - vbp2)*1e3
      let dvn = (vbn1 - vbn2)*1e3
      let stp = (f1 - f2)/(2*$istep)/1e12
      if $code < 8
        echo "band $bcode vdd-vctrl $d f_mhz $&fm i_tail_ua $&ia dfdvbp_mhz_per_v $&slm vbp_step_mv $&dvb vbn_step_mv $&dvn"
        let cl = -sl/1e6
        if cl < $slope_min
          set slope_min = "$&cl"
        end
        if cl > $slope_max
          set slope_max = "$&cl"
        end
        if sl ge 0
          set sign_ok = 0
        end
      else
        echo "gain point band $bcode vdd-vctrl $d f_mhz $&fm i_tail_ua $&ia dfdvbp_mhz_per_v $&slm step_mhz_per_ua $&stp"
        if $k = 0
          set f_gain_lo = $f
          set i_gain_lo = "$&ia"
          set step_gain_lo = "$&stp"
          set slope_gain_lo = "$&slm"
        else
          set f_gain_hi = $f
          let i8 = ($i_gain_lo + ia)/2
          let st8 = ($step_gain_lo + stp)/2
          let sl8 = ($slope_gain_lo + slm)/2
          set i_tail_800 = "$&i8"
          set step_800 = "$&st8"
          set slope_800 = "$&sl8"
        end
      end
    end
    if $code < 8
      if $f > $fmax
        set fmax = $f
      end
      if $f < $fmin
        set fmin = $f
      end
    end

    * 800 MHz crossing, interpolated between this point and the previous one
    if $code < 8
      if $f_prev > 0
        if $f_prev >= 800e6
          if $f < 800e6
            let dx = $d + ($dv_prev - $d)*(800e6 - $f)/($f_prev - $f)
            let dist = abs(dx - $wmid)
            if dist < $best_dist
              set best_dist = "$&dist"
              set dx = "$&dx"
              set dv_800 = $dx
              set band_800 = $bcode
            end
          end
        end
      end
    end

    * what the next guesses start from
    if $code = $first
      set f_range = $f
      set i_range = $it
    end
    if $code < 8
      if $f > 0
        if $k = 0
          set f_fast_before = $f_fast_last
          set f_fast_last = $f
        else
          if $k = 1
            if $f_prev > 0
              let sr = $f/$f_prev
              set slow_ratio_last = "$&sr"
            end
          end
        end
      end
    end
    set f_prev = $f
    set dv_prev = $d
    set i_prev = $it
    destroy all
    let kn = $k + 1
    set k = "$&kn"
  end

  * per-band figures
  if $code < 8
    if $range = 0
      let lo = $fmin/1e6
      let hi = $fmax/1e6
      echo "f{$code}_lo_mhz = $&lo"
      echo "f{$code}_hi_mhz = $&hi"
      let ratio = $fmax/$fmin
      echo "tune_ratio_b{$code} = $&ratio"
      if ratio < $tune_min
        set tune_min = "$&ratio"
      end
      if $nbands > 0
        let span = hi - lo
        let span_prev = $prev_hi - $prev_lo
        if span_prev < span
          let span = span_prev
        end
        let ov = 100*(hi - $prev_lo)/span
        if ov < $overlap_min
          set overlap_min = "$&ov"
        end
      end
      set prev_lo = "$&lo"
      set prev_hi = "$&hi"
    end
    if $code = 0
      let hi = $fmax/1e6
      set f_high = "$&hi"
    end
    if $code = 7
      let lo = $fmin/1e6
      set f_low = "$&lo"
    end
    let nb = $nbands + 1
    set nbands = "$&nb"
  end
  let cn = $code + 1
  set code = "$&cn"
end

* figures of the bands run here: the range figures need band 0 and band 7, the overlap two
* adjacent bands, and the gain figures the pass near 800 MHz
if $first = 0
  echo "f_high_mhz = $f_high"
end
if $last = 7
  echo "f_low_mhz = $f_low"
end
if $range = 0
  if $nbands > 1
    echo "overlap_min_pct = $overlap_min"
  end
  if $nbands > 0
    echo "tune_min_ratio = $tune_min"
  end
end
if $steps = 1
  if $nbands > 0
    echo "vbp_sign_ok = $sign_ok"
    echo "dfdvbp_min_mhz_per_v = $slope_min"
    echo "dfdvbp_max_mhz_per_v = $slope_max"
  end
  echo "band_800 = $band_800"
  echo "dv_800_v = $dv_800"
  if $gain = 1
    let v800 = $vsup - $dv_800
    echo "vctrl_800_v = $&v800"
    let kv = ($f_gain_hi - $f_gain_lo)/0.06/1e6
    echo "kv_800_mhz_per_v = $&kv"
    echo "i_tail_800_ua = $i_tail_800"
    echo "prop_step_800_mhz_per_ua = $step_800"
    echo "dfdvbp_800_mhz_per_v = $slope_800"
  end
end
echo "osc_failures = $failed"
.endc
.end
