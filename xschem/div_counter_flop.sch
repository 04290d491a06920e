v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -30 180 -30 260 {lab=d}
N -30 260 -30 300 {lab=d}
N 30 180 30 260 {lab=m1}
N 30 260 30 300 {lab=m1}
N 0 110 0 140 {lab=ck}
N 0 340 0 370 {lab=ckb}
N -200 260 -30 260 {lab=d}
N 420 110 420 170 {lab=a}
N 420 230 420 260 {lab=m1}
N 420 260 420 290 {lab=m1}
N 420 350 420 410 {lab=b}
N 30 260 420 260 {lab=m1}
N 820 0 820 50 {lab=vdd}
N 820 470 820 520 {lab=vss}
N 820 110 820 260 {lab=m2}
N 820 260 820 410 {lab=m2}
N 780 80 780 260 {lab=m1}
N 780 260 780 440 {lab=m1}
N 420 260 780 260 {lab=m1}
N 820 260 900 260 {lab=m2}
N 900 260 1170 260 {lab=m2}
N 900 260 900 580 {lab=m2}
N 300 580 900 580 {lab=m2}
N 300 80 300 440 {lab=m2}
N 300 440 300 580 {lab=m2}
N 300 80 380 80 {lab=m2}
N 300 440 380 440 {lab=m2}
N 1170 180 1170 260 {lab=m2}
N 1170 260 1170 300 {lab=m2}
N 1230 180 1230 260 {lab=s}
N 1230 260 1230 300 {lab=s}
N 1200 110 1200 140 {lab=ckb}
N 1200 340 1200 370 {lab=ck}
N 1620 110 1620 170 {lab=e}
N 1620 230 1620 260 {lab=s}
N 1620 260 1620 290 {lab=s}
N 1620 350 1620 410 {lab=f}
N 1230 260 1620 260 {lab=s}
N 2020 0 2020 50 {lab=vdd}
N 2020 470 2020 520 {lab=vss}
N 2020 110 2020 260 {lab=qb}
N 2020 260 2020 410 {lab=qb}
N 1980 80 1980 260 {lab=s}
N 1980 260 1980 440 {lab=s}
N 1620 260 1980 260 {lab=s}
N 2020 260 2100 260 {lab=qb}
N 2100 260 2300 260 {lab=qb}
N 2100 260 2100 580 {lab=qb}
N 1500 580 2100 580 {lab=qb}
N 1500 80 1500 440 {lab=qb}
N 1500 440 1500 580 {lab=qb}
N 1500 80 1580 80 {lab=qb}
N 1500 440 1580 440 {lab=qb}
N 420 0 420 50 {lab=vdd}
N 1620 0 1620 50 {lab=vdd}
N 420 470 420 520 {lab=vss}
N 1620 470 1620 520 {lab=vss}
N 420 0 820 0 {lab=vdd}
N 820 0 1620 0 {lab=vdd}
N 1620 0 2020 0 {lab=vdd}
N 2020 0 2300 0 {lab=vdd}
N 420 520 820 520 {lab=vss}
N 820 520 1620 520 {lab=vss}
N 1620 520 2020 520 {lab=vss}
N 2020 520 2300 520 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 160 3 1 {name=M2 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet half of the master
gate, minimum} 50 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 320 1 1 {name=M1 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {master gate, minimum} 50 350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 110 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 0 370 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {devices/ipin.sym} -200 260 0 0 {name=p1 lab=d}
C {sky130_fd_pr/pfet3_01v8.sym} 400 80 0 0 {name=M5 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {master keeper, clocked so
that it never fights a
write} 545 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper clock pfet, on
while ck is high} 545 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 320 0 0 {name=M7 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper clock nfet} 545 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 440 0 0 {name=M8 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {master keeper nfet,
minimum} 545 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 200 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 380 320 0 0 {name=l4 sig_type=std_logic lab=ck}
C {sky130_fd_pr/pfet3_01v8.sym} 800 80 0 0 {name=M3 L=0.15 W=0.84 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {master inverter, drives
the slave gate} 945 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 440 0 0 {name=M4 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {master inverter nfet} 945 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 160 3 1 {name=M10 L=0.15 W=0.65 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet half of the slave
gate} 1250 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 320 1 1 {name=M9 L=0.15 W=0.65 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave gate, above minimum
because it starts the
clock-to-output path} 1250 350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 110 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l6 sig_type=std_logic lab=ck}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 80 0 0 {name=M13 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave keeper, clocked,
minimum} 1745 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 200 0 0 {name=M14 L=0.15 W=0.42 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {keeper clock pfet, on
while ck is low} 1745 186 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 320 0 0 {name=M15 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {keeper clock nfet} 1745 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 440 0 0 {name=M16 L=0.15 W=0.42 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave keeper nfet, minimum} 1745 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l7 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 80 0 0 {name=M11 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave inverter, drives the
next-state gates or the
output buffer} 2145 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 440 0 0 {name=M12 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave inverter nfet} 2145 426 0 0 0.15 0.15 {}
C {devices/opin.sym} 2300 260 0 0 {name=p2 lab=qb}
C {devices/ipin.sym} -200 700 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -200 740 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} 2300 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 2300 520 0 0 {name=p6 lab=vss}
T {generated by xschem/draw.py} -200 -120 0 0 0.15 0.15 {}
