* tt
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1 method=trap
.temp 27
.param vdd=1.8
