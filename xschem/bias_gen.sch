v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 1220 200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -80 60 0 0 {name=p2 lab=en}
C {devices/opin.sym} 2440 100 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 1780 100 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -80 -100 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -80 220 2 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 120 2 0 {name=l4 lab=vss}
N 20 30 20 60 {lab=enb}
N 20 60 20 90 {lab=enb}
N 20 60 60 60 {lab=enb}
C {devices/lab_pin.sym} 60 60 2 0 {name=l5 lab=enb}
N -20 0 -20 60 {lab=en}
N -20 60 -20 120 {lab=en}
N -80 60 -20 60 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 0 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=enb}
C {sky130_fd_pr/res_xhigh_po.sym} 220 100 0 0 {name=R1 W=0.35 L=19 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 200 100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 220 2 0 {name=l11 lab=vss}
N 220 30 220 70 {lab=rtop}
N 220 130 220 160 {lab=nb}
N 220 160 220 190 {lab=nb}
N 180 220 180 160 {lab=nb}
N 180 160 220 160 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 250 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 340 220 2 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 220 0 0 {name=M8 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 250 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 460 220 2 0 {name=l15 lab=vss}
N 220 160 300 160 {lab=nb}
N 300 160 300 220 {lab=nb}
N 300 160 420 160 {lab=nb}
N 420 160 420 220 {lab=nb}
N 340 190 380 190 {lab=tn}
C {devices/lab_pin.sym} 380 190 2 0 {name=l16 lab=tn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=M9 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 460 0 2 0 {name=l18 lab=vdd}
N 460 30 460 60 {lab=pb}
N 460 60 460 100 {lab=pb}
N 460 100 460 190 {lab=pb}
N 420 0 420 60 {lab=pb}
N 420 60 460 60 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 580 0 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l21 lab=en}
N 580 30 580 100 {lab=pb}
N 460 100 580 100 {lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=M11 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 700 0 2 0 {name=l23 lab=vdd}
N 660 0 660 100 {lab=pb}
N 580 100 660 100 {lab=pb}
N 700 30 700 70 {lab=tp}
C {devices/lab_pin.sym} 700 70 2 0 {name=l24 lab=tp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=M16 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 120 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 120 0 0 {name=l26 lab=rep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 120 0 0 {name=M17 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 120 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 940 120 0 0 {name=l28 lab=vctrl}
N 820 90 820 60 {lab=tp}
N 820 60 900 60 {lab=tp}
N 900 60 980 60 {lab=tp}
N 980 60 980 90 {lab=tp}
N 900 40 900 60 {lab=tp}
C {devices/lab_pin.sym} 900 40 0 0 {name=l29 lab=tp}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 820 300 2 0 {name=l31 lab=vss}
N 820 150 820 230 {lab=za}
N 820 230 820 270 {lab=za}
N 780 300 780 230 {lab=za}
N 780 230 820 230 {lab=za}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=M19 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 330 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 700 300 2 0 {name=l33 lab=vss}
N 660 300 660 230 {lab=za}
N 660 230 780 230 {lab=za}
N 700 270 740 270 {lab=vbn}
C {devices/lab_pin.sym} 740 270 2 0 {name=l34 lab=vbn}
N 820 230 860 230 {lab=za}
C {devices/lab_pin.sym} 860 230 2 0 {name=l35 lab=za}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M30 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 330 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 980 300 2 0 {name=l37 lab=vss}
N 980 150 980 230 {lab=ya}
N 980 230 980 270 {lab=ya}
N 940 300 940 230 {lab=ya}
N 940 230 980 230 {lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=M31 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1100 300 2 0 {name=l39 lab=vss}
N 1060 300 1060 230 {lab=ya}
N 980 230 1060 230 {lab=ya}
N 1100 270 1140 270 {lab=xa}
C {devices/lab_pin.sym} 1140 270 2 0 {name=l40 lab=xa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M28 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 0 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1440 0 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M14 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=M15 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1700 0 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l51 lab=rep}
N 1320 30 1320 100 {lab=wa}
N 1320 100 1320 170 {lab=wa}
N 1280 0 1280 100 {lab=wa}
N 1280 100 1320 100 {lab=wa}
N 1400 0 1400 100 {lab=wa}
N 1320 100 1400 100 {lab=wa}
N 1440 30 1440 70 {lab=za}
C {devices/lab_pin.sym} 1440 70 2 0 {name=l52 lab=za}
N 1580 30 1580 100 {lab=xa}
N 1580 100 1580 170 {lab=xa}
N 1540 0 1540 100 {lab=xa}
N 1540 100 1580 100 {lab=xa}
N 1660 0 1660 100 {lab=xa}
N 1580 100 1660 100 {lab=xa}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l53 lab=xa}
N 1700 30 1700 100 {lab=vbn}
N 1700 100 1700 170 {lab=vbn}
N 1700 100 1780 100 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1700 200 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l56 lab=enb}
N 1320 230 1320 260 {lab=tn}
N 1320 260 1450 260 {lab=tn}
N 1450 260 1580 260 {lab=tn}
N 1580 230 1580 260 {lab=tn}
N 1450 260 1450 280 {lab=tn}
C {devices/lab_pin.sym} 1450 280 2 0 {name=l57 lab=tn}
N 1220 200 1280 200 {lab=vctrl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M20 L=0.35 W=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1920 0 2 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 0 0 0 {name=M21 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2060 0 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l62 lab=vctrl}
N 1920 30 1920 100 {lab=rep}
N 1920 100 1990 100 {lab=rep}
N 1990 100 2060 100 {lab=rep}
N 2060 30 2060 100 {lab=rep}
N 1880 0 1880 100 {lab=rep}
N 1880 100 1920 100 {lab=rep}
N 2060 100 2100 100 {lab=rep}
C {devices/lab_pin.sym} 2100 100 2 0 {name=l63 lab=rep}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1970 200 0 0 {name=M22 L=0.15 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1990 200 2 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1950 200 0 0 {name=l65 lab=vdd}
N 1990 100 1990 170 {lab=rep}
C {sky130_fd_pr/nfet_01v8.sym} 1970 330 0 0 {name=M23 L=0.5 W=1.2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1990 360 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1990 330 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1950 330 0 0 {name=l68 lab=vbn}
N 1990 230 1990 300 {lab=rt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M24 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2220 0 2 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=M25 L=0.35 W=12 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2360 0 2 0 {name=l72 lab=vdd}
N 2220 30 2220 100 {lab=vbp}
N 2180 0 2180 100 {lab=vbp}
N 2180 100 2220 100 {lab=vbp}
N 2220 100 2290 100 {lab=vbp}
N 2290 100 2320 100 {lab=vbp}
N 2320 0 2320 100 {lab=vbp}
N 2320 100 2360 100 {lab=vbp}
N 2360 30 2360 100 {lab=vbp}
N 2360 100 2440 100 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2460 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2480 0 2 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 2440 0 0 0 {name=l75 lab=en}
N 2480 30 2480 100 {lab=vbp}
N 2440 100 2480 100 {lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2270 200 0 0 {name=M26 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2290 200 2 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2250 200 0 0 {name=l77 lab=vdd}
N 2290 100 2290 170 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 2270 330 0 0 {name=M27 L=0.5 W=1.2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2290 360 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2290 330 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2250 330 0 0 {name=l80 lab=vbn}
N 2290 230 2290 265 {lab=vt}
N 2290 265 2290 300 {lab=vt}
N 2290 265 2330 265 {lab=vt}
C {devices/lab_pin.sym} 2330 265 2 0 {name=l81 lab=vt}
T {enable and reference: R1 gives about 10 uA, so the loop has no zero-current state; M3, M4 and M10 hold vbn, vbp and the pfet tail off when disabled} -80 -340 0 0 0.2 0.2 {}
T {feedback amplifier: nfet and pfet pairs folded into two mirrors, so vbn swings to either rail over the window} -80 -310 0 0 0.2 0.2 {}
T {M12, M13: lvt pair, works down to vctrl = 0.5 V; M16, M17: lvt pair, works up to vctrl = 1.3 V at ff; every mirror 1:1 at L = 1 um} -80 -280 0 0 0.2 0.2 {}
T {replica half cell: M20 and M21 are half of the delay-cell loads, M22 half of its input device, M23 20 units, half the tail} -80 -250 0 0 0.2 0.2 {}
T {vbp output stage: M24 and M25 are the delay-cell loads, so R = 1 / gm of the load; M27 40 units carry 1.6 times the proportional pump or more} -80 -220 0 0 0.2 0.2 {}
