divider: count of div2 and div_counter above the ring's fastest
.include $ROOT/spice/divider.sp

* feed_inverter is a leaf of the vco, so it is taken from the vco's schematic netlist
.include $ROOT/build/vco.spice

* one clock for every corner, 10 % above the fastest ring of the overspeed bench at ff
* (2179 MHz), so the ss and tt corners are driven faster than their own ring can run
.param fclk = 2.4g
.param tclk = {1/fclk}
.param tedge = {0.2/fclk}
.csparam tclk = {tclk}

vdd vdd 0 {vdd}

* ph0 with its lane load and the divider feed; 200 ohm and edges of a fifth of the period
* stand in for the phase buffer's output
vclk clk 0 pulse(0 {vdd} {2*tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk ph0 200
cl0 ph0 0 50f
xfeed ph0 div_in vdd 0 feed_inverter
cw_div_in div_in 0 4f

* divide ratio from the logic, stepped through N = 8, 10, 12, 14 and 16 in one run
.param t1 = 100n t2 = 200n t3 = 300n t4 = 400n tsel = 100p
vn0 n0 0 pwl(0 0 {t1} 0 {t1 + tsel} {vdd} {t2} {vdd} {t2 + tsel} 0 {t3} 0 {t3 + tsel} {vdd} {t4} {vdd} {t4 + tsel} 0)
vn1 n1 0 pwl(0 0 {t2} 0 {t2 + tsel} {vdd} {t4} {vdd} {t4 + tsel} 0)
vn2 n2 0 pwl(0 0 {t4} 0 {t4 + tsel} {vdd})
rn2 n2 nsel2 1k
rn1 n1 nsel1 1k
rn0 n0 nsel0 1k

xdivider div_in nsel2 nsel1 nsel0 fb vdd 0 divider

* fb load: the pfd input, its wire and the wire to the logic
xpfd 0 fb up upb dn dnb vdd 0 pfd
cw_fb fb 0 8f
c_logic fb 0 20f

.options klu
.save v(clk) v(div_in) v(fb) v(xdivider.half) v(vdd)

.control
set num_threads=1

* each ratio gets a guard for the counter to take it up, then eight fb periods and spare edges
let periods = 8
let ratios = vector(5)*2 + 8
let starts = vector(6)
let guards = vector(5)
let starts[0] = 0
let guards[0] = (2*ratios[0] + 8)*tclk
let n = 1
while n le 4
  let guards[n] = (ratios[n - 1] + ratios[n] + 4)*tclk
  let n = n + 1
end
let n = 0
while n le 4
  let starts[n + 1] = starts[n] + guards[n] + ((periods + 1)*ratios[n] + 3)*tclk
  let n = n + 1
end
let switch1 = starts[1]
let switch2 = starts[2]
let switch3 = starts[3]
let switch4 = starts[4]
alterparam t1 = $&switch1
alterparam t2 = $&switch2
alterparam t3 = $&switch3
alterparam t4 = $&switch4
let tstop = starts[5]
let tstep = tclk/25
reset
tran $&tstep $&tstop 0 $&tstep

let vmid = v(vdd)[0]/2
let len = length(time)
let t0 = time[0,len-2]
let t1 = time[1,len-1]

* interpolated rising crossings, zero where a sample holds none
let c0 = v(clk)[0,len-2]
let c1 = v(clk)[1,len-1]
let clk_edge = (c0 lt vmid) * (c1 ge vmid)
let clk_time = clk_edge * (t0 + (vmid - c0)*(t1 - t0)/(c1 - c0 + (1 - clk_edge)))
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

let total = 0
let fsum = 0
let feed = 0
let n = 0
while n le 4
  let m = 4 + n
  let ratio = 2*m
  let settle = starts[n] + guards[n]
  let finish = starts[n + 1]

  * window of whole fb periods, its ends half a clock period after a clock edge
  let after = clk_edge * (clk_time ge settle) * (clk_time lt finish)
  let ta = vecmin(clk_time*after + (1 - after))
  let tz = vecmax(clk_time*after)
  let clk_count = floor(mean(after)*length(after) + 0.5)
  let bad = 0
  if clk_count lt (periods + 1)*ratio
    let bad = 1000
    let clk_count = (periods + 1)*ratio
  end
  let clk_period = (tz - ta)/(clk_count - 1)
  let start = ta + clk_period/2
  let stop = start + periods*ratio*clk_period
  let inside = (clk_time ge start) * (clk_time lt stop) * clk_edge
  let clk_in = floor(mean(inside)*length(inside) + 0.5)

  * an input edge counts only where it passes both 30 % and 70 % of vdd
  let inside = (t1 ge start) * (t1 lt stop) * in_low
  let in_count = floor(mean(inside)*length(inside) + 0.5)
  let inside = (t1 ge start) * (t1 lt stop) * in_high
  if floor(mean(inside)*length(inside) + 0.5) lt in_count
    let in_count = floor(mean(inside)*length(inside) + 0.5)
  end
  let inside = (fb_time ge start) * (fb_time lt stop) * fb_edge
  let fb_count = floor(mean(inside)*length(inside) + 0.5)
  let missed = abs(clk_in - in_count)
  let miscount = abs(clk_in/ratio - fb_count) + missed + bad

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

  let fin = 1/clk_period/1e6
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
