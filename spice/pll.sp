* radphase loop: pfd, main and proportional pumps, loop filter, bias, vco and divider
.include pumps.inc

.subckt pll ref b2 b1 b0 nsel2 nsel1 nsel0 bias_en preset_en tap1 tap0 pump_en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd vss

xpfd ref fb up upb dn dnb vdd vss pfd

* main pump on vctrl (a = m / tail units) and proportional pump on vbp (x a),
* both wired the classic way: up sinks, so vctrl and vbp fall and the ring
* speeds up
xpump_main up upb dn dnb pump_en vbn vctrl vdd vss charge_pump m={pump_main_m}
xpump_prop up upb dn dnb pump_en vbn vbp vdd vss charge_pump m={pump_prop_m}

xfilter vctrl preset_en tap1 tap0 vdd vss loop_filter
xbias vctrl bias_en vbp vbn vdd vss bias_gen

xvco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd vss vco
xdivider div_in nsel2 nsel1 nsel0 fb vdd vss divider

* estimated wire loads between blocks, at about 0.2 fF per um of route: pfd to
* pumps 30 um, control and bias lines 75 to 100 um, divider nets 20 to 40 um
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_vctrl vctrl vss 15f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_div_in div_in vss 4f
cw_fb fb vss 8f
.ends pll
