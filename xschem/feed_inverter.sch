v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -140 220 -90 {lab=vdd}
N 220 90 220 140 {lab=vss}
N 100 0 180 0 {lab=in}
N 180 -60 180 0 {lab=in}
N 180 0 180 60 {lab=in}
N 220 -30 220 0 {lab=out}
N 220 0 220 30 {lab=out}
N 220 0 340 0 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 60 0 1 {name=l2 sig_type=std_logic lab=vss}
T {twice the nfet width. 1.2 um loads
ph0 enough to lose div2 at the top speed} 260 -110 0 0 0.2 0.2 {}
T {smallest that clocks div2 from the real
ph0 at 3.1 GHz (tt). 0.42 failed at 2.5 GHz} 260 100 0 0 0.2 0.2 {}
C {devices/ipin.sym} 100 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 340 0 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 220 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 220 140 0 0 {name=p6 lab=vss}
