v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 0 20 50 {lab=vdd}
N 20 470 20 520 {lab=vss}
N 20 110 20 260 {lab=inb}
N 20 260 20 410 {lab=inb}
N -20 80 -20 260 {lab=clk}
N -20 260 -20 440 {lab=clk}
N -140 260 -20 260 {lab=clk}
N 20 260 80 260 {lab=inb}
N 420 0 420 50 {lab=vdd}
N 820 0 820 50 {lab=vdd}
N 820 470 820 520 {lab=vss}
N 820 110 820 170 {lab=k1}
N 820 230 820 260 {lab=a}
N 820 260 820 290 {lab=a}
N 820 350 820 410 {lab=k2}
N 420 110 420 260 {lab=a}
N 420 260 820 260 {lab=a}
N 820 260 1100 260 {lab=a}
N 1220 0 1220 50 {lab=vdd}
N 1620 0 1620 50 {lab=vdd}
N 1220 470 1220 520 {lab=vss}
N 1220 110 1220 140 {lab=b}
N 1220 140 1220 240 {lab=b}
N 1220 240 1220 290 {lab=b}
N 1620 110 1620 140 {lab=b}
N 1220 140 1620 140 {lab=b}
N 1220 350 1220 410 {lab=k3}
N 1100 80 1100 260 {lab=a}
N 1100 260 1100 320 {lab=a}
N 1100 80 1180 80 {lab=a}
N 1100 320 1180 320 {lab=a}
N 1300 240 1300 580 {lab=b}
N 720 580 1300 580 {lab=b}
N 720 80 720 440 {lab=b}
N 720 440 720 580 {lab=b}
N 720 80 780 80 {lab=b}
N 720 440 780 440 {lab=b}
N 1970 180 1970 240 {lab=b}
N 1970 240 1970 300 {lab=b}
N 2030 180 2030 260 {lab=c}
N 2030 260 2030 300 {lab=c}
N 1220 240 1300 240 {lab=b}
N 1300 240 1970 240 {lab=b}
N 2000 110 2000 140 {lab=inb}
N 2000 340 2000 370 {lab=clk}
N 2420 0 2420 50 {lab=vdd}
N 2420 470 2420 520 {lab=vss}
N 2420 110 2420 170 {lab=k4}
N 2420 230 2420 260 {lab=c}
N 2420 260 2420 290 {lab=c}
N 2420 350 2420 410 {lab=k5}
N 2030 260 2420 260 {lab=c}
N 2420 260 2700 260 {lab=c}
N 2820 0 2820 50 {lab=vdd}
N 2820 470 2820 520 {lab=vss}
N 3220 470 3220 520 {lab=vss}
N 2820 110 2820 170 {lab=k6}
N 2820 230 2820 300 {lab=q}
N 2820 300 2820 380 {lab=q}
N 2820 380 2820 410 {lab=q}
N 3220 380 3220 410 {lab=q}
N 2820 380 3220 380 {lab=q}
N 2700 80 2700 260 {lab=c}
N 2700 260 2700 440 {lab=c}
N 2700 80 2780 80 {lab=c}
N 2700 440 2780 440 {lab=c}
N 2820 300 3300 300 {lab=q}
N 3300 300 3400 300 {lab=q}
N 3300 300 3300 600 {lab=q}
N 2300 600 3300 600 {lab=q}
N 2300 80 2300 440 {lab=q}
N 2300 440 2300 600 {lab=q}
N 2300 80 2380 80 {lab=q}
N 2300 440 2380 440 {lab=q}
N -140 0 20 0 {lab=vdd}
N 20 0 420 0 {lab=vdd}
N 420 0 820 0 {lab=vdd}
N 820 0 1220 0 {lab=vdd}
N 1220 0 1620 0 {lab=vdd}
N 1620 0 2420 0 {lab=vdd}
N 2420 0 2820 0 {lab=vdd}
N -140 520 20 520 {lab=vss}
N 20 520 820 520 {lab=vss}
N 820 520 1220 520 {lab=vss}
N 1220 520 2420 520 {lab=vss}
N 2420 520 2820 520 {lab=vss}
N 2820 520 3220 520 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverted input for the
slave gate, small load} 145 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 440 0 0 {name=M2 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 145 426 0 0 0.15 0.15 {}
C {devices/ipin.sym} -140 260 0 0 {name=p1 lab=clk}
C {devices/lab_pin.sym} 80 260 0 1 {name=l1 sig_type=std_logic lab=inb}
C {sky130_fd_pr/pfet3_01v8.sym} 400 80 0 0 {name=M3 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sets the master while the
input is low (d = 1)} 545 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 80 0 0 {name=l2 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet3_01v8.sym} 800 80 0 0 {name=M4 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {master keeper, minimum} 945 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 200 0 0 {name=M5 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper clock pfet, on
while the input is high} 945 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 320 0 0 {name=M6 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper clock nfet} 945 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 440 0 0 {name=M7 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {master keeper nfet,
minimum} 945 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 200 0 0 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 780 320 0 0 {name=l4 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 80 0 0 {name=M8 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nand of master and reset,
drives the slave gate} 1345 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 80 0 0 {name=M9 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset forces b high and so
clears both latches} 1745 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 320 0 0 {name=M10 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down} 1345 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 440 0 0 {name=M11 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down} 1345 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 160 3 1 {name=M13 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet half of the slave
gate} 2050 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 320 1 1 {name=M12 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave gate, the edge that
sets the output} 2050 350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 110 0 0 {name=l7 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l8 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 80 0 0 {name=M14 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave keeper, minimum} 2545 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 200 0 0 {name=M15 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper clock pfet, on
while the input is low} 2545 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 320 0 0 {name=M16 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper clock nfet} 2545 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 440 0 0 {name=M17 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave keeper nfet, minimum} 2545 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l10 sig_type=std_logic lab=inb}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 80 0 0 {name=M18 L=0.15 W=2 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor pull-up, two in
series, drives the output
stages and the reset nand} 2945 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 200 0 0 {name=M19 L=0.15 W=2 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor pull-up, reset side} 2945 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 440 0 0 {name=M20 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 2945 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 440 0 0 {name=M21 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reset clears the output at
once} 3345 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l11 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3180 440 0 0 {name=l12 sig_type=std_logic lab=rst}
C {devices/opin.sym} 3400 300 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -140 0 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -140 520 0 1 {name=p4 lab=vss}
C {devices/ipin.sym} -140 700 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -140 740 0 0 {name=p6 lab=rstb}
T {generated by xschem/draw.py} -140 -120 0 0 0.15 0.15 {}
