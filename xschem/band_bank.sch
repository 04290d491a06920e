v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -100 2 0 {name=p1 lab=node}
C {devices/ipin.sym} 500 150 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} 200 150 0 0 {name=p4 lab=b1}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 W=4.4 L=4.4 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 150 0 0 {name=M2 L=0.15 W=8 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 60 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 60 0 0 {name=lg1 lab=b1}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -30 0 0 {name=R2 W=0.35 L=50 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 400 -60 0 0 {name=ls1 lab=vdd}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lr1 lab=vss}
N 400 0 400 30 {lab=pull1}
C {devices/lab_pin.sym} 400 60 2 0 {name=lb1 lab=vdd}
C {devices/lab_pin.sym} 300 150 2 0 {name=lnb1 lab=vss}
N 300 180 300 220 {lab=vss}
C {devices/lab_pin.sym} 300 220 0 0 {name=lns1 lab=vss}
N 300 -100 300 -30 {lab=node}
N 300 30 300 90 {lab=bottom1}
N 300 90 300 120 {lab=bottom1}
N 300 90 400 90 {lab=bottom1}
N 200 150 260 150 {lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 W=4.4 L=4.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 150 0 0 {name=M3 L=0.15 W=8 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 60 0 0 {name=lg2 lab=b2}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -30 0 0 {name=R3 W=0.35 L=50 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 700 -60 0 0 {name=ls2 lab=vdd}
C {devices/lab_pin.sym} 680 -30 0 0 {name=lr2 lab=vss}
N 700 0 700 30 {lab=pull2}
C {devices/lab_pin.sym} 700 60 2 0 {name=lb2 lab=vdd}
C {devices/lab_pin.sym} 600 150 2 0 {name=lnb2 lab=vss}
N 600 180 600 220 {lab=vss}
C {devices/lab_pin.sym} 600 220 0 0 {name=lns2 lab=vss}
N 600 -100 600 -30 {lab=node}
N 600 30 600 90 {lab=bottom2}
N 600 90 600 120 {lab=bottom2}
N 600 90 700 90 {lab=bottom2}
N 500 150 560 150 {lab=b2}
N -160 -100 0 -100 {lab=node}
N 0 -100 300 -100 {lab=node}
N 300 -100 600 -100 {lab=node}
T {M1 to M3: 8 um a unit, r_on * c_u = 7 ps at ss; 3 um fingers hit a bad ff model bin} -160 300 0 0 0.2 0.2 {}
T {R1 to R3 with M4 to M6: 0.3 to 0.4 MOhm hold each open bottom plate at vdd, so that the off switch junction never forward-biases; a long pfet here loads the node with its channel} -160 330 0 0 0.2 0.2 {}
T {C1: unit of 41 fF; 4.4 um MIM squares} -160 360 0 0 0.2 0.2 {}
