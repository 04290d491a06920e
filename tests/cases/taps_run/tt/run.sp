* run at tt, 1.8 V, 27 C
loop filter preset taps
.end
