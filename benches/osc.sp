osc: ring frequency, gain and response to vbp in every band
.include $ROOT/benches/window.inc

.param dv = {win_mid}
.param code2 = 0 code1 = 0 code0 = 0
.param tfree = 10n
.param tseg = 10n
.param istep = 40u

vdd vdd 0 {vdd}
vss vss 0 0

* window edges as node voltages, read once by the control section
vwin_slow win_slow 0 {win_slow}
vwin_mid win_mid 0 {win_mid}
vwin_fast win_fast 0 {win_fast}
vistep istep_n 0 {istep}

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
op
set vsup = "$&v(vdd)"
set wslow = "$&v(win_slow)"
set wmid = "$&v(win_mid)"
set wfast = "$&v(win_fast)"
set istep = "$&v(istep_n)"
destroy all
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
set failed = 0
set npoints = 0

* one transient a point: free run, then istep into vbp, then out of it
let code = 0
set code = 0
while $code < 9
  * the ninth pass measures the gain near 800 MHz in the band found below
  if $code = 8
    if $band_800 < 0
      echo "error: no band crosses 800 MHz in the window"
      set failed = 1
      break
    end
    set bcode = $band_800
  else
    set bcode = $code
  end
  let c2 = floor($bcode/4)
  let c1 = floor(($bcode - 4*c2)/2)
  let c0 = $bcode - 4*c2 - 2*c1
  set c2 = "$&c2"
  set c1 = "$&c1"
  set c0 = "$&c0"
  alterparam code2 = $c2
  alterparam code1 = $c1
  alterparam code0 = $c0
  set fmax = 0
  set fmin = 1e12
  set f_prev = 0
  set i_prev = 0

  set npts = 2
  let k = 0
  set k = 0
  while $k < $npts
    if $code < 8
      let d = $wfast - $k*($wfast - $wslow)
    else
      let d = $dv_800 - 0.03 + $k*0.06
    end
    set d = "$&d"
    alterparam dv = $d

    * the tail current does not depend on the band, so each window edge needs one op
    set need_op = 1
    if $code > 0
      if $code < 8
        set need_op = 0
      end
    end
    if $need_op = 1
      reset
      op
      let it = i(vtail)
      set it = "$&it"
      if $code = 0
        if $k = 0
          set i_fast = $it
        else
          set i_slow = $it
        end
      end
    else
      if $k = 0
        set it = $i_fast
      else
        set it = $i_slow
      end
    end

    * frequency guess, low rather than high: a guess above the ring is retried at a
    * fraction of itself, which costs more than a few spare periods
    if $code = 8
      if $k = 0
        let fe = 0.85*800e6
      else
        let fe = 0.95*$f_prev*exp(0.7*ln($it/$i_prev))
      end
    else
      if $k = 0
        if $code = 0
          let fe = 1.5e9*$it/1e-3
        else
          if $code = 1
            let fe = 0.68*$f_fast_last
          else
            let fe = 0.97*$f_fast_last*$f_fast_last/$f_fast_before
          end
        end
      else
        if $code = 0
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
      * six periods of free run, then four and a half after each step of istep
      let tfr = 6/$fe
      let ts = 4.5/$fe
      let tstep = 1/$fe/50
      let tstop = tfr + 2*ts
      set tfr = "$&tfr"
      set ts = "$&ts"
      set tstep = "$&tstep"
      set tstop = "$&tstop"
      alterparam tfree = $tfr
      alterparam tseg = $ts
      reset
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
      let good = (a0 gt $ta) * (b0 lt $tb) * (n0 lt $tb) * (a1 gt $tc) * (b1 lt $tdd) * (n1 lt $tdd) * (a2 gt $te) * (b2 lt $tf) * (n2 lt $tf)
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
      let f1 = floor((b1 - a1)/(n1 - a1)*2 + 0.5)/(b1 - a1)
      let f2 = floor((b2 - a2)/(n2 - a2)*2 + 0.5)/(b2 - a2)
      let sl = (f1 - f2)/(vbp1 - vbp2)
    end
    set f = "$&f0"
    let fm = f0/1e6
    let ia = $it*1e6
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
      if $f > $fmax
        set fmax = $f
      end
      if $f < $fmin
        set fmin = $f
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
    if $code < 8
      if $f > 0
        if $k = 0
          set f_fast_before = $f_fast_last
          set f_fast_last = $f
        else
          let sr = $f/$f_prev
          set slow_ratio_last = "$&sr"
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
    let lo = $fmin/1e6
    let hi = $fmax/1e6
    echo "f{$code}_lo_mhz = $&lo"
    echo "f{$code}_hi_mhz = $&hi"
    let ratio = $fmax/$fmin
    echo "tune_ratio_b{$code} = $&ratio"
    if ratio < $tune_min
      set tune_min = "$&ratio"
    end
    if $code = 0
      set f_high = "$&hi"
    end
    if $code = 7
      set f_low = "$&lo"
    end
    if $code > 0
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
  let cn = $code + 1
  set code = "$&cn"
end

echo "f_low_mhz = $f_low"
echo "f_high_mhz = $f_high"
echo "overlap_min_pct = $overlap_min"
echo "tune_min_ratio = $tune_min"
echo "vbp_sign_ok = $sign_ok"
echo "dfdvbp_min_mhz_per_v = $slope_min"
echo "dfdvbp_max_mhz_per_v = $slope_max"
echo "band_800 = $band_800"
let v800 = $vsup - $dv_800
echo "dv_800_v = $dv_800"
echo "vctrl_800_v = $&v800"
let kv = ($f_gain_hi - $f_gain_lo)/0.06/1e6
echo "kv_800_mhz_per_v = $&kv"
echo "i_tail_800_ua = $i_tail_800"
echo "prop_step_800_mhz_per_ua = $step_800"
echo "dfdvbp_800_mhz_per_v = $slope_800"
echo "osc_failures = $failed"
.endc
.end
