v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {logic, 2:1 for equal edges} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 860 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 860 200 0 0 {name=l8 lab=vss}
T {logic, minimum} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l10 lab=upb}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l11 lab=x1}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l12 lab=vdd}
T {strong series pull-up, early rise} 1420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l15 lab=gsu}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l16 lab=vdd}
T {strong series pull-up, early rise} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 200 0 0 {name=M5 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 170 0 0 {name=l17 lab=gsu}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l18 lab=upb}
C {devices/lab_pin.sym} 2780 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l20 lab=vss}
T {weak pull-down, late fall} 2700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M6 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l21 lab=gsu}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l24 lab=vss}
T {weak pull-down, late fall} 3340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 460 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 220 490 0 0 {name=l27 lab=gsi}
C {devices/lab_pin.sym} 220 460 0 0 {name=l28 lab=vdd}
T {strong pull-up, early rise} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 820 460 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 860 490 0 0 {name=l31 lab=gsi}
C {devices/lab_pin.sym} 860 460 0 0 {name=l32 lab=vdd}
T {strong pull-up, early rise} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 460 0 0 {name=M9 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l33 lab=gsi}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l34 lab=up}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l35 lab=x2}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l36 lab=vss}
T {weak series pull-down, late fall} 1420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 460 0 0 {name=M10 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l37 lab=x2}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 2140 490 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l40 lab=vss}
T {weak series pull-down, late fall} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 460 0 0 {name=M11 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 430 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2740 460 0 0 {name=l42 lab=dn}
C {devices/lab_pin.sym} 2780 490 0 0 {name=l43 lab=gpo}
C {devices/lab_pin.sym} 2780 460 0 0 {name=l44 lab=vdd}
T {weak pull-up, late rise} 2700 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 460 0 0 {name=M12 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 3380 460 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 3420 490 0 0 {name=l47 lab=gpo}
C {devices/lab_pin.sym} 3420 460 0 0 {name=l48 lab=vdd}
T {weak pull-up, late rise} 3340 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l49 lab=gpo}
C {devices/lab_pin.sym} 180 720 0 0 {name=l50 lab=dn}
C {devices/lab_pin.sym} 220 750 0 0 {name=l51 lab=x3}
C {devices/lab_pin.sym} 220 720 0 0 {name=l52 lab=vss}
T {strong series pull-down, early fall} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 0 {name=l53 lab=x3}
C {devices/lab_pin.sym} 820 720 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 860 750 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 720 0 0 {name=l56 lab=vss}
T {strong series pull-down, early fall} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l58 lab=dnb}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l59 lab=x4}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l60 lab=vdd}
T {series pull-up, late rise} 1420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 720 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 690 0 0 {name=l61 lab=x4}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 2140 750 0 0 {name=l63 lab=gpi}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l64 lab=vdd}
T {series pull-up, late rise} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 720 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 690 0 0 {name=l65 lab=gpi}
C {devices/lab_pin.sym} 2740 720 0 0 {name=l66 lab=dnb}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l68 lab=vss}
T {strong pull-down, early fall} 2700 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 720 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 690 0 0 {name=l69 lab=gpi}
C {devices/lab_pin.sym} 3380 720 0 0 {name=l70 lab=enb}
C {devices/lab_pin.sym} 3420 750 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3420 720 0 0 {name=l72 lab=vss}
T {strong pull-down, early fall} 3340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 0 {name=l73 lab=ns}
C {devices/lab_pin.sym} 180 980 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 980 0 0 {name=l76 lab=vss}
T {pump unit, about a seventh of a tail unit (a = 1/275), for damping near 1 with the measured ring gain} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 980 0 0 {name=M20 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 950 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 820 980 0 0 {name=l78 lab=gsu}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l79 lab=ns}
C {devices/lab_pin.sym} 860 980 0 0 {name=l80 lab=vss}
T {switch, scaled with the pump unit to keep its charge small against a 2 uA pulse} 780 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 980 0 0 {name=M21 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l81 lab=idle}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l82 lab=gsi}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l83 lab=ns}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l84 lab=vss}
T {switch, matches M20} 1420 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 980 0 0 {name=M22 L=2 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 950 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l86 lab=vpg}
C {devices/lab_pin.sym} 2140 1010 0 0 {name=l87 lab=pm}
C {devices/lab_pin.sym} 2140 980 0 0 {name=l88 lab=vdd}
T {long lvt mirror, saturated up to 12 uA} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 980 0 0 {name=M23 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 950 0 0 {name=l89 lab=pm}
C {devices/lab_pin.sym} 2740 980 0 0 {name=l90 lab=vcb}
C {devices/lab_pin.sym} 2780 1010 0 0 {name=l91 lab=ps}
C {devices/lab_pin.sym} 2780 980 0 0 {name=l92 lab=vdd}
T {cascode, gives M22 the drain voltage of M29} 2700 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 980 0 0 {name=M24 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 950 0 0 {name=l93 lab=ps}
C {devices/lab_pin.sym} 3380 980 0 0 {name=l94 lab=gpo}
C {devices/lab_pin.sym} 3420 1010 0 0 {name=l95 lab=out}
C {devices/lab_pin.sym} 3420 980 0 0 {name=l96 lab=vdd}
T {switch, twice M20 for the pfet mobility} 3340 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l97 lab=ps}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l98 lab=gpi}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l99 lab=idle}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l100 lab=vdd}
T {switch, matches M24} 140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1240 0 0 {name=M26 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l101 lab=nc0}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 860 1240 0 0 {name=l104 lab=vss}
T {copy of the pump unit for the source} 780 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1240 0 0 {name=M27 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1210 0 0 {name=l105 lab=nc}
C {devices/lab_pin.sym} 1460 1240 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l107 lab=nc0}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l108 lab=vss}
T {replica of M20, drops and clamps like it} 1420 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1240 0 0 {name=M28 L=0.5 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1210 0 0 {name=l109 lab=vpg}
C {devices/lab_pin.sym} 2100 1240 0 0 {name=l110 lab=gr}
C {devices/lab_pin.sym} 2140 1270 0 0 {name=l111 lab=nc}
C {devices/lab_pin.sym} 2140 1240 0 0 {name=l112 lab=vss}
T {regulated cascode, wide for a low gate level} 2060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 1240 0 0 {name=M29 L=2 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 1210 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2740 1240 0 0 {name=l114 lab=vpg}
C {devices/lab_pin.sym} 2780 1270 0 0 {name=l115 lab=vpg}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l116 lab=vdd}
T {diode of the M22 mirror} 2700 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1240 0 0 {name=M30 L=2 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1210 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 3380 1240 0 0 {name=l118 lab=vb1}
C {devices/lab_pin.sym} 3420 1270 0 0 {name=l119 lab=vb1}
C {devices/lab_pin.sym} 3420 1240 0 0 {name=l120 lab=vdd}
T {quarter of M29, same current density} 3340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=M31 L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l121 lab=vb1}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l122 lab=vcb}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l123 lab=vcb}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l124 lab=vdd}
T {quarter of M23, puts pm at the level of vpg} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=M32 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l125 lab=vcb}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l128 lab=vss}
T {about a quarter of the pump unit} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1500 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l129 lab=rn}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l130 lab=out}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l131 lab=tr}
C {devices/lab_pin.sym} 1500 1500 0 0 {name=l132 lab=vss}
T {lvt pair} 1420 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1500 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1470 0 0 {name=l133 lab=gr}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l134 lab=nc}
C {devices/lab_pin.sym} 2140 1530 0 0 {name=l135 lab=tr}
C {devices/lab_pin.sym} 2140 1500 0 0 {name=l136 lab=vss}
T {lvt pair, matches M33} 2060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1500 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1470 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2740 1500 0 0 {name=l138 lab=rn}
C {devices/lab_pin.sym} 2780 1530 0 0 {name=l139 lab=rn}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l140 lab=vdd}
T {mirror load} 2700 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1500 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1470 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 3380 1500 0 0 {name=l142 lab=rn}
C {devices/lab_pin.sym} 3420 1530 0 0 {name=l143 lab=gr}
C {devices/lab_pin.sym} 3420 1500 0 0 {name=l144 lab=vdd}
T {mirror load, matches M35} 3340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=M37 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l145 lab=tr}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 220 1760 0 0 {name=l148 lab=vss}
T {about a quarter of the pump unit} 140 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1760 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l149 lab=tq}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l150 lab=out}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l151 lab=rp}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l152 lab=vdd}
T {high-threshold pair, so tq stays above gr at low out} 780 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1760 0 0 {name=M39 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l153 lab=tq}
C {devices/lab_pin.sym} 1460 1760 0 0 {name=l154 lab=nc}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l155 lab=gr}
C {devices/lab_pin.sym} 1500 1760 0 0 {name=l156 lab=vdd}
T {matches M38} 1420 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1760 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1730 0 0 {name=l157 lab=rp}
C {devices/lab_pin.sym} 2100 1760 0 0 {name=l158 lab=rp}
C {devices/lab_pin.sym} 2140 1790 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2140 1760 0 0 {name=l160 lab=vss}
T {mirror load} 2060 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1760 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1730 0 0 {name=l161 lab=gr}
C {devices/lab_pin.sym} 2740 1760 0 0 {name=l162 lab=rp}
C {devices/lab_pin.sym} 2780 1790 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2780 1760 0 0 {name=l164 lab=vss}
T {mirror load, matches M40} 2700 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1760 0 0 {name=M42 L=2 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1730 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 3380 1760 0 0 {name=l166 lab=vq}
C {devices/lab_pin.sym} 3420 1790 0 0 {name=l167 lab=tq}
C {devices/lab_pin.sym} 3420 1760 0 0 {name=l168 lab=vdd}
T {quarter unit from its own diode} 3340 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=M43 L=2 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1990 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l170 lab=vq}
C {devices/lab_pin.sym} 220 2050 0 0 {name=l171 lab=vq}
C {devices/lab_pin.sym} 220 2020 0 0 {name=l172 lab=vdd}
T {own diode, so the regulator starts before vpg exists} 140 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2020 0 0 {name=M44 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1990 0 0 {name=l173 lab=vq}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 860 2050 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 860 2020 0 0 {name=l176 lab=vss}
T {about a quarter of the pump unit} 780 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 2020 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1990 0 0 {name=l177 lab=gr}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l178 lab=vss}
T {dominant pole of the regulator} 1420 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 2020 0 0 {name=M45 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1990 0 0 {name=l179 lab=bn}
C {devices/lab_pin.sym} 2100 2020 0 0 {name=l180 lab=out}
C {devices/lab_pin.sym} 2140 2050 0 0 {name=l181 lab=tn}
C {devices/lab_pin.sym} 2140 2020 0 0 {name=l182 lab=vss}
T {lvt pair, serves out above about 0.6 V} 2060 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 2020 0 0 {name=M46 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 1990 0 0 {name=l183 lab=idle}
C {devices/lab_pin.sym} 2740 2020 0 0 {name=l184 lab=idle}
C {devices/lab_pin.sym} 2780 2050 0 0 {name=l185 lab=tn}
C {devices/lab_pin.sym} 2780 2020 0 0 {name=l186 lab=vss}
T {lvt pair, matches M45} 2700 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2020 0 0 {name=M47 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1990 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 3380 2020 0 0 {name=l188 lab=bn}
C {devices/lab_pin.sym} 3420 2050 0 0 {name=l189 lab=bn}
C {devices/lab_pin.sym} 3420 2020 0 0 {name=l190 lab=vdd}
T {mirror load} 3340 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2280 0 0 {name=M48 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2250 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l192 lab=bn}
C {devices/lab_pin.sym} 220 2310 0 0 {name=l193 lab=idle}
C {devices/lab_pin.sym} 220 2280 0 0 {name=l194 lab=vdd}
T {mirror load, matches M47} 140 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2280 0 0 {name=M49 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2250 0 0 {name=l195 lab=tn}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l196 lab=vbn}
C {devices/lab_pin.sym} 860 2310 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 860 2280 0 0 {name=l198 lab=vss}
T {one pump unit, sinks a whole pump current} 780 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 2280 0 0 {name=M50 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 2250 0 0 {name=l199 lab=tp}
C {devices/lab_pin.sym} 1460 2280 0 0 {name=l200 lab=out}
C {devices/lab_pin.sym} 1500 2310 0 0 {name=l201 lab=bp}
C {devices/lab_pin.sym} 1500 2280 0 0 {name=l202 lab=vdd}
T {lvt pair, serves out below about vdd - 0.75 V} 1420 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 2280 0 0 {name=M51 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 2250 0 0 {name=l203 lab=tp}
C {devices/lab_pin.sym} 2100 2280 0 0 {name=l204 lab=idle}
C {devices/lab_pin.sym} 2140 2310 0 0 {name=l205 lab=idle}
C {devices/lab_pin.sym} 2140 2280 0 0 {name=l206 lab=vdd}
T {lvt pair, matches M50} 2060 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2280 0 0 {name=M52 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2250 0 0 {name=l207 lab=bp}
C {devices/lab_pin.sym} 2740 2280 0 0 {name=l208 lab=bp}
C {devices/lab_pin.sym} 2780 2310 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 2780 2280 0 0 {name=l210 lab=vss}
T {mirror load} 2700 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2280 0 0 {name=M53 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 2250 0 0 {name=l211 lab=idle}
C {devices/lab_pin.sym} 3380 2280 0 0 {name=l212 lab=bp}
C {devices/lab_pin.sym} 3420 2310 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 3420 2280 0 0 {name=l214 lab=vss}
T {mirror load, matches M52} 3340 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2540 0 0 {name=M54 L=2 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2510 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 180 2540 0 0 {name=l216 lab=vpg}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l217 lab=tp}
C {devices/lab_pin.sym} 220 2540 0 0 {name=l218 lab=vdd}
T {unit tail from the M29 mirror} 140 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2540 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2510 0 0 {name=l219 lab=idle}
C {devices/lab_pin.sym} 840 2570 0 0 {name=l220 lab=vdd}
T {200 fF, holds idle within 0.1 V over a 2 ns one-sided pulse} 780 2590 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 200 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 260 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} 0 320 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 0 380 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} 0 440 0 0 {name=p5 lab=en}
C {devices/ipin.sym} 0 500 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} 0 560 0 0 {name=p7 lab=out}
C {devices/iopin.sym} 0 620 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 680 0 0 {name=p9 lab=vss}
