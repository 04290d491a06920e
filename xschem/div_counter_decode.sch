v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 0 20 50 {lab=vdd}
N 20 470 20 520 {lab=vss}
N 20 110 20 260 {lab=load0}
N 20 260 20 410 {lab=load0}
N -20 80 -20 260 {lab=nsel0}
N -20 260 -20 440 {lab=nsel0}
N 420 0 420 50 {lab=vdd}
N 420 470 420 520 {lab=vss}
N 420 110 420 260 {lab=nsel1b}
N 420 260 420 410 {lab=nsel1b}
N 380 80 380 260 {lab=nsel1}
N 380 260 380 440 {lab=nsel1}
N -80 260 -20 260 {lab=nsel0}
N 320 260 380 260 {lab=nsel1}
N 20 260 200 260 {lab=load0}
N 820 110 820 140 {lab=l1a}
N 820 140 820 170 {lab=l1a}
N 1220 110 1220 140 {lab=l1a}
N 1220 140 1220 170 {lab=l1a}
N 820 140 1220 140 {lab=l1a}
N 820 230 820 260 {lab=load1}
N 820 260 820 290 {lab=load1}
N 1220 230 1220 260 {lab=load1}
N 1220 260 1220 290 {lab=load1}
N 820 260 1220 260 {lab=load1}
N 820 350 820 410 {lab=l1b}
N 1220 350 1220 410 {lab=l1c}
N 420 260 600 260 {lab=nsel1b}
N 600 200 600 260 {lab=nsel1b}
N 600 200 780 200 {lab=nsel1b}
N 600 260 600 380 {lab=nsel1b}
N 600 380 1100 380 {lab=nsel1b}
N 1100 320 1100 380 {lab=nsel1b}
N 1100 320 1180 320 {lab=nsel1b}
N 1220 260 1300 260 {lab=load1}
N 1300 260 1300 620 {lab=load1}
N 1300 620 3000 620 {lab=load1}
N 1620 110 1620 170 {lab=l2a}
N 1620 230 1620 290 {lab=l2b}
N 1620 350 1620 380 {lab=load2b}
N 1620 380 1620 410 {lab=load2b}
N 2020 380 2020 410 {lab=load2b}
N 1620 380 2020 380 {lab=load2b}
N 2420 380 2420 410 {lab=load2b}
N 2020 380 2420 380 {lab=load2b}
N 2820 0 2820 50 {lab=vdd}
N 2820 470 2820 520 {lab=vss}
N 2820 110 2820 260 {lab=load2}
N 2820 260 2820 410 {lab=load2}
N 2780 80 2780 380 {lab=load2b}
N 2780 380 2780 440 {lab=load2b}
N 2420 380 2780 380 {lab=load2b}
N 2820 260 3000 260 {lab=load2}
N 820 0 820 50 {lab=vdd}
N 1220 0 1220 50 {lab=vdd}
N 1620 0 1620 50 {lab=vdd}
N 820 470 820 520 {lab=vss}
N 1220 470 1220 520 {lab=vss}
N 1620 470 1620 520 {lab=vss}
N 2020 470 2020 520 {lab=vss}
N 2420 470 2420 520 {lab=vss}
N 20 0 420 0 {lab=vdd}
N 420 0 820 0 {lab=vdd}
N 820 0 1220 0 {lab=vdd}
N 1220 0 1620 0 {lab=vdd}
N 1620 0 2820 0 {lab=vdd}
N 2820 0 3000 0 {lab=vdd}
N 20 520 420 520 {lab=vss}
N 420 520 820 520 {lab=vss}
N 820 520 1220 520 {lab=vss}
N 1220 520 1620 520 {lab=vss}
N 1620 520 2020 520 {lab=vss}
N 2020 520 2420 520 {lab=vss}
N 2420 520 2820 520 {lab=vss}
N 2820 520 3000 520 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static decode, not on the
clock path, small} 145 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 440 0 0 {name=M2 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static decode, minimum} 145 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 80 0 0 {name=M3 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static decode, small} 545 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 440 0 0 {name=M4 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static decode, minimum} 545 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 260 0 0 {name=l1 sig_type=std_logic lab=nsel0}
C {devices/lab_pin.sym} 320 260 0 0 {name=l2 sig_type=std_logic lab=nsel1}
C {devices/opin.sym} 200 260 0 0 {name=p1 lab=load0}
C {sky130_fd_pr/pfet3_01v8.sym} 800 80 0 0 {name=M5 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {xnor pull-up, static} 945 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 80 0 0 {name=M6 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {xnor pull-up, static} 1345 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {xnor pull-up, static} 945 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {xnor pull-up, static} 1345 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 320 0 0 {name=M9 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {xnor pull-down, static,
minimum} 945 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 440 0 0 {name=M10 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {xnor pull-down, static,
minimum} 945 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 320 0 0 {name=M11 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {xnor pull-down, static,
minimum} 1345 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 440 0 0 {name=M12 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {xnor pull-down, static,
minimum} 1345 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 80 0 0 {name=l3 sig_type=std_logic lab=nsel1}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l4 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l5 sig_type=std_logic lab=nsel0}
C {devices/lab_pin.sym} 780 320 0 0 {name=l6 sig_type=std_logic lab=nsel1}
C {devices/lab_pin.sym} 780 440 0 0 {name=l7 sig_type=std_logic lab=load0}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l8 sig_type=std_logic lab=nsel0}
C {devices/opin.sym} 3000 620 0 0 {name=p2 lab=load1}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 80 0 0 {name=M13 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor3 stack, static} 1745 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 200 0 0 {name=M14 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor3 stack, static} 1745 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 320 0 0 {name=M15 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor3 stack, static} 1745 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 440 0 0 {name=M16 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor3 pull-down, minimum} 1745 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 440 0 0 {name=M17 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor3 pull-down, minimum} 2145 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 440 0 0 {name=M18 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor3 pull-down, minimum} 2545 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l9 sig_type=std_logic lab=nsel0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l10 sig_type=std_logic lab=nsel1}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l11 sig_type=std_logic lab=nsel2}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l12 sig_type=std_logic lab=nsel0}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l13 sig_type=std_logic lab=nsel1}
C {devices/lab_pin.sym} 2380 440 0 0 {name=l14 sig_type=std_logic lab=nsel2}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 80 0 0 {name=M19 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static decode, small} 2945 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 440 0 0 {name=M20 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static decode, minimum} 2945 426 0 0 0.15 0.15 {}
C {devices/opin.sym} 3000 260 0 0 {name=p3 lab=load2}
C {devices/ipin.sym} -200 700 0 0 {name=p4 lab=nsel0}
C {devices/ipin.sym} -200 740 0 0 {name=p5 lab=nsel1}
C {devices/ipin.sym} -200 780 0 0 {name=p6 lab=nsel2}
C {devices/iopin.sym} 3000 0 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 3000 520 0 0 {name=p8 lab=vss}
T {generated by xschem/draw.py} -200 -120 0 0 0.15 0.15 {}
