* control window, as vdd - vctrl
.param win_fast = 1.2
.param win_mid = 0.9
.param win_slow = 0.6
