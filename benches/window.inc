* control window, as vdd - vctrl
.param win_fast = 1.2
.param win_mid = 1.0
.param win_slow = 0.8
