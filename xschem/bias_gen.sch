v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 370 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vdd}
T {logic, 2:1 for equal edges} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 430 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l8 lab=vss}
T {logic} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l12 lab=vss}
T {holds vbn at vss when disabled} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l16 lab=vdd}
T {holds vbp at vdd when disabled} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l17 lab=rtop}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l20 lab=vdd}
T {cuts the bias current when disabled} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 400 0 0 {name=R1 W=0.35 L=19 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l21 lab=rtop}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l23 lab=vss}
T {about 10 uA, so the loop has no zero-current state} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} -20 700 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 20 730 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l27 lab=vss}
T {bias diode, long for matching} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l28 lab=tn}
C {devices/lab_pin.sym} 380 700 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 420 730 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l31 lab=vss}
T {nfet pair tail, 1:1} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M8 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 780 700 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 820 730 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l35 lab=vss}
T {feeds the pfet bias diode} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=M9 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l36 lab=pb}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l37 lab=pb}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l39 lab=vdd}
T {pfet bias diode} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l40 lab=pb}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l43 lab=vdd}
T {turns the pfet tail off when disabled} 1660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=M11 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l44 lab=tp}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l47 lab=vdd}
T {pfet pair tail, 1:1} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l48 lab=xa}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l49 lab=rep}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l50 lab=tn}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l51 lab=vss}
T {lvt pair, works down to vctrl = 0.5 V} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l52 lab=wa}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l53 lab=vctrl}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l54 lab=tn}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l55 lab=vss}
T {matches M12} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=M16 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l56 lab=za}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l57 lab=rep}
C {devices/lab_pin.sym} 820 970 0 0 {name=l58 lab=tp}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l59 lab=vdd}
T {lvt pair, works up to vctrl = 1.3 V at ff} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M17 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l60 lab=ya}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l61 lab=vctrl}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l62 lab=tp}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l63 lab=vdd}
T {matches M16} 1260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=M14 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l64 lab=xa}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l65 lab=xa}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l67 lab=vdd}
T {pull-up diode} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=M15 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l69 lab=xa}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l71 lab=vdd}
T {pull-up output, 1:1} 2060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=M28 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l72 lab=wa}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l73 lab=wa}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l75 lab=vdd}
T {folds M13 down} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l76 lab=za}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l77 lab=wa}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l79 lab=vdd}
T {matches M28} 460 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l80 lab=za}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l81 lab=za}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l83 lab=vss}
T {pull-down diode} 860 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M19 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l85 lab=za}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l87 lab=vss}
T {pull-down output, 1:1} 1260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M30 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l88 lab=ya}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l89 lab=ya}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l91 lab=vss}
T {folds M17 up} 1660 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=M31 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l92 lab=xa}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l93 lab=ya}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l95 lab=vss}
T {matches M30} 2060 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M20 L=0.35 W=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l96 lab=rep}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l97 lab=rep}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l99 lab=vdd}
T {half of the delay-cell load} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M21 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l100 lab=rep}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l101 lab=vctrl}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l103 lab=vdd}
T {matches M20} 460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=M22 L=0.15 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l104 lab=rep}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l106 lab=rt}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l107 lab=vss}
T {half of the delay-cell input device, fully on} 860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M23 L=0.5 W=1.2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l108 lab=rt}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l111 lab=vss}
T {20 units, half the tail} 1260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=M24 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l112 lab=vbp}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l115 lab=vdd}
T {delay-cell load, so R = 1 / gm of the load} 1660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1600 0 0 {name=M25 L=0.35 W=12 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l116 lab=vbp}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l117 lab=vbp}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l119 lab=vdd}
T {matches M24} 2060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=M26 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l120 lab=vbp}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l122 lab=vt}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l123 lab=vss}
T {delay-cell input device, fully on} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=M27 L=0.5 W=1.2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l124 lab=vt}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l125 lab=vbn}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l127 lab=vss}
T {40 units carry 1.67 times the proportional pump} 460 1880 0 0 0.2 0.2 {}
