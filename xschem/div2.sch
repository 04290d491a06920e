v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=z}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {series pair with the clock pfet, wide to charge x in half a cycle} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 620 230 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 620 200 0 0 {name=l8 lab=vdd}
T {clock gate of stage 1, same width as its partner} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=z}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l12 lab=vss}
T {single nfet pulls x low; kept small to load the feedback node lightly} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l16 lab=vdd}
T {precharge of y, must finish within the low half of the clock} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l20 lab=vss}
T {evaluation stack, wide to discharge y early in the high half} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l24 lab=vss}
T {clock foot of the evaluation stack} 2260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l27 lab=z}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l28 lab=vdd}
T {pulls z high when y discharges; drives the feedback and output inverter} 2660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l29 lab=z}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l31 lab=n3}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l32 lab=vss}
T {clock gate next to z so that z is not disturbed while y settles} 3060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 180 500 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 220 530 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l36 lab=vss}
T {data nfet of stage 3, matched to the clock nfet} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l38 lab=z}
C {devices/lab_pin.sym} 620 530 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 620 500 0 0 {name=l40 lab=vdd}
T {output inverter, keeps the counter clock load off the toggle loop} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 980 500 0 0 {name=l42 lab=z}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l44 lab=vss}
T {half the pfet width for even edges into the counter clock} 1060 540 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 200 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 0 240 0 0 {name=p2 lab=q}
C {devices/iopin.sym} 0 280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p4 lab=vss}
