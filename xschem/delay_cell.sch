v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair} 180 120 0 0 0.3 0.3 {}
T {tail} 440 300 0 0 0.3 0.3 {}
C {devices/ipin.sym} 150 200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 530 200 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 760 60 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 60 2 0 {name=p4 lab=outn}
C {devices/ipin.sym} 220 0 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 340 320 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} 60 -80 2 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 420 400 1 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 0 0 0 {name=M1 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M1, M4: diode loads; lvt, because pfet_01v8 at 0.15 um changes its current 2 to 5 times from -40 to 125 C inside the window} 20 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=12 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M2, M3: biased loads, twice the diode so that each node reaches vdd within a half period} 20 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M3 L=0.35 W=12 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l1 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=M4 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 210 200 0 0 {name=M5 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {2.4 times the gate area of a 5 um pair, for phase spacing; L = 0.3 um costs a quarter of the speed at ss} 20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 590 200 0 0 {name=M6 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M7 L=0.5 W=1.2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
T {40 units, 0.65 mA at mid-window (tt)} 440 340 0 0 0.2 0.2 {}
N 60 -80 160 -80 {lab=vdd}
N 160 -80 320 -80 {lab=vdd}
N 320 -80 520 -80 {lab=vdd}
N 520 -80 680 -80 {lab=vdd}
N 160 -80 160 -50 {lab=vdd}
N 160 -50 160 -30 {lab=vdd}
N 320 -80 320 -50 {lab=vdd}
N 320 -50 320 -30 {lab=vdd}
N 520 -80 520 -50 {lab=vdd}
N 520 -50 520 -30 {lab=vdd}
N 680 -80 680 -50 {lab=vdd}
N 680 -50 680 -30 {lab=vdd}
N 160 0 180 0 {lab=vdd}
N 180 0 180 -50 {lab=vdd}
N 180 -50 160 -50 {lab=vdd}
N 320 0 340 0 {lab=vdd}
N 340 0 340 -50 {lab=vdd}
N 340 -50 320 -50 {lab=vdd}
N 520 0 540 0 {lab=vdd}
N 540 0 540 -50 {lab=vdd}
N 540 -50 520 -50 {lab=vdd}
N 680 0 700 0 {lab=vdd}
N 700 0 700 -50 {lab=vdd}
N 700 -50 680 -50 {lab=vdd}
N 220 0 280 0 {lab=vbp}
N 120 0 100 0 {lab=outn}
N 100 0 100 60 {lab=outn}
N 40 60 100 60 {lab=outn}
N 100 60 160 60 {lab=outn}
N 160 60 230 60 {lab=outn}
N 230 60 320 60 {lab=outn}
N 160 30 160 60 {lab=outn}
N 320 30 320 60 {lab=outn}
N 230 60 230 170 {lab=outn}
N 640 0 620 0 {lab=outp}
N 620 0 620 60 {lab=outp}
N 520 60 610 60 {lab=outp}
N 610 60 620 60 {lab=outp}
N 620 60 680 60 {lab=outp}
N 680 60 760 60 {lab=outp}
N 520 30 520 60 {lab=outp}
N 680 30 680 60 {lab=outp}
N 610 60 610 170 {lab=outp}
N 150 200 190 200 {lab=inp}
N 530 200 570 200 {lab=inn}
N 230 230 230 260 {lab=tail}
N 230 260 420 260 {lab=tail}
N 420 260 610 260 {lab=tail}
N 610 230 610 260 {lab=tail}
N 420 260 420 290 {lab=tail}
N 340 320 380 320 {lab=vbn}
N 420 350 420 370 {lab=vss}
N 420 370 420 400 {lab=vss}
N 420 320 440 320 {lab=vss}
N 440 320 440 370 {lab=vss}
N 440 370 420 370 {lab=vss}
C {devices/lab_pin.sym} 230 200 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 610 200 2 0 {name=l3 lab=vss}
