v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 3560 200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -80 60 0 0 {name=p2 lab=en}
C {devices/opin.sym} 7380 100 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 4900 100 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -80 -100 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -80 220 2 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 120 2 0 {name=l4 lab=vss}
N 20 30 20 60 {lab=enb}
N 20 60 20 90 {lab=enb}
N 20 60 60 60 {lab=enb}
C {devices/lab_pin.sym} 60 60 2 0 {name=l5 lab=enb}
N -20 0 -20 60 {lab=en}
N -20 60 -20 120 {lab=en}
N -80 60 -20 60 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 480 0 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=enb}
C {sky130_fd_pr/res_xhigh_po.sym} 480 100 0 0 {name=R1 W=0.35 L=19 mult=1 model=res_xhigh_po spiceprefix=X}
C {devices/lab_pin.sym} 460 100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 220 0 0 {name=M6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 480 220 2 0 {name=l11 lab=vss}
N 480 30 480 70 {lab=rtop}
N 480 130 480 160 {lab=nb}
N 480 160 480 190 {lab=nb}
N 440 220 440 160 {lab=nb}
N 440 160 480 160 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 860 220 2 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 220 0 0 {name=M8 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1240 220 2 0 {name=l15 lab=vss}
N 480 160 820 160 {lab=nb}
N 820 160 820 220 {lab=nb}
N 820 160 1200 160 {lab=nb}
N 1200 160 1200 220 {lab=nb}
N 860 190 900 190 {lab=tn}
C {devices/lab_pin.sym} 900 190 2 0 {name=l16 lab=tn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 0 0 0 {name=M9 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1240 0 2 0 {name=l18 lab=vdd}
N 1240 30 1240 60 {lab=pb}
N 1240 60 1240 100 {lab=pb}
N 1240 100 1240 190 {lab=pb}
N 1200 0 1200 60 {lab=pb}
N 1200 60 1240 60 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 lab=en}
N 1620 30 1620 100 {lab=pb}
N 1240 100 1620 100 {lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 0 0 0 {name=M11 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 2000 0 2 0 {name=l23 lab=vdd}
N 1960 0 1960 100 {lab=pb}
N 1620 100 1960 100 {lab=pb}
N 2000 30 2000 70 {lab=tp}
C {devices/lab_pin.sym} 2000 70 2 0 {name=l24 lab=tp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 120 0 0 {name=M16 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 120 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2340 120 0 0 {name=l26 lab=rep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 120 0 0 {name=M17 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 120 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2760 120 0 0 {name=l28 lab=vctrl}
N 2380 90 2380 60 {lab=tp}
N 2380 60 2720 60 {lab=tp}
N 2720 60 2800 60 {lab=tp}
N 2800 60 2800 90 {lab=tp}
N 2720 40 2720 60 {lab=tp}
C {devices/lab_pin.sym} 2720 40 0 0 {name=l29 lab=tp}
C {sky130_fd_pr/nfet_01v8.sym} 2360 300 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2380 300 2 0 {name=l31 lab=vss}
N 2380 150 2380 230 {lab=za}
N 2380 230 2380 270 {lab=za}
N 2340 300 2340 230 {lab=za}
N 2340 230 2380 230 {lab=za}
C {sky130_fd_pr/nfet_01v8.sym} 1980 300 0 0 {name=M19 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 2000 300 2 0 {name=l33 lab=vss}
N 1960 300 1960 230 {lab=za}
N 1960 230 2340 230 {lab=za}
N 2000 270 2040 270 {lab=vbn}
C {devices/lab_pin.sym} 2040 270 2 0 {name=l34 lab=vbn}
N 2380 230 2420 230 {lab=za}
C {devices/lab_pin.sym} 2420 230 2 0 {name=l35 lab=za}
C {sky130_fd_pr/nfet_01v8.sym} 2780 300 0 0 {name=M30 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2800 300 2 0 {name=l37 lab=vss}
N 2800 150 2800 230 {lab=ya}
N 2800 230 2800 270 {lab=ya}
N 2760 300 2760 230 {lab=ya}
N 2760 230 2800 230 {lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 3160 300 0 0 {name=M31 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 3180 300 2 0 {name=l39 lab=vss}
N 3140 300 3140 230 {lab=ya}
N 2800 230 3140 230 {lab=ya}
N 3180 270 3220 270 {lab=xa}
C {devices/lab_pin.sym} 3220 270 2 0 {name=l40 lab=xa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 0 0 0 {name=M28 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3660 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 3660 0 2 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 0 0 0 {name=M29 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4040 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 4040 0 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 0 0 0 {name=M14 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4440 -30 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 4440 0 2 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=M15 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 4820 0 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 200 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3660 200 2 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4420 200 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4440 200 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 4400 200 0 0 {name=l51 lab=rep}
N 3660 30 3660 100 {lab=wa}
N 3660 100 3660 170 {lab=wa}
N 3620 0 3620 100 {lab=wa}
N 3620 100 3660 100 {lab=wa}
N 4000 0 4000 100 {lab=wa}
N 3660 100 4000 100 {lab=wa}
N 4040 30 4040 70 {lab=za}
C {devices/lab_pin.sym} 4040 70 2 0 {name=l52 lab=za}
N 4440 30 4440 100 {lab=xa}
N 4440 100 4440 170 {lab=xa}
N 4400 0 4400 100 {lab=xa}
N 4400 100 4440 100 {lab=xa}
N 4780 0 4780 100 {lab=xa}
N 4440 100 4780 100 {lab=xa}
C {devices/lab_pin.sym} 4400 100 0 0 {name=l53 lab=xa}
N 4820 30 4820 100 {lab=vbn}
N 4820 100 4820 170 {lab=vbn}
N 4820 100 4900 100 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 230 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 4820 200 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l56 lab=enb}
N 3660 230 3660 260 {lab=tn}
N 3660 260 4050 260 {lab=tn}
N 4050 260 4440 260 {lab=tn}
N 4440 230 4440 260 {lab=tn}
N 4050 260 4050 280 {lab=tn}
C {devices/lab_pin.sym} 4050 280 2 0 {name=l57 lab=tn}
N 3560 200 3620 200 {lab=vctrl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 0 0 0 {name=M20 L=0.35 W=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5300 -30 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 5300 0 2 0 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5940 0 0 0 {name=M21 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5960 -30 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 5960 0 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 5920 0 0 0 {name=l62 lab=vctrl}
N 5300 30 5300 100 {lab=rep}
N 5300 100 5630 100 {lab=rep}
N 5630 100 5960 100 {lab=rep}
N 5960 30 5960 100 {lab=rep}
N 5260 0 5260 100 {lab=rep}
N 5260 100 5300 100 {lab=rep}
N 5960 100 6000 100 {lab=rep}
C {devices/lab_pin.sym} 6000 100 2 0 {name=l63 lab=rep}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5610 200 0 0 {name=M22 L=0.15 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5630 200 2 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 5590 200 0 0 {name=l65 lab=vdd}
N 5630 100 5630 170 {lab=rep}
C {sky130_fd_pr/nfet_01v8.sym} 5610 330 0 0 {name=M23 L=0.5 W=1.2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5630 360 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 5630 330 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 5590 330 0 0 {name=l68 lab=vbn}
N 5630 230 5630 300 {lab=rt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6360 0 0 0 {name=M24 L=0.35 W=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6380 -30 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 6380 0 2 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7020 0 0 0 {name=M25 L=0.35 W=12 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7040 -30 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 7040 0 2 0 {name=l72 lab=vdd}
N 6380 30 6380 100 {lab=vbp}
N 6340 0 6340 100 {lab=vbp}
N 6340 100 6380 100 {lab=vbp}
N 6380 100 6710 100 {lab=vbp}
N 6710 100 7000 100 {lab=vbp}
N 7000 0 7000 100 {lab=vbp}
N 7000 100 7040 100 {lab=vbp}
N 7040 30 7040 100 {lab=vbp}
N 7040 100 7380 100 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 7400 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 7420 0 2 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 7380 0 0 0 {name=l75 lab=en}
N 7420 30 7420 100 {lab=vbp}
N 7380 100 7420 100 {lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6690 200 0 0 {name=M26 L=0.15 W=12 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6710 200 2 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 6670 200 0 0 {name=l77 lab=vdd}
N 6710 100 6710 170 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 6690 330 0 0 {name=M27 L=0.5 W=1.2 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6710 360 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 6710 330 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 6670 330 0 0 {name=l80 lab=vbn}
N 6710 230 6710 265 {lab=vt}
N 6710 265 6710 300 {lab=vt}
N 6710 265 7010 265 {lab=vt}
C {devices/lab_pin.sym} 7010 265 2 0 {name=l81 lab=vt}
T {enable and reference} -80 -180 0 0 0.3 0.3 {}
T {feedback amplifier} 1900 -180 0 0 0.3 0.3 {}
T {replica half cell} 5200 -180 0 0 0.3 0.3 {}
T {vbp output stage} 6300 -180 0 0 0.3 0.3 {}
T {enable inverter, twice
the nfet width} 140 -14 0 0 0.15 0.15 {}
T {half the pfet width} 140 106 0 0 0.15 0.15 {}
T {turns the reference
on, drops little
beside R1} 600 -14 0 0 0.15 0.15 {}
T {about 10 uA, so the
loop has no zero-
current state} 620 86 0 0 0.15 0.15 {}
T {reference diode, every
mirror 1:1 at L = 1 um} 600 206 0 0 0.15 0.15 {}
T {tail of the nfet pair} 980 206 0 0 0.15 0.15 {}
T {reference for the pfet
mirror} 1360 206 0 0 0.15 0.15 {}
T {pfet diode of the
reference} 1360 -14 0 0 0.15 0.15 {}
T {holds the pfet tail
off when disabled} 1740 -14 0 0 0.15 0.15 {}
T {tail of the pfet pair} 2120 -14 0 0 0.15 0.15 {}
T {lvt pair, works up to
vctrl = 1.3 V at ff} 2500 106 0 0 0.15 0.15 {}
T {lvt pair, equal to M16} 2920 106 0 0 0.15 0.15 {}
T {folding mirror diode} 2500 286 0 0 0.15 0.15 {}
T {folding mirror onto
vbn} 2120 286 0 0 0.15 0.15 {}
T {folding mirror diode} 2920 286 0 0 0.15 0.15 {}
T {folding mirror onto xa} 3300 286 0 0 0.15 0.15 {}
T {folding mirror diode} 3780 -14 0 0 0.15 0.15 {}
T {folding mirror onto za} 4160 -14 0 0 0.15 0.15 {}
T {folding mirror diode} 4560 -14 0 0 0.15 0.15 {}
T {folding mirror onto
vbn, so vbn swings to
either rail over the
window} 4940 -14 0 0 0.15 0.15 {}
T {lvt pair, works down
to vctrl = 0.5 V} 3780 186 0 0 0.15 0.15 {}
T {lvt pair, equal to M13} 4560 186 0 0 0.15 0.15 {}
T {holds vbn at vss when
disabled} 4940 186 0 0 0.15 0.15 {}
T {replica, half the
delay-cell diode load} 5420 -14 0 0 0.15 0.15 {}
T {replica, half the
delay-cell biased load} 6080 -14 0 0 0.15 0.15 {}
T {replica, half the
delay-cell input
device, gate at vdd} 5750 186 0 0 0.15 0.15 {}
T {20 units, half the
delay-cell tail} 5750 316 0 0 0.15 0.15 {}
T {the delay-cell diode
load, so R = 1 / gm of
the load} 6500 -14 0 0 0.15 0.15 {}
T {the delay-cell biased
load, with M24 sets R
= 1 / gm} 7160 -14 0 0 0.15 0.15 {}
T {holds vbp at vdd when
disabled} 7540 -14 0 0 0.15 0.15 {}
T {the delay-cell input
device, gate at vdd} 6830 186 0 0 0.15 0.15 {}
T {40 units, carry 1.6
times the proportional
pump or more} 6830 316 0 0 0.15 0.15 {}
