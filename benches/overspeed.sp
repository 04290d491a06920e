overspeed: divider count with the ring at its fastest
.include $ROOT/spice/vco.sp
.include $ROOT/spice/divider.sp

* the pump bench states no lower compliance for vctrl, so 0.25 V is taken as the lowest level the pumps reach
.param vctrl_min = 0.25
.param nsel = 0

vdd vdd 0 {vdd}

* ring in band 0 with the real bias at vctrl_min
vc vctrl 0 {vctrl_min}
xbias vctrl vdd vbp vbn vdd 0 bias_gen
xvco vbp vbn 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd 0 vco
.ic v(xvco.s0p)=1.7 v(xvco.s0n)=0.5

* lane loads
cl0 ph0 0 50f
cl1 ph1 0 50f
cl2 ph2 0 50f
cl3 ph3 0 50f
cl4 ph4 0 50f
cl5 ph5 0 50f
cl6 ph6 0 50f
cl7 ph7 0 50f

* divide ratio from the logic
vn2 n2 0 {vdd*floor(nsel/4)}
vn1 n1 0 {vdd*(floor(nsel/2) - 2*floor(nsel/4))}
vn0 n0 0 {vdd*(nsel - 2*floor(nsel/2))}
rn2 n2 nsel2 1k
rn1 n1 nsel1 1k
rn0 n0 nsel0 1k

xdivider div_in nsel2 nsel1 nsel0 fb vdd 0 divider

* fb load: the pfd input, its wire and the wire to the logic
xpfd 0 fb up upb dn dnb vdd 0 pfd
cw_fb fb 0 8f
c_logic fb 0 20f

.control
set num_threads=1
let total = 0
let fsum = 0
let feed = 0
let n = 0
while n le 4
  alterparam nsel = $&n
  reset
  tran 4p 36n 0 4p
  let m = 4 + n
  let ratio = 2*m
  let vmid = v(vdd)[0]/2
  let settle = 10e-9
  let len = length(time)
  let t0 = time[0,len-2]
  let t1 = time[1,len-1]

  * interpolated rising crossings, zero where a sample holds none
  let ring = v(xvco.s0p) - v(xvco.s0n)
  let r0 = ring[0,len-2]
  let r1 = ring[1,len-1]
  let ring_edge = (r0 lt 0) * (r1 ge 0)
  let ring_time = ring_edge * (t0 + (0 - r0)*(t1 - t0)/(r1 - r0 + (1 - ring_edge)))
  let d0 = v(div_in)[0,len-2]
  let d1 = v(div_in)[1,len-1]
  let in_low = (d0 lt 0.6*vmid) * (d1 ge 0.6*vmid)
  let in_high = (d0 lt 1.4*vmid) * (d1 ge 1.4*vmid)
  let f0 = v(fb)[0,len-2]
  let f1 = v(fb)[1,len-1]
  let fb_edge = (f0 lt vmid) * (f1 ge vmid)
  let fb_time = fb_edge * (t0 + (vmid - f0)*(t1 - t0)/(f1 - f0 + (1 - fb_edge)))
  let h0 = v(xdivider.half)[0,len-2]
  let h1 = v(xdivider.half)[1,len-1]
  let half_edge = (h0 lt vmid) * (h1 ge vmid)
  let half_time = half_edge * (t0 + (vmid - h0)*(t1 - t0)/(h1 - h0 + (1 - half_edge)))

  * window of whole fb periods, its ends half a ring period after a ring edge
  let after = ring_edge * (ring_time ge settle)
  let ta = vecmin(ring_time*after + (1 - after))
  let tz = vecmax(ring_time*ring_edge)
  let ring_count = floor(mean(after)*length(after) + 0.5)
  let bad = 0
  if ring_count lt 2*ratio + 2
    let bad = 1000
    let ring_count = 2*ratio + 2
  end
  let ring_period = (tz - ta)/(ring_count - 1)
  let periods = floor((ring_count - 2)/ratio)
  if periods gt 8
    let periods = 8
  end
  let start = ta + ring_period/2
  let stop = start + periods*ratio*ring_period
  let inside = (ring_time ge start) * (ring_time lt stop) * ring_edge
  let ring_in = floor(mean(inside)*length(inside) + 0.5)

  * an input edge counts only where it passes both 30 % and 70 % of vdd
  let inside = (t1 ge start) * (t1 lt stop) * in_low
  let in_count = floor(mean(inside)*length(inside) + 0.5)
  let inside = (t1 ge start) * (t1 lt stop) * in_high
  if floor(mean(inside)*length(inside) + 0.5) lt in_count
    let in_count = floor(mean(inside)*length(inside) + 0.5)
  end
  let inside = (fb_time ge start) * (fb_time lt stop) * fb_edge
  let fb_count = floor(mean(inside)*length(inside) + 0.5)
  let missed = abs(ring_in - in_count)
  let miscount = abs(ring_in/ratio - fb_count) + missed + bad

  * every fb period inside the window must hold exactly m div2 periods
  let after = fb_edge * (fb_time ge start)
  let tf0 = vecmin(fb_time*after + (1 - after))
  let k = 0
  while k lt fb_count - 1
    let after = fb_edge * (fb_time gt tf0)
    let tf1 = vecmin(fb_time*after + (1 - after))
    let inside = (half_time ge tf0) * (half_time lt tf1) * half_edge
    if abs(floor(mean(inside)*length(inside) + 0.5) - m) gt 0.5
      let miscount = miscount + 1
    end
    let tf0 = tf1
    let k = k + 1
  end

  let fin = 1/ring_period/1e6
  let fsum = fsum + fin
  let feed = feed + missed
  let total = total + miscount
  if n eq 0
    echo "n8_miscounts = $&miscount"
  end
  if n eq 1
    echo "n10_miscounts = $&miscount"
  end
  if n eq 2
    echo "n12_miscounts = $&miscount"
  end
  if n eq 3
    echo "n14_miscounts = $&miscount"
  end
  if n eq 4
    echo "n16_miscounts = $&miscount"
  end
  let n = n + 1
end
let fin_mhz = fsum/5
echo "miscounts = $&total"
echo "feed_misses = $&feed"
echo "fin_mhz = $&fin_mhz"
.endc
.end
