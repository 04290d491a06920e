v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {twice the nfet width; 1.2 um loads ph0 enough to lose div2 at the top speed} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 620 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l8 lab=vss}
T {smallest that clocks div2 from the real ph0 at 3.1 GHz (tt); 0.42 failed at 2.5 GHz} 660 240 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 240 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p4 lab=vss}
