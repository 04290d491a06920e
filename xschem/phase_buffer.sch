v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -420 100 -370 {lab=vdd}
N 420 -420 420 -370 {lab=vdd}
N 740 -420 740 -270 {lab=vdd}
N 100 -310 100 -270 {lab=sa4}
N 420 -310 420 -270 {lab=sa5}
N 100 -210 100 -160 {lab=da}
N 100 -160 100 -90 {lab=da}
N 60 -240 60 -160 {lab=da}
N 60 -160 100 -160 {lab=da}
N 100 -160 380 -160 {lab=da}
N 380 -240 380 -160 {lab=da}
N 420 -210 420 -130 {lab=xa}
N 420 -130 420 -90 {lab=xa}
N 100 -30 100 0 {lab=ta}
N 100 0 260 0 {lab=ta}
N 260 0 420 0 {lab=ta}
N 420 -30 420 0 {lab=ta}
N 260 0 260 40 {lab=ta}
N 260 100 260 160 {lab=vss}
N 740 -30 740 160 {lab=vss}
N 420 -130 700 -130 {lab=xa}
N 700 -240 700 -130 {lab=xa}
N 700 -130 700 -60 {lab=xa}
N 740 -210 740 -150 {lab=ya}
N 740 -150 740 -90 {lab=ya}
N 740 -150 840 -150 {lab=ya}
N 1200 -420 1200 -370 {lab=vdd}
N 1520 -420 1520 -370 {lab=vdd}
N 1840 -420 1840 -270 {lab=vdd}
N 1200 -310 1200 -270 {lab=sb4}
N 1520 -310 1520 -270 {lab=sb5}
N 1200 -210 1200 -160 {lab=db}
N 1200 -160 1200 -90 {lab=db}
N 1160 -240 1160 -160 {lab=db}
N 1160 -160 1200 -160 {lab=db}
N 1200 -160 1480 -160 {lab=db}
N 1480 -240 1480 -160 {lab=db}
N 1520 -210 1520 -130 {lab=xb}
N 1520 -130 1520 -90 {lab=xb}
N 1200 -30 1200 0 {lab=tb}
N 1200 0 1360 0 {lab=tb}
N 1360 0 1520 0 {lab=tb}
N 1520 -30 1520 0 {lab=tb}
N 1360 0 1360 40 {lab=tb}
N 1360 100 1360 160 {lab=vss}
N 1840 -30 1840 160 {lab=vss}
N 1520 -130 1800 -130 {lab=xb}
N 1800 -240 1800 -130 {lab=xb}
N 1800 -130 1800 -60 {lab=xb}
N 1840 -210 1840 -150 {lab=yb}
N 1840 -150 1840 -90 {lab=yb}
N 1840 -150 1940 -150 {lab=yb}
N 2300 -420 2300 -270 {lab=vdd}
N 2300 -30 2300 160 {lab=vss}
N 2260 -240 2260 -150 {lab=ya}
N 2260 -150 2260 -60 {lab=ya}
N 2300 -210 2300 -150 {lab=yb}
N 2300 -150 2300 -90 {lab=yb}
N 2620 -420 2620 -270 {lab=vdd}
N 2620 -30 2620 160 {lab=vss}
N 2580 -240 2580 -150 {lab=yb}
N 2580 -150 2580 -60 {lab=yb}
N 2620 -210 2620 -150 {lab=ya}
N 2620 -150 2620 -90 {lab=ya}
N 2220 -150 2260 -150 {lab=ya}
N 2300 -150 2400 -150 {lab=yb}
N 2540 -150 2580 -150 {lab=yb}
N 2620 -150 2720 -150 {lab=ya}
N 3060 -420 3060 -270 {lab=vdd}
N 3060 -30 3060 160 {lab=vss}
N 3020 -240 3020 -150 {lab=ya}
N 3020 -150 3020 -60 {lab=ya}
N 3060 -210 3060 -150 {lab=za}
N 3060 -150 3060 -90 {lab=za}
N 3380 -420 3380 -270 {lab=vdd}
N 3380 -30 3380 160 {lab=vss}
N 3340 -240 3340 -150 {lab=za}
N 3340 -150 3340 -60 {lab=za}
N 3380 -210 3380 -150 {lab=zb}
N 3380 -150 3380 -90 {lab=zb}
N 3700 -420 3700 -270 {lab=vdd}
N 3700 -30 3700 160 {lab=vss}
N 3660 -240 3660 -150 {lab=zb}
N 3660 -150 3660 -60 {lab=zb}
N 3700 -210 3700 -150 {lab=out}
N 3700 -150 3700 -90 {lab=out}
N 2980 -150 3020 -150 {lab=ya}
N 3060 -150 3340 -150 {lab=za}
N 3380 -150 3660 -150 {lab=zb}
N 3700 -150 3780 -150 {lab=out}
N 4080 -420 4080 -270 {lab=vdd}
N 4080 -30 4080 160 {lab=vss}
N 4040 -240 4040 -150 {lab=yb}
N 4040 -150 4040 -60 {lab=yb}
N 4080 -210 4080 -150 {lab=spare}
N 4080 -150 4080 -90 {lab=spare}
N 4000 -150 4040 -150 {lab=yb}
N 4080 -150 4140 -150 {lab=spare}
N -100 -420 100 -420 {lab=vdd}
N 100 -420 420 -420 {lab=vdd}
N 420 -420 740 -420 {lab=vdd}
N 740 -420 1200 -420 {lab=vdd}
N 1200 -420 1520 -420 {lab=vdd}
N 1520 -420 1840 -420 {lab=vdd}
N 1840 -420 2300 -420 {lab=vdd}
N 2300 -420 2620 -420 {lab=vdd}
N 2620 -420 3060 -420 {lab=vdd}
N 3060 -420 3380 -420 {lab=vdd}
N 3380 -420 3700 -420 {lab=vdd}
N 3700 -420 4080 -420 {lab=vdd}
N 4080 -420 4100 -420 {lab=vdd}
N -100 160 260 160 {lab=vss}
N 260 160 740 160 {lab=vss}
N 740 160 1360 160 {lab=vss}
N 1360 160 1840 160 {lab=vss}
N 1840 160 2300 160 {lab=vss}
N 2300 160 2620 160 {lab=vss}
N 2620 160 3060 160 {lab=vss}
N 3060 160 3380 160 {lab=vss}
N 3380 160 3700 160 {lab=vss}
N 3700 160 4080 160 {lab=vss}
N 4080 160 4100 160 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -340 0 0 {name=Ra1 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l1 sig_type=std_logic lab=vss}
T {2 kOhm degeneration lowers the mirror
offset; 5 kOhm let the latch hold ya
at 4 GHz (ff, -40 C)} 160 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 -340 0 0 {name=Ra2 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -340 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -240 0 0 {name=Ma4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {lvt keeps the diode drop near 0.8 V
so the pair stays saturated at 1.71 V} 210 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=Ma5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror, equal to the diode} 530 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=Ma1 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l5 sig_type=std_logic lab=vss}
T {input pair: 1.5 um2 a device gives 2.7 mV sigma
at about 21 fF, since more area slows the ring} 210 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=Ma2 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l6 sig_type=std_logic lab=vss}
T {matched to the other half of the pair} 530 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 70 0 0 {name=Ma3 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 70 0 1 {name=l7 sig_type=std_logic lab=vss}
T {tail in triode, gate at vdd:
110 uA (tt) with no bias line} 370 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -240 0 0 {name=Ma6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {4 um: trip point matched
at a light load on x} 850 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -60 0 0 {name=Ma7 L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l9 sig_type=std_logic lab=vss}
T {L 0.25: a short narrow nfet has
2 to 3 times the area-scaled offset} 850 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l13 sig_type=std_logic lab=ya}
C {sky130_fd_pr/res_high_po.sym} 1200 -340 0 0 {name=Rb1 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 -340 0 0 {name=Rb2 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -340 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -240 0 0 {name=Mb4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -240 0 0 {name=Mb5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -60 0 0 {name=Mb1 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=Mb2 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 70 0 0 {name=Mb3 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 70 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -240 0 0 {name=Mb6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -240 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -60 0 0 {name=Mb7 L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -60 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -60 0 0 {name=l24 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1940 -150 0 1 {name=l26 sig_type=std_logic lab=yb}
T {b half: equal to the a half, inputs exchanged} 1150 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -240 0 0 {name=Mc1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -240 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {cross-coupled pair averages the two
halves, so duty cycle holds over corners} 2410 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -60 0 0 {name=Mc2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -240 0 0 {name=Mc3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -240 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {equal to Mc1 and Mc2} 2730 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -60 0 0 {name=Mc4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l31 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=l32 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 2540 -150 0 0 {name=l33 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l34 sig_type=std_logic lab=ya}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -240 0 0 {name=Mo1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -240 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {chain input, equal to the dummy on yb} 3170 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -60 0 0 {name=Mo2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -60 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -240 0 0 {name=Mo3 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -240 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {fanout about 2.5} 3490 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -60 0 0 {name=Mo4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -60 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -240 0 0 {name=Mo5 L=0.15 W=4 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -240 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {3 x 4 / 2.5 um: drives the 54 fF lane and the
feed inverter at 4.4 GHz (ff, vctrl 0.25 V);
2.5 um nfet centres the duty cycle} 3810 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -60 0 0 {name=Mo6 L=0.15 W=2.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l41 sig_type=std_logic lab=ya}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -240 0 0 {name=Md1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 -240 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {dummy: loads yb as Mo1 and Mo2 load ya} 4190 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 -60 0 0 {name=Md2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 -60 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4000 -150 0 0 {name=l45 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 4140 -150 0 1 {name=l46 sig_type=std_logic lab=spare}
C {devices/ipin.sym} -200 -60 0 0 {name=p49 lab=inp}
C {devices/ipin.sym} -200 0 0 0 {name=p50 lab=inn}
C {devices/opin.sym} 3780 -150 0 0 {name=p42 lab=out}
C {devices/iopin.sym} -100 -420 0 0 {name=p47 lab=vdd}
C {devices/iopin.sym} -100 160 0 0 {name=p48 lab=vss}
