v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preset decode: 00 and 11 mid-window, 01 fast guard, 10 slow guard} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=I1p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=I1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 160 0 0 {name=l3 lab=pb}
C {devices/lab_pin.sym} 40 160 0 0 {name=l4 lab=preset}
T {logic, 0.35 um pfets against leakage at 125 C} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=I2p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=I2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 250 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 160 0 0 {name=l7 lab=t1b}
C {devices/lab_pin.sym} 240 160 0 0 {name=l8 lab=tap1}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=I3p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=I3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 250 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 160 0 0 {name=l11 lab=t0b}
C {devices/lab_pin.sym} 440 160 0 0 {name=l12 lab=tap0}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=N1p0 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l14 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=N1p1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l16 lab=t1b}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=N1p2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l18 lab=tap0}
C {devices/lab_pin.sym} 980 160 0 0 {name=l19 lab=fastb}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=N1n0 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 220 0 0 {name=l20 lab=preset}
C {devices/lab_pin.sym} 920 220 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 310 0 0 {name=N1n1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 310 0 0 {name=l22 lab=t1b}
C {devices/lab_pin.sym} 920 310 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=N1n2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l24 lab=tap0}
C {devices/lab_pin.sym} 920 430 0 0 {name=l25 lab=vss}
T {series nfets widened by the stack height} 700 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=N2p0 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l27 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=N2p1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l29 lab=tap1}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=N2p2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l31 lab=t0b}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l32 lab=slowb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=N2n0 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l33 lab=preset}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 310 0 0 {name=N2n1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 310 0 0 {name=l35 lab=tap1}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=N2n2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l37 lab=t0b}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=N3p0 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l40 lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=N3p1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l42 lab=fastb}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=N3p2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l44 lab=slowb}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l45 lab=midb}
C {sky130_fd_pr/nfet_01v8.sym} 1700 220 0 0 {name=N3n0 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l46 lab=preset}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 310 0 0 {name=N3n1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 310 0 0 {name=l48 lab=fastb}
C {devices/lab_pin.sym} 1720 310 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=N3n2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l50 lab=slowb}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 100 0 0 {name=I4p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 220 0 0 {name=I4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 70 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l54 lab=fast}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l55 lab=fastb}
C {sky130_fd_pr/pfet_01v8.sym} 2160 100 0 0 {name=I5p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 220 0 0 {name=I5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 70 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2240 160 0 0 {name=l58 lab=slow}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l59 lab=slowb}
C {sky130_fd_pr/pfet_01v8.sym} 2360 100 0 0 {name=I6p L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 220 0 0 {name=I6n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 70 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2440 160 0 0 {name=l62 lab=mid}
C {devices/lab_pin.sym} 2300 160 0 0 {name=l63 lab=midb}
T {tap current reference: the bandgap-weighted current Vbe/R2 + dVbe/R1, mirrored into the string from vdd, so each tap sits a fixed drop below vdd} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=M3 L=4 W=80 nf=8 mult=4 model=pfet_01v8_lvt spiceprefix=X}
T {lvt: headroom above ng at 1.71 V and -40 C} 1040 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M4 L=4 W=80 nf=8 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=M5 L=4 W=80 nf=8 mult=4 model=pfet_01v8_lvt spiceprefix=X}
T {copy of M4 to the sink mirror} 1440 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 880 0 0 {name=R8 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l64 lab=vddc}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l66 lab=vddc}
C {sky130_fd_pr/res_high_po.sym} 1220 880 0 0 {name=R9 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l67 lab=vddc}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l69 lab=vddc}
C {sky130_fd_pr/res_high_po.sym} 1420 880 0 0 {name=R10 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l70 lab=vddc}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l72 lab=vddc}
T {source degeneration, about 5 kOhm, raises the mirrors' output resistance so the taps hold over vdd} 1040 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 880 0 0 {name=M16 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {core supply, off outside preset against lvt leakage at 125 C} 1740 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 850 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1680 880 0 0 {name=l74 lab=pb}
C {devices/lab_pin.sym} 1720 910 0 0 {name=l75 lab=vddc}
C {sky130_fd_pr/pfet_01v8.sym} 1500 880 0 0 {name=M8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off outside preset} 1540 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l76 lab=vddc}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l77 lab=preset}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=M1 L=4 W=160 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, wide: weak inversion, so the pair holds x = y} 1040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=M2 L=4 W=160 nf=8 mult=2 model=nfet_01v8_lvt spiceprefix=X}
T {twice M1, so the zero-current state starts up} 1240 1110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1300 0 0 {name=R2 W=1.41 L=390 model=res_high_po spiceprefix=X mult=1}
T {R2 / R1 sets the temperature slope} 920 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 1300 0 0 {name=R1 W=1.41 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 1200 1400 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l86 lab=vss}
T {eight times the density of Q1} 1240 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 1300 0 0 {name=R3 W=1.41 L=390 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=M9 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, on in preset} 740 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 970 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l90 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M11 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l93 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 860 1000 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {start-up} 900 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 1030 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 1250 0 0 {name=M13 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l96 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=M6 L=8 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M7 L=8 W=16 nf=2 mult=14 model=nfet_01v8 spiceprefix=X}
T {14 times M6, long for output resistance} 1640 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M14 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l100 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 850 0 0 {name=M22 L=0.35 W=96 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {string header, about 75 ohm, so the taps float and draw nothing outside preset} 1640 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l102 lab=pb}
C {sky130_fd_pr/res_high_po.sym} 1620 970 0 0 {name=R5 W=1.41 L=20.31 model=res_high_po spiceprefix=X mult=1}
T {0.99 V at the string current} 1640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 1170 0 0 {name=R6 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=2}
T {10 mV} 1640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 1370 0 0 {name=R7 W=1.41 L=0.967 model=res_high_po spiceprefix=X mult=1}
T {0.10 V} 1640 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=M15n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 800 0 0 {name=M15p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l106 lab=slow}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l107 lab=slowb}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 800 0 0 {name=M17n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 800 0 0 {name=M17p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2030 800 0 0 {name=l110 lab=mid}
C {devices/lab_pin.sym} 2130 800 0 0 {name=l111 lab=midb}
C {devices/lab_pin.sym} 2070 800 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2170 800 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 800 0 0 {name=M19n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=M19p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l114 lab=fast}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l115 lab=fastb}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l117 lab=vdd}
T {lvt transmission gates, conduct at mid-rail at ss and -40 C} 1780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 800 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 2560 830 0 0 {name=l118 lab=vdd}
T {22 units of 1.82 pF, 40 pF at tt, sized with the pump unit for damping near 1} 2580 810 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 740 0 0 {name=l119 lab=vctrl}
C {devices/iopin.sym} -200 100 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -200 160 0 0 {name=p2 lab=preset}
C {devices/ipin.sym} -200 220 0 0 {name=p3 lab=tap1}
C {devices/ipin.sym} -200 280 0 0 {name=p4 lab=tap0}
C {devices/iopin.sym} -200 340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p6 lab=vss}
N 120 70 120 100 {lab=vdd}
N 120 220 120 250 {lab=vss}
N 120 130 120 190 {lab=pb}
N 120 160 180 160 {lab=pb}
N 80 100 80 160 {lab=preset}
N 80 160 80 220 {lab=preset}
N 40 160 80 160 {lab=preset}
N 320 70 320 100 {lab=vdd}
N 320 220 320 250 {lab=vss}
N 320 130 320 190 {lab=t1b}
N 320 160 380 160 {lab=t1b}
N 280 100 280 160 {lab=tap1}
N 280 160 280 220 {lab=tap1}
N 240 160 280 160 {lab=tap1}
N 520 70 520 100 {lab=vdd}
N 520 220 520 250 {lab=vss}
N 520 130 520 190 {lab=t0b}
N 520 160 580 160 {lab=t0b}
N 480 100 480 160 {lab=tap0}
N 480 160 480 220 {lab=tap0}
N 440 160 480 160 {lab=tap0}
N 720 70 720 100 {lab=vdd}
N 720 130 720 160 {lab=fastb}
N 820 70 820 100 {lab=vdd}
N 820 130 820 160 {lab=fastb}
N 920 70 920 100 {lab=vdd}
N 920 130 920 160 {lab=fastb}
N 720 160 920 160 {lab=fastb}
N 920 160 980 160 {lab=fastb}
N 920 190 920 160 {lab=fastb}
N 920 280 920 250 {lab=fastb_1}
N 920 400 920 430 {lab=vss}
N 920 370 920 340 {lab=fastb_0}
N 1120 70 1120 100 {lab=vdd}
N 1120 130 1120 160 {lab=slowb}
N 1220 70 1220 100 {lab=vdd}
N 1220 130 1220 160 {lab=slowb}
N 1320 70 1320 100 {lab=vdd}
N 1320 130 1320 160 {lab=slowb}
N 1120 160 1320 160 {lab=slowb}
N 1320 160 1380 160 {lab=slowb}
N 1320 190 1320 160 {lab=slowb}
N 1320 280 1320 250 {lab=slowb_1}
N 1320 400 1320 430 {lab=vss}
N 1320 370 1320 340 {lab=slowb_0}
N 1520 70 1520 100 {lab=vdd}
N 1520 130 1520 160 {lab=midb}
N 1620 70 1620 100 {lab=vdd}
N 1620 130 1620 160 {lab=midb}
N 1720 70 1720 100 {lab=vdd}
N 1720 130 1720 160 {lab=midb}
N 1520 160 1720 160 {lab=midb}
N 1720 160 1780 160 {lab=midb}
N 1720 190 1720 160 {lab=midb}
N 1720 280 1720 250 {lab=midb_1}
N 1720 400 1720 430 {lab=vss}
N 1720 370 1720 340 {lab=midb_0}
N 1980 70 1980 100 {lab=vdd}
N 1980 220 1980 250 {lab=vss}
N 1980 130 1980 190 {lab=fast}
N 1980 160 2040 160 {lab=fast}
N 1940 100 1940 160 {lab=fastb}
N 1940 160 1940 220 {lab=fastb}
N 1900 160 1940 160 {lab=fastb}
N 2180 70 2180 100 {lab=vdd}
N 2180 220 2180 250 {lab=vss}
N 2180 130 2180 190 {lab=slow}
N 2180 160 2240 160 {lab=slow}
N 2140 100 2140 160 {lab=slowb}
N 2140 160 2140 220 {lab=slowb}
N 2100 160 2140 160 {lab=slowb}
N 2380 70 2380 100 {lab=vdd}
N 2380 220 2380 250 {lab=vss}
N 2380 130 2380 190 {lab=mid}
N 2380 160 2440 160 {lab=mid}
N 2340 100 2340 160 {lab=midb}
N 2340 160 2340 220 {lab=midb}
N 2300 160 2340 160 {lab=midb}
N 1020 910 1020 970 {lab=s3}
N 1220 910 1220 970 {lab=s4}
N 1420 910 1420 970 {lab=s5}
N 1720 850 1720 880 {lab=vdd}
N 880 940 1520 940 {lab=pg}
N 980 1000 980 940 {lab=pg}
N 1180 1000 1180 940 {lab=pg}
N 1380 1000 1380 940 {lab=pg}
N 1220 1030 1260 1030 {lab=pg}
N 1260 1030 1260 940 {lab=pg}
N 1520 850 1520 880 {lab=vddc}
N 1520 910 1520 940 {lab=pg}
N 1020 1030 1020 1070 {lab=ng}
N 1220 1030 1220 1070 {lab=pg}
N 1020 1050 980 1050 {lab=ng}
N 980 1050 980 1180 {lab=ng}
N 680 1180 1180 1180 {lab=ng}
N 1180 1180 1180 1100 {lab=ng}
N 1020 1130 1020 1270 {lab=x}
N 900 1270 900 1220 {lab=x}
N 900 1220 1020 1220 {lab=x}
N 1220 1130 1220 1270 {lab=y}
N 1220 1330 1220 1370 {lab=q2e}
N 1320 1270 1320 1220 {lab=y}
N 1320 1220 1220 1220 {lab=y}
N 720 970 720 1000 {lab=vdd}
N 720 1100 720 1130 {lab=vss}
N 620 1100 620 1130 {lab=vss}
N 720 1030 720 1070 {lab=s}
N 620 1070 620 1050 {lab=s}
N 620 1050 720 1050 {lab=s}
N 720 1050 780 1050 {lab=s}
N 680 1100 680 1180 {lab=ng}
N 880 1000 880 1030 {lab=vss}
N 880 970 880 940 {lab=pg}
N 840 1000 780 1000 {lab=s}
N 780 1000 780 1050 {lab=s}
N 780 1250 780 1280 {lab=vss}
N 780 1220 780 1180 {lab=ng}
N 1420 1030 1420 1470 {lab=nd}
N 1420 1500 1420 1530 {lab=vss}
N 1620 1500 1620 1530 {lab=vss}
N 1520 1500 1520 1530 {lab=vss}
N 1380 1500 1380 1440 {lab=nd}
N 1380 1440 1420 1440 {lab=nd}
N 1420 1440 1580 1440 {lab=nd}
N 1580 1440 1580 1500 {lab=nd}
N 1520 1470 1520 1440 {lab=nd}
N 1620 820 1620 850 {lab=vdd}
N 1620 880 1620 940 {lab=vtop}
N 1620 1000 1620 1140 {lab=t_slow}
N 1620 1200 1620 1340 {lab=t_mid}
N 1620 1400 1620 1470 {lab=t_fast}
N 1820 770 1820 740 {lab=vctrl}
N 1920 770 1920 740 {lab=vctrl}
N 1820 830 1820 860 {lab=t_slow}
N 1920 830 1920 860 {lab=t_slow}
N 1820 860 1920 860 {lab=t_slow}
N 1920 860 1920 1070 {lab=t_slow}
N 1920 1070 1620 1070 {lab=t_slow}
N 2070 770 2070 740 {lab=vctrl}
N 2170 770 2170 740 {lab=vctrl}
N 2070 830 2070 860 {lab=t_mid}
N 2170 830 2170 860 {lab=t_mid}
N 2070 860 2170 860 {lab=t_mid}
N 2170 860 2170 1270 {lab=t_mid}
N 2170 1270 1620 1270 {lab=t_mid}
N 2320 770 2320 740 {lab=vctrl}
N 2420 770 2420 740 {lab=vctrl}
N 2320 830 2320 860 {lab=t_fast}
N 2420 830 2420 860 {lab=t_fast}
N 2320 860 2420 860 {lab=t_fast}
N 2420 860 2420 1430 {lab=t_fast}
N 2420 1430 1620 1430 {lab=t_fast}
N 1820 740 2420 740 {lab=vctrl}
N 2420 740 2560 740 {lab=vctrl}
N 2560 740 2560 770 {lab=vctrl}
N 2560 740 2640 740 {lab=vctrl}
