v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {24 um carries 0.25 mA at vsg = 0.9 V (tt), minimum length because pfet_01v8 at 0.3 um is subthreshold over the window} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {equal to the diode load} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {equal to the diode load} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {24 um carries 0.25 mA at vsg = 0.9 V (tt), minimum length because pfet_01v8 at 0.3 um is subthreshold over the window} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M5 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {2.4 times the area of the 5 um pair that switches 0.5 mA fully at 0.6 V, for phase spacing} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M6 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l24 lab=vss}
T {2.4 times the area of the 5 um pair that switches 0.5 mA fully at 0.6 V, for phase spacing} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M7 L=0.5 W=1.2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 580 600 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 620 630 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l28 lab=vss}
T {40 units, 0.5 mA at 800 MHz} 660 580 0 0 0.2 0.2 {}
