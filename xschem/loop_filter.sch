v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 5400 520 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -100 -430 0 0 {name=p2 lab=preset}
C {devices/ipin.sym} 300 -430 0 0 {name=p3 lab=tap1}
C {devices/ipin.sym} 600 -430 0 0 {name=p4 lab=tap0}
C {devices/iopin.sym} -100 -640 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 -40 2 0 {name=p6 lab=vss}
T {preset decode, tap1 tap0 = 00 and 11 mid-window, 01 fast edge, 10 slow edge} 80 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -520 0 0 {name=I1p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -340 0 0 {name=I1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l1 lab=pb}
T {logic, 0.35 um pfets
against leakage at 125 C} 230 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -520 0 0 {name=I2p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=I2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l2 lab=t1b}
T {as I1} 530 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -520 0 0 {name=I3p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -340 0 0 {name=I3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l3 lab=t0b}
T {as I1} 830 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -520 0 0 {name=N1p0 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -520 0 0 {name=l4 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -520 0 0 {name=N1p1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -520 0 0 {name=l5 lab=t1b}
C {sky130_fd_pr/pfet_01v8.sym} 1390 -520 0 0 {name=N1p2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -520 0 0 {name=l6 lab=tap0}
C {devices/lab_pin.sym} 1490 -430 0 1 {name=l7 lab=fastb}
C {sky130_fd_pr/nfet_01v8.sym} 1390 -340 0 0 {name=N1n0 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -340 0 0 {name=l8 lab=preset}
C {devices/lab_pin.sym} 1410 -340 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1390 -250 0 0 {name=N1n1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -250 0 0 {name=l10 lab=t1b}
C {devices/lab_pin.sym} 1410 -250 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1390 -160 0 0 {name=N1n2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -160 0 0 {name=l12 lab=tap0}
T {series nfets widened
by the stack height} 1520 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -520 0 0 {name=N2p0 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1830 -520 0 0 {name=l13 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -520 0 0 {name=N2p1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -520 0 0 {name=l14 lab=tap1}
C {sky130_fd_pr/pfet_01v8.sym} 2190 -520 0 0 {name=N2p2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -520 0 0 {name=l15 lab=t0b}
C {devices/lab_pin.sym} 2290 -430 0 1 {name=l16 lab=slowb}
C {sky130_fd_pr/nfet_01v8.sym} 2190 -340 0 0 {name=N2n0 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -340 0 0 {name=l17 lab=preset}
C {devices/lab_pin.sym} 2210 -340 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2190 -250 0 0 {name=N2n1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -250 0 0 {name=l19 lab=tap1}
C {devices/lab_pin.sym} 2210 -250 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2190 -160 0 0 {name=N2n2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -160 0 0 {name=l21 lab=t0b}
T {as N1} 2320 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -520 0 0 {name=N3p0 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2630 -520 0 0 {name=l22 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -520 0 0 {name=N3p1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -520 0 0 {name=l23 lab=fastb}
C {sky130_fd_pr/pfet_01v8.sym} 2990 -520 0 0 {name=N3p2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -520 0 0 {name=l24 lab=slowb}
C {devices/lab_pin.sym} 3090 -430 0 1 {name=l25 lab=midb}
C {sky130_fd_pr/nfet_01v8.sym} 2990 -340 0 0 {name=N3n0 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -340 0 0 {name=l26 lab=preset}
C {devices/lab_pin.sym} 3010 -340 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2990 -250 0 0 {name=N3n1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -250 0 0 {name=l28 lab=fastb}
C {devices/lab_pin.sym} 3010 -250 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2990 -160 0 0 {name=N3n2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -160 0 0 {name=l30 lab=slowb}
T {as N1} 3120 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3350 -430 0 0 {name=l31 lab=fastb}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -520 0 0 {name=I4p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -340 0 0 {name=I4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3550 -430 0 1 {name=l32 lab=fast}
T {drives one gate} 3580 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3750 -430 0 0 {name=l33 lab=slowb}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -520 0 0 {name=I5p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3850 -340 0 0 {name=I5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3950 -430 0 1 {name=l34 lab=slow}
T {drives one gate} 3980 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4150 -430 0 0 {name=l35 lab=midb}
C {sky130_fd_pr/pfet_01v8.sym} 4250 -520 0 0 {name=I6p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4250 -340 0 0 {name=I6n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4350 -430 0 1 {name=l36 lab=mid}
T {drives one gate} 4380 -540 0 0 0.2 0.2 {}
T {lvt transmission gates, conduct at mid-rail at ss and -40 C} 3650 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3650 600 0 0 {name=M15n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3630 600 0 0 {name=l66 lab=slow}
C {devices/lab_pin.sym} 3670 600 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 600 0 0 {name=M15p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3830 600 0 0 {name=l68 lab=slowb}
C {devices/lab_pin.sym} 3870 600 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4150 720 0 0 {name=M17n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4130 720 0 0 {name=l70 lab=mid}
C {devices/lab_pin.sym} 4170 720 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4350 720 0 0 {name=M17p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4330 720 0 0 {name=l72 lab=midb}
C {devices/lab_pin.sym} 4370 720 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4650 840 0 0 {name=M19n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4630 840 0 0 {name=l74 lab=fast}
C {devices/lab_pin.sym} 4670 840 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4850 840 0 0 {name=M19p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4830 840 0 0 {name=l76 lab=fastb}
C {devices/lab_pin.sym} 4870 840 0 1 {name=l77 lab=vdd}
T {nfet for low on-resistance, pfet twice
the nfet for conduction near vdd} 3660 675 0 0 0.2 0.2 {}
T {as M15n and M15p} 4160 795 0 0 0.2 0.2 {}
T {as M15n and M15p} 4660 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5150 580 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 5150 640 0 1 {name=l78 lab=vdd}
T {22 units of 1.82 pF, 40 pF at tt,
sized with the pump unit for
damping near 1} 5250 570 0 0 0.2 0.2 {}
N 1410 -310 1410 -280 {}
N 1410 -220 1410 -190 {}
N 2210 -310 2210 -280 {}
N 2210 -220 2210 -190 {}
N 3010 -310 3010 -280 {}
N 3010 -220 3010 -190 {}
N 3670 630 3670 660 {}
N 3870 630 3870 660 {}
N 3670 660 3870 660 {}
N 4170 750 4170 780 {}
N 4370 750 4370 780 {}
N 4170 780 4370 780 {}
N 4670 870 4670 900 {}
N 4870 870 4870 900 {}
N 4670 900 4870 900 {}
N -100 -430 80 -430 {}
N 120 -640 120 -570 {}
N 120 -570 120 -550 {}
N 120 -520 140 -520 {}
N 140 -520 140 -570 {}
N 140 -570 120 -570 {}
N 120 -310 120 -290 {}
N 120 -290 120 -40 {}
N 120 -340 140 -340 {}
N 140 -340 140 -290 {}
N 140 -290 120 -290 {}
N 120 -490 120 -430 {}
N 120 -430 120 -370 {}
N 80 -520 80 -430 {}
N 80 -430 80 -340 {}
N 120 -430 200 -430 {}
N 300 -430 380 -430 {}
N 420 -640 420 -570 {}
N 420 -570 420 -550 {}
N 420 -520 440 -520 {}
N 440 -520 440 -570 {}
N 440 -570 420 -570 {}
N 420 -310 420 -290 {}
N 420 -290 420 -40 {}
N 420 -340 440 -340 {}
N 440 -340 440 -290 {}
N 440 -290 420 -290 {}
N 420 -490 420 -430 {}
N 420 -430 420 -370 {}
N 380 -520 380 -430 {}
N 380 -430 380 -340 {}
N 420 -430 500 -430 {}
N 600 -430 680 -430 {}
N 720 -640 720 -570 {}
N 720 -570 720 -550 {}
N 720 -520 740 -520 {}
N 740 -520 740 -570 {}
N 740 -570 720 -570 {}
N 720 -310 720 -290 {}
N 720 -290 720 -40 {}
N 720 -340 740 -340 {}
N 740 -340 740 -290 {}
N 740 -290 720 -290 {}
N 720 -490 720 -430 {}
N 720 -430 720 -370 {}
N 680 -520 680 -430 {}
N 680 -430 680 -340 {}
N 720 -430 800 -430 {}
N 1070 -640 1070 -570 {}
N 1070 -570 1070 -550 {}
N 1070 -520 1090 -520 {}
N 1090 -520 1090 -570 {}
N 1090 -570 1070 -570 {}
N 1070 -490 1070 -430 {}
N 1240 -640 1240 -570 {}
N 1240 -570 1240 -550 {}
N 1240 -520 1260 -520 {}
N 1260 -520 1260 -570 {}
N 1260 -570 1240 -570 {}
N 1240 -490 1240 -430 {}
N 1410 -640 1410 -570 {}
N 1410 -570 1410 -550 {}
N 1410 -520 1430 -520 {}
N 1430 -520 1430 -570 {}
N 1430 -570 1410 -570 {}
N 1410 -490 1410 -430 {}
N 1070 -430 1240 -430 {}
N 1240 -430 1410 -430 {}
N 1410 -430 1490 -430 {}
N 1410 -430 1410 -370 {}
N 1410 -130 1410 -110 {}
N 1410 -110 1410 -40 {}
N 1410 -160 1430 -160 {}
N 1430 -160 1430 -110 {}
N 1430 -110 1410 -110 {}
N 1870 -640 1870 -570 {}
N 1870 -570 1870 -550 {}
N 1870 -520 1890 -520 {}
N 1890 -520 1890 -570 {}
N 1890 -570 1870 -570 {}
N 1870 -490 1870 -430 {}
N 2040 -640 2040 -570 {}
N 2040 -570 2040 -550 {}
N 2040 -520 2060 -520 {}
N 2060 -520 2060 -570 {}
N 2060 -570 2040 -570 {}
N 2040 -490 2040 -430 {}
N 2210 -640 2210 -570 {}
N 2210 -570 2210 -550 {}
N 2210 -520 2230 -520 {}
N 2230 -520 2230 -570 {}
N 2230 -570 2210 -570 {}
N 2210 -490 2210 -430 {}
N 1870 -430 2040 -430 {}
N 2040 -430 2210 -430 {}
N 2210 -430 2290 -430 {}
N 2210 -430 2210 -370 {}
N 2210 -130 2210 -110 {}
N 2210 -110 2210 -40 {}
N 2210 -160 2230 -160 {}
N 2230 -160 2230 -110 {}
N 2230 -110 2210 -110 {}
N 2670 -640 2670 -570 {}
N 2670 -570 2670 -550 {}
N 2670 -520 2690 -520 {}
N 2690 -520 2690 -570 {}
N 2690 -570 2670 -570 {}
N 2670 -490 2670 -430 {}
N 2840 -640 2840 -570 {}
N 2840 -570 2840 -550 {}
N 2840 -520 2860 -520 {}
N 2860 -520 2860 -570 {}
N 2860 -570 2840 -570 {}
N 2840 -490 2840 -430 {}
N 3010 -640 3010 -570 {}
N 3010 -570 3010 -550 {}
N 3010 -520 3030 -520 {}
N 3030 -520 3030 -570 {}
N 3030 -570 3010 -570 {}
N 3010 -490 3010 -430 {}
N 2670 -430 2840 -430 {}
N 2840 -430 3010 -430 {}
N 3010 -430 3090 -430 {}
N 3010 -430 3010 -370 {}
N 3010 -130 3010 -110 {}
N 3010 -110 3010 -40 {}
N 3010 -160 3030 -160 {}
N 3030 -160 3030 -110 {}
N 3030 -110 3010 -110 {}
N 3350 -430 3430 -430 {}
N 3470 -640 3470 -570 {}
N 3470 -570 3470 -550 {}
N 3470 -520 3490 -520 {}
N 3490 -520 3490 -570 {}
N 3490 -570 3470 -570 {}
N 3470 -310 3470 -290 {}
N 3470 -290 3470 -40 {}
N 3470 -340 3490 -340 {}
N 3490 -340 3490 -290 {}
N 3490 -290 3470 -290 {}
N 3470 -490 3470 -430 {}
N 3470 -430 3470 -370 {}
N 3430 -520 3430 -430 {}
N 3430 -430 3430 -340 {}
N 3470 -430 3550 -430 {}
N 3750 -430 3830 -430 {}
N 3870 -640 3870 -570 {}
N 3870 -570 3870 -550 {}
N 3870 -520 3890 -520 {}
N 3890 -520 3890 -570 {}
N 3890 -570 3870 -570 {}
N 3870 -310 3870 -290 {}
N 3870 -290 3870 -40 {}
N 3870 -340 3890 -340 {}
N 3890 -340 3890 -290 {}
N 3890 -290 3870 -290 {}
N 3870 -490 3870 -430 {}
N 3870 -430 3870 -370 {}
N 3830 -520 3830 -430 {}
N 3830 -430 3830 -340 {}
N 3870 -430 3950 -430 {}
N 4150 -430 4230 -430 {}
N 4270 -640 4270 -570 {}
N 4270 -570 4270 -550 {}
N 4270 -520 4290 -520 {}
N 4290 -520 4290 -570 {}
N 4290 -570 4270 -570 {}
N 4270 -310 4270 -290 {}
N 4270 -290 4270 -40 {}
N 4270 -340 4290 -340 {}
N 4290 -340 4290 -290 {}
N 4290 -290 4270 -290 {}
N 4270 -490 4270 -430 {}
N 4270 -430 4270 -370 {}
N 4230 -520 4230 -430 {}
N 4230 -430 4230 -340 {}
N 4270 -430 4350 -430 {}
N -100 -640 120 -640 {}
N 120 -640 420 -640 {}
N 420 -640 720 -640 {}
N 720 -640 1070 -640 {}
N 1070 -640 1240 -640 {}
N 1240 -640 1410 -640 {}
N 1410 -640 1870 -640 {}
N 1870 -640 2040 -640 {}
N 2040 -640 2210 -640 {}
N 2210 -640 2670 -640 {}
N 2670 -640 2840 -640 {}
N 2840 -640 3010 -640 {}
N 3010 -640 3470 -640 {}
N 3470 -640 3870 -640 {}
N 3870 -640 4270 -640 {}
N -100 -40 120 -40 {}
N 120 -40 420 -40 {}
N 420 -40 720 -40 {}
N 720 -40 1410 -40 {}
N 1410 -40 2210 -40 {}
N 2210 -40 3010 -40 {}
N 3010 -40 3470 -40 {}
N 3470 -40 3870 -40 {}
N 3870 -40 4270 -40 {}
N 3670 570 3670 520 {}
N 3870 570 3870 520 {}
N 4170 690 4170 520 {}
N 4370 690 4370 520 {}
N 4670 810 4670 520 {}
N 4870 810 4870 520 {}
N 5150 520 5150 550 {}
N 5150 610 5150 640 {}
N 3670 520 3870 520 {}
N 3870 520 4170 520 {}
N 4170 520 4370 520 {}
N 4370 520 4670 520 {}
N 4670 520 4870 520 {}
N 4870 520 5150 520 {}
N 5150 520 5400 520 {}
C {devices/lab_pin.sym} -100 300 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -100 1400 0 0 {name=l102 lab=vss}
N -100 300 1100 300 {lab=vdd}
N 1100 300 3250 300 {lab=vdd}
N -100 1400 3250 1400 {lab=vss}
T {tap current reference, a bandgap core held at va = vb by its own amplifier and copied
fourteen times into the string from vdd, so that each tap sits a fixed drop below vdd} 800 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 370 0 0 {name=M16 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l103 lab=pb}
N 1100 300 1100 340 {lab=vdd}
N 1100 370 1120 370 {lab=vdd}
N 1120 370 1120 320 {lab=vdd}
N 1120 320 1100 320 {lab=vdd}
N 1100 400 1100 440 {lab=vddc}
N 1100 440 3020 440 {lab=vddc}
C {devices/lab_wire.sym} 1400 440 0 0 {name=l99 lab=vddc}
T {core supply, off outside preset
against lvt leakage at 125 C} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 620 0 0 {name=M9 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 620 0 0 {name=l104 lab=pb}
C {devices/lab_pin.sym} 1020 560 0 1 {name=l105 lab=vdd}
N 1020 560 1020 590 {lab=vdd}
N 1020 620 1040 620 {lab=vdd}
N 1040 620 1040 570 {lab=vdd}
N 1040 570 1020 570 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 780 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 780 0 0 {name=l106 lab=va}
N 1020 780 1040 780 {lab=vss}
N 1040 780 1040 830 {lab=vss}
N 1040 830 1020 830 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 780 0 0 {name=M11 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l107 lab=pb}
N 1180 780 1200 780 {lab=vss}
N 1200 780 1200 830 {lab=vss}
N 1200 830 1180 830 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 780 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1340 780 1360 780 {lab=vss}
N 1360 780 1360 830 {lab=vss}
N 1360 830 1340 830 {lab=vss}
N 1020 650 1020 700 {lab=st}
N 1020 700 1020 750 {lab=st}
N 1020 700 1180 700 {lab=st}
N 1180 700 1180 750 {lab=st}
N 1180 700 1260 700 {lab=st}
N 1260 700 1260 780 {lab=st}
N 1260 780 1300 780 {lab=st}
N 1340 750 1340 700 {lab=pg}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l108 lab=pg}
N 1020 810 1020 850 {lab=vss}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l109 lab=vss}
N 1180 810 1180 850 {lab=vss}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l110 lab=vss}
N 1340 810 1340 850 {lab=vss}
C {devices/lab_pin.sym} 1340 850 0 1 {name=l111 lab=vss}
T {M9 weak pull-up, on in preset
M10 lvt, releases M12 once
va nears a Vbe at every corner
M11 holds st low outside preset
M12 pulls pg down to start} 940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1540 500 0 1 {name=R12 W=2.85 L=416 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 500 0 0 {name=R13 W=2.85 L=416 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 1 {name=M23 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 600 0 0 {name=M24 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1540 470 1540 440 {lab=vddc}
N 1720 470 1720 440 {lab=vddc}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1700 500 0 0 {name=l113 lab=vss}
N 1540 530 1540 570 {lab=s23}
N 1720 530 1720 570 {lab=s24}
N 1540 600 1520 600 {lab=vddc}
N 1520 600 1520 440 {lab=vddc}
N 1720 600 1740 600 {lab=vddc}
N 1740 600 1740 440 {lab=vddc}
N 1580 600 1630 600 {lab=ad}
N 1630 600 1680 600 {lab=ad}
N 1540 630 1540 660 {lab=ad}
N 1540 660 1630 660 {lab=ad}
N 1630 660 1630 600 {lab=ad}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 880 0 1 {name=M1 L=8 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 880 0 0 {name=M2 L=8 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 880 0 1 {name=l114 lab=vb}
C {devices/lab_pin.sym} 1680 880 0 0 {name=l115 lab=va}
N 1540 660 1540 850 {lab=ad}
N 1720 630 1720 730 {lab=pg}
N 1720 730 1720 850 {lab=pg}
N 1540 910 1540 940 {lab=tail}
N 1540 940 1720 940 {lab=tail}
N 1720 940 1720 910 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1610 1010 0 0 {name=M25 L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1630 940 1630 980 {lab=tail}
C {devices/lab_pin.sym} 1590 1010 0 0 {name=l116 lab=ng}
N 1630 1010 1650 1010 {lab=vss}
N 1650 1010 1650 1060 {lab=vss}
N 1650 1060 1630 1060 {lab=vss}
N 1630 1040 1630 1080 {lab=vss}
N 1540 880 1520 880 {lab=vss}
N 1520 880 1520 1060 {lab=vss}
N 1520 1060 1630 1060 {lab=vss}
N 1720 880 1740 880 {lab=vss}
N 1740 880 1740 1060 {lab=vss}
N 1740 1060 1650 1060 {lab=vss}
C {devices/lab_pin.sym} 1630 1080 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 700 0 0 {name=M8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 700 0 0 {name=l118 lab=preset}
N 1880 700 1900 700 {lab=vddc}
N 1900 700 1900 650 {lab=vddc}
N 1900 650 1880 650 {lab=vddc}
N 1880 670 1880 440 {lab=vddc}
N 1720 730 1880 730 {lab=pg}
N 1720 780 1800 780 {lab=pg}
C {devices/lab_pin.sym} 1800 780 0 1 {name=l119 lab=pg}
T {a quarter of M3 at
its current density} 1340 630 0 0 0.2 0.2 {}
T {R12 and R13 0.85 of
four times R8, so the
loads always carry the
tail and pg has a single
operating point} 1300 470 0 0 0.2 0.2 {}
T {lvt, for inputs
down to 0.53 V
at 125 C, 320 um2
against offset} 1800 860 0 0 0.2 0.2 {}
T {half of M6, so the loop
crosses at 0.4 to 0.9 MHz
with 70 degrees of margin} 1760 990 0 0 0.2 0.2 {}
T {pg to vddc
outside preset} 1910 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 600 0 0 {name=M3 L=4 W=80 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 600 0 0 {name=M4 L=4 W=80 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 600 0 0 {name=M5 L=4 W=80 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 600 0 0 {name=M20 L=4 W=80 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2100 500 0 0 {name=R8 W=2.85 L=121.5 model=res_high_po spiceprefix=X mult=1}
N 2100 470 2100 440 {lab=vddc}
N 2100 530 2100 570 {lab=sR8}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l121 lab=pg}
N 2100 600 2120 600 {lab=vddc}
N 2120 600 2120 440 {lab=vddc}
C {sky130_fd_pr/res_high_po.sym} 2400 500 0 0 {name=R9 W=2.85 L=121.5 model=res_high_po spiceprefix=X mult=1}
N 2400 470 2400 440 {lab=vddc}
N 2400 530 2400 570 {lab=sR9}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l123 lab=pg}
N 2400 600 2420 600 {lab=vddc}
N 2420 600 2420 440 {lab=vddc}
C {sky130_fd_pr/res_high_po.sym} 2700 500 0 0 {name=R10 W=2.85 L=121.5 model=res_high_po spiceprefix=X mult=1}
N 2700 470 2700 440 {lab=vddc}
N 2700 530 2700 570 {lab=sR10}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2660 600 0 0 {name=l125 lab=pg}
N 2700 600 2720 600 {lab=vddc}
N 2720 600 2720 440 {lab=vddc}
C {sky130_fd_pr/res_high_po.sym} 3000 500 0 0 {name=R11 W=2.85 L=121.5 model=res_high_po spiceprefix=X mult=1}
N 3000 470 3000 440 {lab=vddc}
N 3000 530 3000 570 {lab=sR11}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l127 lab=pg}
N 3000 600 3020 600 {lab=vddc}
N 3020 600 3020 440 {lab=vddc}
T {all four equal, L = 4 um,
lvt for headroom above
va at 1.71 V and -40 C,
0.2 V across R8 to R11,
so a Vth step moves the
current seven times less} 2130 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2080 1180 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1960 1180 0 0 {name=R2 W=1.41 L=390 model=res_high_po spiceprefix=X mult=1}
N 2100 630 2100 840 {lab=va}
N 2100 840 2100 1150 {lab=va}
N 1960 1150 1960 1060 {lab=va}
N 1960 1060 2100 1060 {lab=va}
N 2100 840 2040 840 {lab=va}
C {devices/lab_pin.sym} 2040 840 0 0 {name=l128 lab=va}
C {devices/lab_pin.sym} 1940 1180 0 0 {name=l129 lab=vss}
N 2060 1180 2060 1240 {lab=vss}
N 2060 1240 2100 1240 {lab=vss}
N 2100 1210 2100 1240 {lab=vss}
N 2100 1240 2100 1400 {lab=vss}
N 1960 1210 1960 1400 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1080 0 0 {name=R1 W=1.41 L=33 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 2380 1180 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=16 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2600 1080 0 0 {name=R3 W=1.41 L=350 model=res_high_po spiceprefix=X mult=1}
N 2400 630 2400 840 {lab=vb}
N 2400 840 2400 1050 {lab=vb}
N 2600 1050 2600 1020 {lab=vb}
N 2600 1020 2400 1020 {lab=vb}
N 2400 840 2340 840 {lab=vb}
C {devices/lab_pin.sym} 2340 840 0 0 {name=l130 lab=vb}
N 2400 1110 2400 1150 {lab=ve2}
C {devices/lab_pin.sym} 2380 1080 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2580 1080 0 0 {name=l132 lab=vss}
N 2360 1180 2360 1240 {lab=vss}
N 2360 1240 2400 1240 {lab=vss}
N 2400 1210 2400 1240 {lab=vss}
N 2400 1240 2400 1400 {lab=vss}
N 2600 1110 2600 1400 {lab=vss}
T {eight times Q1} 2430 1240 0 0 0.2 0.2 {}
T {R2 / R1 sets the
temperature slope} 1800 1260 0 0 0.2 0.2 {}
T {R3 below R2, so a current
too small for Q1 and Q2
still pulls pg down} 2440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 780 0 0 {name=M26 L=1 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 900 0 0 {name=M6 L=4 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
N 2700 630 2700 700 {lab=ng}
N 2700 700 2700 750 {lab=ng}
N 2700 810 2700 870 {lab=x6}
N 2660 900 2620 900 {lab=ng}
N 2620 900 2620 700 {lab=ng}
N 2620 700 2700 700 {lab=ng}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l133 lab=ng}
C {devices/lab_pin.sym} 2660 780 0 0 {name=l134 lab=ncas}
N 2700 780 2720 780 {lab=vss}
N 2720 780 2720 900 {lab=vss}
N 2700 900 2720 900 {lab=vss}
N 2720 900 2720 950 {lab=vss}
N 2720 950 2700 950 {lab=vss}
N 2700 930 2700 1400 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 730 0 0 {name=M14 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2700 700 2820 700 {lab=ng}
C {devices/lab_pin.sym} 2780 730 0 0 {name=l135 lab=pb}
N 2820 730 2840 730 {lab=vss}
N 2840 730 2840 780 {lab=vss}
N 2840 780 2820 780 {lab=vss}
N 2820 760 2820 800 {lab=vss}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l136 lab=vss}
T {ng to vss
outside preset} 2860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 760 0 0 {name=R4 W=1.41 L=57 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 880 0 0 {name=M28 L=1 W=32 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3000 630 3000 730 {lab=ncas}
N 3000 680 3080 680 {lab=ncas}
C {devices/lab_pin.sym} 3080 680 0 1 {name=l137 lab=ncas}
N 3000 790 3000 850 {lab=ncd}
N 2960 880 2960 820 {lab=ncd}
N 2960 820 3000 820 {lab=ncd}
C {devices/lab_pin.sym} 2980 760 0 0 {name=l138 lab=vss}
N 3000 880 3020 880 {lab=vss}
N 3020 880 3020 930 {lab=vss}
N 3020 930 3000 930 {lab=vss}
N 3000 910 3000 1400 {lab=vss}
T {L = 4 um, low Vdsat
under the cascode} 2720 950 0 0 0.2 0.2 {}
T {one branch current through
R4 above a diode like M26,
so M6 and M7 sit at 0.2 V
and M27 keeps 0.2 V at 1.71 V} 2760 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3230 480 0 0 {name=M22 L=0.35 W=192 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3210 480 0 0 {name=l139 lab=pb}
N 3250 300 3250 450 {lab=vdd}
N 3250 480 3270 480 {lab=vdd}
N 3270 480 3270 430 {lab=vdd}
N 3270 430 3250 430 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3250 600 0 0 {name=R5 W=1.41 L=29.28 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 3250 720 0 0 {name=R6 W=1.41 L=6.49 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 3250 840 0 0 {name=R7 W=1.41 L=10.43 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 3230 600 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 3230 720 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 3230 840 0 0 {name=l142 lab=vss}
N 3250 510 3250 570 {lab=vdd_s}
N 3250 630 3250 660 {lab=tap_slow}
N 3250 660 3250 690 {lab=tap_slow}
N 3250 750 3250 780 {lab=tap_mid}
N 3250 780 3250 810 {lab=tap_mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3230 960 0 0 {name=M27 L=1 W=32 nf=2 mult=14 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3230 1080 0 0 {name=M7 L=4 W=32 nf=4 mult=14 model=nfet_01v8 spiceprefix=X}
N 3250 870 3250 900 {lab=tap_fast}
N 3250 900 3250 930 {lab=tap_fast}
N 3250 990 3250 1050 {lab=x7}
C {devices/lab_pin.sym} 3210 960 0 0 {name=l143 lab=ncas}
C {devices/lab_pin.sym} 3210 1080 0 0 {name=l144 lab=ng}
N 3250 960 3270 960 {lab=vss}
N 3270 960 3270 1080 {lab=vss}
N 3250 1080 3270 1080 {lab=vss}
N 3270 1080 3270 1130 {lab=vss}
N 3270 1130 3250 1130 {lab=vss}
N 3250 1110 3250 1400 {lab=vss}
N 3250 660 3670 660 {lab=tap_slow}
N 3250 780 4170 780 {lab=tap_mid}
N 3250 900 4670 900 {lab=tap_fast}
T {string header, about 40 ohm, so the taps
float and draw nothing outside preset} 3370 460 0 0 0.2 0.2 {}
T {0.80 V at the string current,
each string resistor two in
parallel against mismatch} 3370 590 0 0 0.2 0.2 {}
T {0.20 V} 3370 710 0 0 0.2 0.2 {}
T {0.30 V} 3370 830 0 0 0.2 0.2 {}
T {fourteen times M26} 3370 950 0 0 0.2 0.2 {}
T {fourteen times M6, cascoded so
the string current holds while
the fast tap moves with vdd} 3370 1070 0 0 0.2 0.2 {}
