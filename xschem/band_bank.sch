v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -100 2 0 {name=p1 lab=node}
C {devices/ipin.sym} 1300 150 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} 600 150 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -100 150 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} -160 -160 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -160 260 2 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 60 0 0 {name=lg0 lab=b0}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -30 0 0 {name=R1 W=0.35 L=50 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 100 -60 0 0 {name=ls0 lab=vdd}
C {devices/lab_pin.sym} 80 -30 0 0 {name=lr0 lab=vss}
N 100 0 100 30 {lab=pull0}
C {devices/lab_pin.sym} 100 60 2 0 {name=lb0 lab=vdd}
C {devices/lab_pin.sym} 0 150 2 0 {name=lnb0 lab=vss}
N 0 180 0 220 {lab=vss}
C {devices/lab_pin.sym} 0 220 0 0 {name=lns0 lab=vss}
N 0 -100 0 -30 {lab=node}
N 0 30 0 90 {lab=bottom0}
N 0 90 0 120 {lab=bottom0}
N 0 90 100 90 {lab=bottom0}
N -100 150 -40 150 {lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 W=4.4 L=4.4 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 150 0 0 {name=M2 L=0.15 W=8 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 60 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 60 0 0 {name=lg1 lab=b1}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -30 0 0 {name=R2 W=0.35 L=50 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 800 -60 0 0 {name=ls1 lab=vdd}
C {devices/lab_pin.sym} 780 -30 0 0 {name=lr1 lab=vss}
N 800 0 800 30 {lab=pull1}
C {devices/lab_pin.sym} 800 60 2 0 {name=lb1 lab=vdd}
C {devices/lab_pin.sym} 700 150 2 0 {name=lnb1 lab=vss}
N 700 180 700 220 {lab=vss}
C {devices/lab_pin.sym} 700 220 0 0 {name=lns1 lab=vss}
N 700 -100 700 -30 {lab=node}
N 700 30 700 90 {lab=bottom1}
N 700 90 700 120 {lab=bottom1}
N 700 90 800 90 {lab=bottom1}
N 600 150 660 150 {lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C3 W=4.4 L=4.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 150 0 0 {name=M3 L=0.15 W=8 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 60 0 0 {name=lg2 lab=b2}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 -30 0 0 {name=R3 W=0.35 L=50 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=ls2 lab=vdd}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=lr2 lab=vss}
N 1500 0 1500 30 {lab=pull2}
C {devices/lab_pin.sym} 1500 60 2 0 {name=lb2 lab=vdd}
C {devices/lab_pin.sym} 1400 150 2 0 {name=lnb2 lab=vss}
N 1400 180 1400 220 {lab=vss}
C {devices/lab_pin.sym} 1400 220 0 0 {name=lns2 lab=vss}
N 1400 -100 1400 -30 {lab=node}
N 1400 30 1400 90 {lab=bottom2}
N 1400 90 1400 120 {lab=bottom2}
N 1400 90 1500 90 {lab=bottom2}
N 1300 150 1360 150 {lab=b2}
N -160 -100 0 -100 {lab=node}
N 0 -100 700 -100 {lab=node}
N 700 -100 1400 -100 {lab=node}
T {switch, 8 um a unit in two
fingers, r_on c_u = 7 ps
at ss, 3 um fingers hit a
bad ff model bin} 140 136 0 0 0.15 0.15 {}
T {two switch units for C2} 840 136 0 0 0.15 0.15 {}
T {four switch units for C3} 1540 136 0 0 0.15 0.15 {}
T {holds the open bottom
plate at vdd through 0.3
to 0.4 MOhm, so the off
switch junction never
forward-biases} 240 -60 0 0 0.15 0.15 {}
T {as R1} 940 -60 0 0 0.15 0.15 {}
T {as R1} 1640 -60 0 0 0.15 0.15 {}
T {minimum, opens the pull-up
while the switch is on, a
long pfet in place of R1
would load the node with
its channel} 240 50 0 0 0.15 0.15 {}
T {as M4} 940 50 0 0 0.15 0.15 {}
T {as M4} 1640 50 0 0 0.15 0.15 {}
T {unit of 41 fF, a 4.4 um
MIM square} -150 -40 0 0 0.15 0.15 {}
T {two units} 550 -40 0 0 0.15 0.15 {}
T {four units} 1250 -40 0 0 0.15 0.15 {}
