* ring oscillator with phase buffers and divider feed
.include ring.sp

.subckt vco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd vss
xring vbp vbn b2 b1 b0 s0p s0n s1p s1n s2p s2n s3p s3n vdd vss ring

* phase buffers
xbuf0 s0p s0n ph0 vdd vss phase_buffer
xbuf1 s1p s1n ph1 vdd vss phase_buffer
xbuf2 s2p s2n ph2 vdd vss phase_buffer
xbuf3 s3p s3n ph3 vdd vss phase_buffer
xbuf4 s0n s0p ph4 vdd vss phase_buffer
xbuf5 s1n s1p ph5 vdd vss phase_buffer
xbuf6 s2n s2p ph6 vdd vss phase_buffer
xbuf7 s3n s3p ph7 vdd vss phase_buffer

* divider feed on ph0, with dummies so every phase sees the same load
xfeed ph0 div_in vdd vss feed_inverter
xdummy1 ph1 spare1 vdd vss feed_inverter
xdummy2 ph2 spare2 vdd vss feed_inverter
xdummy3 ph3 spare3 vdd vss feed_inverter
xdummy4 ph4 spare4 vdd vss feed_inverter
xdummy5 ph5 spare5 vdd vss feed_inverter
xdummy6 ph6 spare6 vdd vss feed_inverter
xdummy7 ph7 spare7 vdd vss feed_inverter

.ends vco
