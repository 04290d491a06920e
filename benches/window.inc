* control window, as vdd - vctrl
.param win_fast = 1.3
.param win_mid = 1.0
.param win_slow = 0.8

* guard places, inside which every band holds its frequency at both -40 and 125 C at tt,
* rounded inwards from the places that tests/logic/make_cases.py prints from the osc bench;
* the preset taps sit at the edges instead, because the bands are too coarse for these
.param win_guard_fast = 1.24
.param win_guard_slow = 0.99
