v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=preset}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=pb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {logic, 0.35 um against leakage at ff and 125 C} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l6 lab=preset}
C {devices/lab_pin.sym} 860 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 860 200 0 0 {name=l8 lab=vss}
T {logic, minimum} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=M3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l11 lab=pr}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l12 lab=vdd}
T {logic, 0.35 um against leakage at ff and 125 C} 1420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l13 lab=pr}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l16 lab=vss}
T {logic, minimum} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 200 0 0 {name=M5 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l18 lab=tap1}
C {devices/lab_pin.sym} 2780 230 0 0 {name=l19 lab=t1b}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l20 lab=vdd}
T {logic, 0.35 um against leakage at ff and 125 C} 2700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l21 lab=t1b}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l22 lab=tap1}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l24 lab=vss}
T {logic, minimum} 3340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M7 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 460 0 0 {name=l26 lab=tap0}
C {devices/lab_pin.sym} 220 490 0 0 {name=l27 lab=t0b}
C {devices/lab_pin.sym} 220 460 0 0 {name=l28 lab=vdd}
T {logic, 0.35 um against leakage at ff and 125 C} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l29 lab=t0b}
C {devices/lab_pin.sym} 820 460 0 0 {name=l30 lab=tap0}
C {devices/lab_pin.sym} 860 490 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 860 460 0 0 {name=l32 lab=vss}
T {logic, minimum} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 460 0 0 {name=M9 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l34 lab=t1b}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l35 lab=c01b}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l36 lab=vdd}
T {logic, parallel pull-up, long against leakage} 1420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 460 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l37 lab=c01b_0}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l38 lab=t1b}
C {devices/lab_pin.sym} 2140 490 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l40 lab=vss}
T {series pull-down, widened by the stack height} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 460 0 0 {name=M10 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 430 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2740 460 0 0 {name=l42 lab=tap0}
C {devices/lab_pin.sym} 2780 490 0 0 {name=l43 lab=c01b}
C {devices/lab_pin.sym} 2780 460 0 0 {name=l44 lab=vdd}
T {logic, parallel pull-up, long against leakage} 2700 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 460 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l45 lab=c01b}
C {devices/lab_pin.sym} 3380 460 0 0 {name=l46 lab=tap0}
C {devices/lab_pin.sym} 3420 490 0 0 {name=l47 lab=c01b_0}
C {devices/lab_pin.sym} 3420 460 0 0 {name=l48 lab=vss}
T {series pull-down, widened by the stack height} 3340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=M13 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 720 0 0 {name=l50 lab=tap1}
C {devices/lab_pin.sym} 220 750 0 0 {name=l51 lab=c10b}
C {devices/lab_pin.sym} 220 720 0 0 {name=l52 lab=vdd}
T {logic, parallel pull-up, long against leakage} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 0 {name=l53 lab=c10b_0}
C {devices/lab_pin.sym} 820 720 0 0 {name=l54 lab=tap1}
C {devices/lab_pin.sym} 860 750 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 720 0 0 {name=l56 lab=vss}
T {series pull-down, widened by the stack height} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=M14 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l58 lab=t0b}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l59 lab=c10b}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l60 lab=vdd}
T {logic, parallel pull-up, long against leakage} 1420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 720 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 690 0 0 {name=l61 lab=c10b}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l62 lab=t0b}
C {devices/lab_pin.sym} 2140 750 0 0 {name=l63 lab=c10b_0}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l64 lab=vss}
T {series pull-down, widened by the stack height} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 720 0 0 {name=M17 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 690 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2740 720 0 0 {name=l66 lab=pr}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l67 lab=midb}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l68 lab=vdd}
T {logic, parallel pull-up, long against leakage} 2700 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 720 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 690 0 0 {name=l69 lab=midb_0}
C {devices/lab_pin.sym} 3380 720 0 0 {name=l70 lab=pr}
C {devices/lab_pin.sym} 3420 750 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3420 720 0 0 {name=l72 lab=vss}
T {series pull-down, widened by the stack height} 3340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M18 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 980 0 0 {name=l74 lab=c01b}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l75 lab=midb}
C {devices/lab_pin.sym} 220 980 0 0 {name=l76 lab=vdd}
T {logic, parallel pull-up, long against leakage} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 980 0 0 {name=M21 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 950 0 0 {name=l77 lab=midb_1}
C {devices/lab_pin.sym} 820 980 0 0 {name=l78 lab=c01b}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l79 lab=midb_0}
C {devices/lab_pin.sym} 860 980 0 0 {name=l80 lab=vss}
T {series pull-down, widened by the stack height} 780 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 980 0 0 {name=M19 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l82 lab=c10b}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l83 lab=midb}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l84 lab=vdd}
T {logic, parallel pull-up, long against leakage} 1420 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 980 0 0 {name=M22 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 950 0 0 {name=l85 lab=midb}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l86 lab=c10b}
C {devices/lab_pin.sym} 2140 1010 0 0 {name=l87 lab=midb_1}
C {devices/lab_pin.sym} 2140 980 0 0 {name=l88 lab=vss}
T {series pull-down, widened by the stack height} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 980 0 0 {name=M23 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 950 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2740 980 0 0 {name=l90 lab=pr}
C {devices/lab_pin.sym} 2780 1010 0 0 {name=l91 lab=fastb}
C {devices/lab_pin.sym} 2780 980 0 0 {name=l92 lab=vdd}
T {logic, parallel pull-up, long against leakage} 2700 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 980 0 0 {name=M26 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 950 0 0 {name=l93 lab=fastb_0}
C {devices/lab_pin.sym} 3380 980 0 0 {name=l94 lab=pr}
C {devices/lab_pin.sym} 3420 1010 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3420 980 0 0 {name=l96 lab=vss}
T {series pull-down, widened by the stack height} 3340 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=M24 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l98 lab=t1b}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l99 lab=fastb}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l100 lab=vdd}
T {logic, parallel pull-up, long against leakage} 140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1240 0 0 {name=M27 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l101 lab=fastb_1}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l102 lab=t1b}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l103 lab=fastb_0}
C {devices/lab_pin.sym} 860 1240 0 0 {name=l104 lab=vss}
T {series pull-down, widened by the stack height} 780 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1240 0 0 {name=M25 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1210 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1460 1240 0 0 {name=l106 lab=tap0}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l107 lab=fastb}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l108 lab=vdd}
T {logic, parallel pull-up, long against leakage} 1420 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1240 0 0 {name=M28 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1210 0 0 {name=l109 lab=fastb}
C {devices/lab_pin.sym} 2100 1240 0 0 {name=l110 lab=tap0}
C {devices/lab_pin.sym} 2140 1270 0 0 {name=l111 lab=fastb_1}
C {devices/lab_pin.sym} 2140 1240 0 0 {name=l112 lab=vss}
T {series pull-down, widened by the stack height} 2060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1240 0 0 {name=M29 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1210 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2740 1240 0 0 {name=l114 lab=pr}
C {devices/lab_pin.sym} 2780 1270 0 0 {name=l115 lab=slowb}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l116 lab=vdd}
T {logic, parallel pull-up, long against leakage} 2700 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1240 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1210 0 0 {name=l117 lab=slowb_0}
C {devices/lab_pin.sym} 3380 1240 0 0 {name=l118 lab=pr}
C {devices/lab_pin.sym} 3420 1270 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3420 1240 0 0 {name=l120 lab=vss}
T {series pull-down, widened by the stack height} 3340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=M30 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l122 lab=tap1}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l123 lab=slowb}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l124 lab=vdd}
T {logic, parallel pull-up, long against leakage} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l125 lab=slowb_1}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l126 lab=tap1}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l127 lab=slowb_0}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l128 lab=vss}
T {series pull-down, widened by the stack height} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1500 0 0 {name=M31 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l130 lab=t0b}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l131 lab=slowb}
C {devices/lab_pin.sym} 1500 1500 0 0 {name=l132 lab=vdd}
T {logic, parallel pull-up, long against leakage} 1420 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1500 0 0 {name=M34 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1470 0 0 {name=l133 lab=slowb}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l134 lab=t0b}
C {devices/lab_pin.sym} 2140 1530 0 0 {name=l135 lab=slowb_1}
C {devices/lab_pin.sym} 2140 1500 0 0 {name=l136 lab=vss}
T {series pull-down, widened by the stack height} 2060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1500 0 0 {name=M35 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1470 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2740 1500 0 0 {name=l138 lab=midb}
C {devices/lab_pin.sym} 2780 1530 0 0 {name=l139 lab=mid}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l140 lab=vdd}
T {logic, 0.35 um against leakage at ff and 125 C} 2700 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1500 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1470 0 0 {name=l141 lab=mid}
C {devices/lab_pin.sym} 3380 1500 0 0 {name=l142 lab=midb}
C {devices/lab_pin.sym} 3420 1530 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3420 1500 0 0 {name=l144 lab=vss}
T {logic, minimum} 3340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=M37 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l146 lab=fastb}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l147 lab=fast}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l148 lab=vdd}
T {logic, 0.35 um against leakage at ff and 125 C} 140 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l149 lab=fast}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l150 lab=fastb}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l152 lab=vss}
T {logic, minimum} 780 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1760 0 0 {name=M39 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1460 1760 0 0 {name=l154 lab=slowb}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l155 lab=slow}
C {devices/lab_pin.sym} 1500 1760 0 0 {name=l156 lab=vdd}
T {logic, 0.35 um against leakage at ff and 125 C} 1420 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1760 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1730 0 0 {name=l157 lab=slow}
C {devices/lab_pin.sym} 2100 1760 0 0 {name=l158 lab=slowb}
C {devices/lab_pin.sym} 2140 1790 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2140 1760 0 0 {name=l160 lab=vss}
T {logic, minimum} 2060 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1760 0 0 {name=M41 L=0.35 W=48 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1730 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2740 1760 0 0 {name=l162 lab=pb}
C {devices/lab_pin.sym} 2780 1790 0 0 {name=l163 lab=top}
C {devices/lab_pin.sym} 2780 1760 0 0 {name=l164 lab=vdd}
T {about 150 ohm, 0.35 um so it leaks under 1 nA at ff and 125 C} 2700 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 1760 0 0 {name=R1 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 1730 0 0 {name=l165 lab=top}
C {devices/lab_pin.sym} 3400 1790 0 0 {name=l166 lab=r1}
C {devices/lab_pin.sym} 3380 1760 0 0 {name=l167 lab=vss}
T {unit of 1.5 k, linear poly, 1.41 um for matching, so preset settles 40 pF within the bias start step} 3340 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2020 0 0 {name=R2 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l168 lab=r1}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l169 lab=tslow}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l170 lab=vss}
T {unit of 1.5 k} 140 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2020 0 0 {name=R3 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1990 0 0 {name=l171 lab=tslow}
C {devices/lab_pin.sym} 840 2050 0 0 {name=l172 lab=tmid}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l173 lab=vss}
T {unit of 1.5 k} 780 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2020 0 0 {name=R4 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1990 0 0 {name=l174 lab=tmid}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l175 lab=tfast}
C {devices/lab_pin.sym} 1460 2020 0 0 {name=l176 lab=vss}
T {unit of 1.5 k} 1420 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 2020 0 0 {name=R5 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1990 0 0 {name=l177 lab=tfast}
C {devices/lab_pin.sym} 2120 2050 0 0 {name=l178 lab=r5}
C {devices/lab_pin.sym} 2100 2020 0 0 {name=l179 lab=vss}
T {unit of 1.5 k} 2060 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 2020 0 0 {name=R6 W=1.41 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 1990 0 0 {name=l180 lab=r5}
C {devices/lab_pin.sym} 2760 2050 0 0 {name=l181 lab=bot}
C {devices/lab_pin.sym} 2740 2020 0 0 {name=l182 lab=vss}
T {unit of 1.5 k} 2700 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2020 0 0 {name=M42 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1990 0 0 {name=l183 lab=bot}
C {devices/lab_pin.sym} 3380 2020 0 0 {name=l184 lab=pr}
C {devices/lab_pin.sym} 3420 2050 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 3420 2020 0 0 {name=l186 lab=vss}
T {about 150 ohm, equal drop to M41} 3340 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2280 0 0 {name=M43 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2250 0 0 {name=l187 lab=vctrl}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l188 lab=mid}
C {devices/lab_pin.sym} 220 2310 0 0 {name=l189 lab=tmid}
C {devices/lab_pin.sym} 220 2280 0 0 {name=l190 lab=vss}
T {lvt transmission gate, conducts at mid-rail at ss and -40 C} 140 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2280 0 0 {name=M44 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 2250 0 0 {name=l191 lab=tmid}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l192 lab=midb}
C {devices/lab_pin.sym} 860 2310 0 0 {name=l193 lab=vctrl}
C {devices/lab_pin.sym} 860 2280 0 0 {name=l194 lab=vdd}
T {lvt transmission gate, twice M43} 780 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 2280 0 0 {name=M45 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 2250 0 0 {name=l195 lab=vctrl}
C {devices/lab_pin.sym} 1460 2280 0 0 {name=l196 lab=fast}
C {devices/lab_pin.sym} 1500 2310 0 0 {name=l197 lab=tfast}
C {devices/lab_pin.sym} 1500 2280 0 0 {name=l198 lab=vss}
T {same as M43} 1420 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 2280 0 0 {name=M46 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 2250 0 0 {name=l199 lab=tfast}
C {devices/lab_pin.sym} 2100 2280 0 0 {name=l200 lab=fastb}
C {devices/lab_pin.sym} 2140 2310 0 0 {name=l201 lab=vctrl}
C {devices/lab_pin.sym} 2140 2280 0 0 {name=l202 lab=vdd}
T {same as M44} 2060 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 2280 0 0 {name=M47 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 2250 0 0 {name=l203 lab=vctrl}
C {devices/lab_pin.sym} 2740 2280 0 0 {name=l204 lab=slow}
C {devices/lab_pin.sym} 2780 2310 0 0 {name=l205 lab=tslow}
C {devices/lab_pin.sym} 2780 2280 0 0 {name=l206 lab=vss}
T {same as M43} 2700 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 2280 0 0 {name=M48 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 2250 0 0 {name=l207 lab=tslow}
C {devices/lab_pin.sym} 3380 2280 0 0 {name=l208 lab=slowb}
C {devices/lab_pin.sym} 3420 2310 0 0 {name=l209 lab=vctrl}
C {devices/lab_pin.sym} 3420 2280 0 0 {name=l210 lab=vdd}
T {same as M44} 3340 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2540 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 200 2510 0 0 {name=l211 lab=vctrl}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l212 lab=vdd}
T {22 units of 1.82 pF, 40 pF at tt, sized with the pump unit for damping near 1} 140 2590 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 0 260 0 0 {name=p2 lab=preset}
C {devices/ipin.sym} 0 320 0 0 {name=p3 lab=tap1}
C {devices/ipin.sym} 0 380 0 0 {name=p4 lab=tap0}
C {devices/iopin.sym} 0 440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 500 0 0 {name=p6 lab=vss}
