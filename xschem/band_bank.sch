v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=b2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=b0}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=4.4 L=4.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=node}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom0}
T {unit of 41 fF, so at mid-window (tt) band 0 runs near 800 MHz and band 3 near 400 MHz} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=bottom0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=b0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l6 lab=vss}
T {8 um a unit, r_on * c_u = 7 ps at ss; 3 um fingers hit a bad ff model bin} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 W=4.4 L=4.4 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=node}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=bottom1}
T {2 units} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M2 L=0.15 W=8 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l9 lab=bottom1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l12 lab=vss}
T {one switch a unit} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C3 W=4.4 L=4.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=node}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 lab=bottom2}
T {4 units} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.15 W=8 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l15 lab=bottom2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l16 lab=b2}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l18 lab=vss}
T {one switch a unit} 1060 180 0 0 0.2 0.2 {}
