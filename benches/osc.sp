osc: ring frequency against control voltage in every band
.include $ROOT/spice/vco.sp
.include $ROOT/benches/window.inc

.param dv = {win_mid}
.param code2 = 0 code1 = 0 code0 = 0

vdd vdd 0 {vdd}
vss vss 0 0

* window edges as node voltages, read once by the control section
vwin_slow win_slow 0 {win_slow}
vwin_mid win_mid 0 {win_mid}
vwin_fast win_fast 0 {win_fast}

* control voltage where the loop capacitor would be
vc vc_src 0 {vdd - dv}
rc vc_src vctrl 1k
cc vctrl vss 1p
xbias vctrl vdd vbp vbn vdd vss bias_gen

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
destroy all

set f_high = 0
set f_low = 0
set overlap_min = 1000
set tune_min = 1000
set best_dist = 1000
set band_800 = -1
set dv_800 = 0
set prev_lo = 0
set prev_hi = 0
set fest = 0
set failed = 0

let code = 0
set code = 0
while $code < 8
  let c2 = floor($code/4)
  let c1 = floor(($code - 4*c2)/2)
  let c0 = $code - 4*c2 - 2*c1
  set c2 = "$&c2"
  set c1 = "$&c1"
  set c0 = "$&c0"
  alterparam code2 = $c2
  alterparam code1 = $c1
  alterparam code0 = $c0
  set fmax = 0
  set fmin = 1e12
  set f_prev = 0
  set dv_prev = 0
  set i_prev = 0
  set f_up = 0
  set f_down = 0

  let k = 0
  set k = 0
  while $k < 7
    let d = $wfast - $k*($wfast - $wslow)/6
    set d = "$&d"
    alterparam dv = $d
    reset
    op
    let it = i(vtail)
    set it = "$&it"

    * guess the period from the previous point and the tail current
    if $f_prev > 0
      let fe = $f_prev*$it/$i_prev*$dv_prev/$d
    else
      if $fest > 0
        let fe = $fest
      else
        let fe = 3e9*$it/2.5e-3
      end
    end
    set fe = "$&fe"

    set n = 0
    set tries = 0
    while $n < 4
      if $tries > 3
        break
      end
      let tstep = 1/$fe/50
      let tstop = 8/$fe
      set tstep = "$&tstep"
      set tstop = "$&tstop"
      tran $tstep $tstop 0 $tstep
      meas tran tfirst when v(xvco.s0p)=v(xvco.s0n) rise=2
      meas tran tnext when v(xvco.s0p)=v(xvco.s0n) rise=3
      meas tran tlast when v(xvco.s0p)=v(xvco.s0n) rise=last
      let nn = floor((tlast - tfirst)/(tnext - tfirst) + 0.5)
      if tnext > tfirst
        set n = "$&nn"
      else
        set n = 0
      end
      let fe2 = $fe/3
      set fe = "$&fe2"
      let tr = $tries + 1
      set tries = "$&tr"
    end
    if $n < 4
      set failed = 1
      echo "no oscillation in band $code at vdd - vctrl = $d"
      let f = 0
    else
      let f = $n/(tlast - tfirst)
    end
    set f = "$&f"
    let fm = $f/1e6
    let ia = $it*1e6
    echo "band $code vdd-vctrl $d f_mhz $&fm i_tail_ua $&ia"

    if $f > $fmax
      set fmax = $f
    end
    if $f < $fmin
      set fmin = $f
    end
    if $k = 2
      set f_up = $f
    end
    if $k = 4
      set f_down = $f
    end
    if $k = 3
      if $code = 0
        let itm = $it*1e6
        let pr = 4*$it*$vsup*1e3
        set i_tail_mid = "$&itm"
        set p_ring_mid = "$&pr"
      end
    end

    * 800 MHz crossing, interpolated between this point and the previous one
    if $f_prev > 0
      if $f_prev >= 800e6
        if $f < 800e6
          let dx = $d + ($dv_prev - $d)*(800e6 - $f)/($f_prev - $f)
          let dist = abs(dx - $wmid)
          if dist < $best_dist
            set best_dist = "$&dist"
            set dx = "$&dx"
            set dv_800 = $dx
            set band_800 = $code
          end
        end
      end
    end

    if $k = 0
      set fest = $f
    end
    set f_prev = $f
    set dv_prev = $d
    set i_prev = $it
    let kn = $k + 1
    set k = "$&kn"
  end

  * per-band figures
  let lo = $fmin/1e6
  let hi = $fmax/1e6
  let kv = ($f_up - $f_down)/(2*($wfast - $wslow)/6)/1e6
  echo "f{$code}_lo_mhz = $&lo"
  echo "f{$code}_hi_mhz = $&hi"
  echo "kv_band{$code}_mhz_per_v = $&kv"
  let ratio = $fmax/$fmin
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
  let cn = $code + 1
  set code = "$&cn"
end

echo "f_low_mhz = $f_low"
echo "f_high_mhz = $f_high"
echo "overlap_min_pct = $overlap_min"
echo "tune_min_ratio = $tune_min"
echo "i_tail_mid_band0_ua = $i_tail_mid"
echo "p_ring_mid_mw = $p_ring_mid"
echo "band_800 = $band_800"
let v800 = $vsup - $dv_800
echo "dv_800_v = $dv_800"
echo "vctrl_800_v = $&v800"
echo "osc_failures = $failed"
.endc
.end
