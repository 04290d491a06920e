v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=r_inb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {inverted ref for the slave gate, small load on ref} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l5 lab=r_inb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 620 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l8 lab=vss}
T {half the pfet width} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l11 lab=r_a}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l12 lab=vdd}
T {sets the master while the input is low, no data input since d = 1} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=r_b}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l15 lab=r_k1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l16 lab=vdd}
T {master keeper, clocked, minimum} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l17 lab=r_k1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 lab=r_inb}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l19 lab=r_a}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l20 lab=vdd}
T {keeper clock pfet, on while the input is high} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l21 lab=r_a}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=ref}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l23 lab=r_k2}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l24 lab=vss}
T {keeper clock nfet} 2260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l25 lab=r_k2}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l26 lab=r_b}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l28 lab=vss}
T {master keeper nfet, minimum} 2660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l30 lab=r_a}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l31 lab=r_b}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l32 lab=vdd}
T {nand of master and reset, drives the slave gate} 3060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l34 lab=rstb}
C {devices/lab_pin.sym} 220 530 0 0 {name=l35 lab=r_b}
C {devices/lab_pin.sym} 220 500 0 0 {name=l36 lab=vdd}
T {reset forces b high and so clears both latches} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l37 lab=r_b}
C {devices/lab_pin.sym} 580 500 0 0 {name=l38 lab=r_a}
C {devices/lab_pin.sym} 620 530 0 0 {name=l39 lab=r_k3}
C {devices/lab_pin.sym} 620 500 0 0 {name=l40 lab=vss}
T {two-high pull-down} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l41 lab=r_k3}
C {devices/lab_pin.sym} 980 500 0 0 {name=l42 lab=rstb}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l44 lab=vss}
T {two-high pull-down} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l45 lab=r_c}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l46 lab=ref}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l47 lab=r_b}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l48 lab=vss}
T {slave gate, the edge that sets the output} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l49 lab=r_b}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l50 lab=r_inb}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l51 lab=r_c}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l52 lab=vdd}
T {pfet half of the slave gate} 1860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l54 lab=qu}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l55 lab=r_k4}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l56 lab=vdd}
T {slave keeper, clocked, minimum} 2260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l57 lab=r_k4}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l58 lab=ref}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l59 lab=r_c}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l60 lab=vdd}
T {keeper clock pfet, on while the input is low} 2660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 0 {name=l61 lab=r_c}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l62 lab=r_inb}
C {devices/lab_pin.sym} 3020 530 0 0 {name=l63 lab=r_k5}
C {devices/lab_pin.sym} 3020 500 0 0 {name=l64 lab=vss}
T {keeper clock nfet} 3060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l65 lab=r_k5}
C {devices/lab_pin.sym} 180 800 0 0 {name=l66 lab=qu}
C {devices/lab_pin.sym} 220 830 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l68 lab=vss}
T {slave keeper nfet, minimum} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l70 lab=r_c}
C {devices/lab_pin.sym} 620 830 0 0 {name=l71 lab=r_k6}
C {devices/lab_pin.sym} 620 800 0 0 {name=l72 lab=vdd}
T {nor pull-up, two in series, drives the output stages and the reset nand} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l73 lab=r_k6}
C {devices/lab_pin.sym} 980 800 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l75 lab=qu}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l76 lab=vdd}
T {nor pull-up, reset side} 1060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l77 lab=qu}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l78 lab=r_c}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l80 lab=vss}
T {nor pull-down} 1460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l81 lab=qu}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l84 lab=vss}
T {reset clears the output at once} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l86 lab=fb}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l87 lab=f_inb}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l88 lab=vdd}
T {inverted fb for the slave gate, small load on fb} 2260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 770 0 0 {name=l89 lab=f_inb}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l90 lab=fb}
C {devices/lab_pin.sym} 2620 830 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2620 800 0 0 {name=l92 lab=vss}
T {half the pfet width} 2660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l94 lab=fb}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l95 lab=f_a}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l96 lab=vdd}
T {sets the master while the input is low, no data input since d = 1} 3060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l98 lab=f_b}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l99 lab=f_k1}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l100 lab=vdd}
T {master keeper, clocked, minimum} 260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l101 lab=f_k1}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l102 lab=f_inb}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l103 lab=f_a}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l104 lab=vdd}
T {keeper clock pfet, on while the input is high} 660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l105 lab=f_a}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l106 lab=fb}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l107 lab=f_k2}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l108 lab=vss}
T {keeper clock nfet} 1060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l109 lab=f_k2}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l110 lab=f_b}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l112 lab=vss}
T {master keeper nfet, minimum} 1460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l114 lab=f_a}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l115 lab=f_b}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l116 lab=vdd}
T {nand of master and reset, drives the slave gate} 1860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l118 lab=rstb}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l119 lab=f_b}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l120 lab=vdd}
T {reset forces b high and so clears both latches} 2260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l121 lab=f_b}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l122 lab=f_a}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l123 lab=f_k3}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l124 lab=vss}
T {two-high pull-down} 2660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1070 0 0 {name=l125 lab=f_k3}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l126 lab=rstb}
C {devices/lab_pin.sym} 3020 1130 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3020 1100 0 0 {name=l128 lab=vss}
T {two-high pull-down} 3060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l129 lab=f_c}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l130 lab=fb}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l131 lab=f_b}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l132 lab=vss}
T {slave gate, the edge that sets the output} 260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l133 lab=f_b}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l134 lab=f_inb}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l135 lab=f_c}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l136 lab=vdd}
T {pfet half of the slave gate} 660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l138 lab=qd}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l139 lab=f_k4}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l140 lab=vdd}
T {slave keeper, clocked, minimum} 1060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l141 lab=f_k4}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l142 lab=fb}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l143 lab=f_c}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l144 lab=vdd}
T {keeper clock pfet, on while the input is low} 1460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l145 lab=f_c}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l146 lab=f_inb}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l147 lab=f_k5}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l148 lab=vss}
T {keeper clock nfet} 1860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1370 0 0 {name=l149 lab=f_k5}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l150 lab=qd}
C {devices/lab_pin.sym} 2220 1430 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l152 lab=vss}
T {slave keeper nfet, minimum} 2260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1370 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l154 lab=f_c}
C {devices/lab_pin.sym} 2620 1430 0 0 {name=l155 lab=f_k6}
C {devices/lab_pin.sym} 2620 1400 0 0 {name=l156 lab=vdd}
T {nor pull-up, two in series, drives the output stages and the reset nand} 2660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1400 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1370 0 0 {name=l157 lab=f_k6}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l158 lab=rst}
C {devices/lab_pin.sym} 3020 1430 0 0 {name=l159 lab=qd}
C {devices/lab_pin.sym} 3020 1400 0 0 {name=l160 lab=vdd}
T {nor pull-up, reset side} 3060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l161 lab=qd}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l162 lab=f_c}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l164 lab=vss}
T {nor pull-down} 260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l165 lab=qd}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l166 lab=rst}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l168 lab=vss}
T {reset clears the output at once} 660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l170 lab=qu}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l171 lab=rs0}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l172 lab=vdd}
T {and of up and dn, the nand half} 1060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l174 lab=qd}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l175 lab=rs0}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l176 lab=vdd}
T {and of up and dn, the nand half} 1460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l177 lab=rs0}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l178 lab=qu}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l179 lab=rsn}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=l180 lab=vss}
T {two-high pull-down, up on top} 1860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1670 0 0 {name=l181 lab=rsn}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l182 lab=qd}
C {devices/lab_pin.sym} 2220 1730 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2220 1700 0 0 {name=l184 lab=vss}
T {two-high pull-down} 2260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1700 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1670 0 0 {name=l185 lab=rs0}
C {devices/lab_pin.sym} 2580 1700 0 0 {name=l186 lab=qd}
C {devices/lab_pin.sym} 2620 1730 0 0 {name=l187 lab=rsm}
C {devices/lab_pin.sym} 2620 1700 0 0 {name=l188 lab=vss}
T {mirrored stack, dn on top, so both flops see the same load} 2660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1700 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1670 0 0 {name=l189 lab=rsm}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l190 lab=qu}
C {devices/lab_pin.sym} 3020 1730 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 3020 1700 0 0 {name=l192 lab=vss}
T {mirrored stack} 3060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=M49 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l194 lab=rs0}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l195 lab=rs1}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l196 lab=vdd}
T {long-channel delay inverter, so the reset comes at least 150 ps after both outputs} 260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M50 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l197 lab=rs1}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l198 lab=rs0}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l200 lab=vss}
T {long-channel delay inverter} 660 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=M51 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l202 lab=rs1}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l203 lab=rs2}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l204 lab=vdd}
T {long-channel delay inverter, so the reset comes at least 150 ps after both outputs} 1060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=M52 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l205 lab=rs2}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l206 lab=rs1}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l208 lab=vss}
T {long-channel delay inverter} 1460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l210 lab=rs2}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l211 lab=rst}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l212 lab=vdd}
T {reset driver, two nor gates} 1860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2000 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1970 0 0 {name=l213 lab=rst}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=l214 lab=rs2}
C {devices/lab_pin.sym} 2220 2030 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2220 2000 0 0 {name=l216 lab=vss}
T {half the pfet width} 2260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2000 0 0 {name=M55 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1970 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2580 2000 0 0 {name=l218 lab=rst}
C {devices/lab_pin.sym} 2620 2030 0 0 {name=l219 lab=rstb}
C {devices/lab_pin.sym} 2620 2000 0 0 {name=l220 lab=vdd}
T {inverted reset for the two nand gates} 2660 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2000 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1970 0 0 {name=l221 lab=rstb}
C {devices/lab_pin.sym} 2980 2000 0 0 {name=l222 lab=rst}
C {devices/lab_pin.sym} 3020 2030 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 3020 2000 0 0 {name=l224 lab=vss}
T {half the pfet width} 3060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=M57 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l226 lab=qu}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l227 lab=up_n}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l228 lab=vdd}
T {buffer between the flop and the up and upb paths} 260 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=M58 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l229 lab=up_n}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l230 lab=qu}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l232 lab=vss}
T {half the pfet width} 660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2300 0 0 {name=M59 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l234 lab=up_n}
C {devices/lab_pin.sym} 1020 2330 0 0 {name=l235 lab=upb_i}
C {devices/lab_pin.sym} 1020 2300 0 0 {name=l236 lab=vdd}
T {first stage of the upb path, sized to the upb driver} 1060 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2300 0 0 {name=M60 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2270 0 0 {name=l237 lab=upb_i}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l238 lab=up_n}
C {devices/lab_pin.sym} 1420 2330 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1420 2300 0 0 {name=l240 lab=vss}
T {half the pfet width} 1460 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2300 0 0 {name=M61 L=0.15 W=13 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2270 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1780 2300 0 0 {name=l242 lab=upb_i}
C {devices/lab_pin.sym} 1820 2330 0 0 {name=l243 lab=upb}
C {devices/lab_pin.sym} 1820 2300 0 0 {name=l244 lab=vdd}
T {upb driver, about 140 fF of pump gates, so wider than the up driver} 1860 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2300 0 0 {name=M62 L=0.15 W=6.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2270 0 0 {name=l245 lab=upb}
C {devices/lab_pin.sym} 2180 2300 0 0 {name=l246 lab=upb_i}
C {devices/lab_pin.sym} 2220 2330 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2220 2300 0 0 {name=l248 lab=vss}
T {nfet of the driver} 2260 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2300 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2270 0 0 {name=l249 lab=up_i}
C {devices/lab_pin.sym} 2580 2300 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 2620 2330 0 0 {name=l251 lab=up_n}
C {devices/lab_pin.sym} 2620 2300 0 0 {name=l252 lab=vss}
T {always-on pass gate, narrow to slow up to the two-inverter upb path} 2660 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2300 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2270 0 0 {name=l253 lab=up_n}
C {devices/lab_pin.sym} 2980 2300 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 3020 2330 0 0 {name=l255 lab=up_i}
C {devices/lab_pin.sym} 3020 2300 0 0 {name=l256 lab=vdd}
T {pfet half of the pass gate} 3060 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=M65 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l258 lab=up_i}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l259 lab=up}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l260 lab=vdd}
T {up driver, about 85 fF of pump gates (m = 1 plus m = 24)} 260 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=M66 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l261 lab=up}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l262 lab=up_i}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l264 lab=vss}
T {nfet of the driver} 660 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2600 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2570 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l266 lab=up}
C {devices/lab_pin.sym} 1020 2630 0 0 {name=l267 lab=upb}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l268 lab=vdd}
T {weak cross-coupled inverter, aligns the up and upb edges} 1060 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2600 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2570 0 0 {name=l269 lab=upb}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l270 lab=up}
C {devices/lab_pin.sym} 1420 2630 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l272 lab=vss}
T {weak cross-coupled inverter} 1460 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l274 lab=upb}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=l275 lab=up}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=l276 lab=vdd}
T {weak cross-coupled inverter} 1860 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2600 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2570 0 0 {name=l277 lab=up}
C {devices/lab_pin.sym} 2180 2600 0 0 {name=l278 lab=upb}
C {devices/lab_pin.sym} 2220 2630 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2220 2600 0 0 {name=l280 lab=vss}
T {weak cross-coupled inverter} 2260 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2600 0 0 {name=M71 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2570 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 2580 2600 0 0 {name=l282 lab=qd}
C {devices/lab_pin.sym} 2620 2630 0 0 {name=l283 lab=dn_n}
C {devices/lab_pin.sym} 2620 2600 0 0 {name=l284 lab=vdd}
T {buffer between the flop and the dn and dnb paths} 2660 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2600 0 0 {name=M72 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2570 0 0 {name=l285 lab=dn_n}
C {devices/lab_pin.sym} 2980 2600 0 0 {name=l286 lab=qd}
C {devices/lab_pin.sym} 3020 2630 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 3020 2600 0 0 {name=l288 lab=vss}
T {half the pfet width} 3060 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2900 0 0 {name=M73 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2870 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l290 lab=dn_n}
C {devices/lab_pin.sym} 220 2930 0 0 {name=l291 lab=dnb_i}
C {devices/lab_pin.sym} 220 2900 0 0 {name=l292 lab=vdd}
T {first stage of the dnb path, sized to the dnb driver} 260 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2900 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2870 0 0 {name=l293 lab=dnb_i}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l294 lab=dn_n}
C {devices/lab_pin.sym} 620 2930 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 620 2900 0 0 {name=l296 lab=vss}
T {half the pfet width} 660 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2900 0 0 {name=M75 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2870 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l298 lab=dnb_i}
C {devices/lab_pin.sym} 1020 2930 0 0 {name=l299 lab=dnb}
C {devices/lab_pin.sym} 1020 2900 0 0 {name=l300 lab=vdd}
T {dnb driver, about 60 fF of pump gates; the narrow pfet slows its rise to meet dn} 1060 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2900 0 0 {name=M76 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2870 0 0 {name=l301 lab=dnb}
C {devices/lab_pin.sym} 1380 2900 0 0 {name=l302 lab=dnb_i}
C {devices/lab_pin.sym} 1420 2930 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1420 2900 0 0 {name=l304 lab=vss}
T {nfet of the driver} 1460 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2900 0 0 {name=M77 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2870 0 0 {name=l305 lab=dn_i}
C {devices/lab_pin.sym} 1780 2900 0 0 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 1820 2930 0 0 {name=l307 lab=dn_n}
C {devices/lab_pin.sym} 1820 2900 0 0 {name=l308 lab=vss}
T {always-on pass gate, matches the first inverter of the dnb path} 1860 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2900 0 0 {name=M78 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2870 0 0 {name=l309 lab=dn_n}
C {devices/lab_pin.sym} 2180 2900 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 2220 2930 0 0 {name=l311 lab=dn_i}
C {devices/lab_pin.sym} 2220 2900 0 0 {name=l312 lab=vdd}
T {pfet half of the pass gate} 2260 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2900 0 0 {name=M79 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2870 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 2580 2900 0 0 {name=l314 lab=dn_i}
C {devices/lab_pin.sym} 2620 2930 0 0 {name=l315 lab=dn}
C {devices/lab_pin.sym} 2620 2900 0 0 {name=l316 lab=vdd}
T {dn driver, about 95 fF of pump gates (m = 1 plus m = 24)} 2660 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2900 0 0 {name=M80 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2870 0 0 {name=l317 lab=dn}
C {devices/lab_pin.sym} 2980 2900 0 0 {name=l318 lab=dn_i}
C {devices/lab_pin.sym} 3020 2930 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 3020 2900 0 0 {name=l320 lab=vss}
T {nfet of the driver} 3060 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3200 0 0 {name=M81 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3170 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l322 lab=dn}
C {devices/lab_pin.sym} 220 3230 0 0 {name=l323 lab=dnb}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l324 lab=vdd}
T {weak cross-coupled inverter, aligns the dn and dnb edges} 260 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3200 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l325 lab=dnb}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l326 lab=dn}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l328 lab=vss}
T {weak cross-coupled inverter} 660 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=M83 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3170 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l330 lab=dnb}
C {devices/lab_pin.sym} 1020 3230 0 0 {name=l331 lab=dn}
C {devices/lab_pin.sym} 1020 3200 0 0 {name=l332 lab=vdd}
T {weak cross-coupled inverter} 1060 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3200 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 0 0 {name=l333 lab=dn}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l334 lab=dnb}
C {devices/lab_pin.sym} 1420 3230 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1420 3200 0 0 {name=l336 lab=vss}
T {weak cross-coupled inverter} 1460 3240 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 200 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 240 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 0 280 0 0 {name=p3 lab=up}
C {devices/opin.sym} 0 320 0 0 {name=p4 lab=upb}
C {devices/opin.sym} 0 360 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 0 400 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} 0 440 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 480 0 0 {name=p8 lab=vss}
