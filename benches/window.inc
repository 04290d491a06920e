* control window, as vdd - vctrl
.param win_fast = 1.2
.param win_mid = 1.0
.param win_slow = 0.8

* guard places, set in from each edge by the ring's drift from -40 to 125 C at tt;
* the preset taps sit at the edges instead, because the bands are too coarse for these
.param win_guard_fast = 1.1
.param win_guard_slow = 0.99
