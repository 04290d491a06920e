v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Ma1 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=da}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=ta}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {3 x 0.5 um: 3.3 mV sigma a device at about 21 fF an input, since more area slows the ring} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Ma2 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l5 lab=xa}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l7 lab=ta}
C {devices/lab_pin.sym} 620 200 0 0 {name=l8 lab=vss}
T {matched to the other half of the pair} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Ma3 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l9 lab=ta}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l12 lab=vss}
T {tail in triode with its gate at vdd (110 uA tt, 65 ss, 170 ff), so no bias line is needed} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=Ma4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l13 lab=sa4}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=da}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l15 lab=da}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l16 lab=vdd}
T {lvt keeps the diode drop near 0.8 V so the pair stays saturated} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=Ma5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l17 lab=sa5}
C {devices/lab_pin.sym} 180 500 0 0 {name=l18 lab=da}
C {devices/lab_pin.sym} 220 530 0 0 {name=l19 lab=xa}
C {devices/lab_pin.sym} 220 500 0 0 {name=l20 lab=vdd}
T {mirror, equal to the diode} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=Ra1 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 600 530 0 0 {name=l22 lab=sa4}
C {devices/lab_pin.sym} 580 500 0 0 {name=l23 lab=vss}
T {2 kOhm degeneration lowers the mirror offset} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=Ra2 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l25 lab=sa5}
C {devices/lab_pin.sym} 980 500 0 0 {name=l26 lab=vss}
T {equal to the diode side} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=Ma6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l28 lab=xa}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l29 lab=ya}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l30 lab=vdd}
T {4 um for trip-point matching at a light load on x} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Ma7 L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l31 lab=ya}
C {devices/lab_pin.sym} 180 800 0 0 {name=l32 lab=xa}
C {devices/lab_pin.sym} 220 830 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l34 lab=vss}
T {3 x 0.25 um: a short narrow nfet_01v8 has 2 to 3 times the area-scaled offset} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mb1 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l35 lab=db}
C {devices/lab_pin.sym} 580 800 0 0 {name=l36 lab=inn}
C {devices/lab_pin.sym} 620 830 0 0 {name=l37 lab=tb}
C {devices/lab_pin.sym} 620 800 0 0 {name=l38 lab=vss}
T {3 x 0.5 um: 3.3 mV sigma a device at about 21 fF an input, since more area slows the ring} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Mb2 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l39 lab=xb}
C {devices/lab_pin.sym} 980 800 0 0 {name=l40 lab=inp}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l41 lab=tb}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l42 lab=vss}
T {matched to the other half of the pair} 1060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=Mb3 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l43 lab=tb}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l46 lab=vss}
T {tail in triode with its gate at vdd (110 uA tt, 65 ss, 170 ff), so no bias line is needed} 1460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=Mb4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l47 lab=sb4}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l48 lab=db}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l49 lab=db}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l50 lab=vdd}
T {lvt keeps the diode drop near 0.8 V so the pair stays saturated} 260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=Mb5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l51 lab=sb5}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l52 lab=db}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l53 lab=xb}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l54 lab=vdd}
T {mirror, equal to the diode} 660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1100 0 0 {name=Rb1 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l56 lab=sb4}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l57 lab=vss}
T {2 kOhm degeneration lowers the mirror offset} 1060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1100 0 0 {name=Rb2 W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l59 lab=sb5}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l60 lab=vss}
T {equal to the diode side} 1460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=Mb6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l62 lab=xb}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l63 lab=yb}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l64 lab=vdd}
T {4 um for trip-point matching at a light load on x} 260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=Mb7 L=0.25 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l65 lab=yb}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l66 lab=xb}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l68 lab=vss}
T {3 x 0.25 um: a short narrow nfet_01v8 has 2 to 3 times the area-scaled offset} 660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=Mc1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l70 lab=ya}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l71 lab=yb}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l72 lab=vdd}
T {cross-coupled pair averages the two paths, so the duty cycle holds over corners} 1060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=Mc2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l73 lab=yb}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l74 lab=ya}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l76 lab=vss}
T {half the pfet width} 1460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=Mc3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l78 lab=yb}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l79 lab=ya}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l80 lab=vdd}
T {equal to Mc1} 260 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=Mc4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l81 lab=ya}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l82 lab=yb}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l84 lab=vss}
T {equal to Mc2} 660 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=Mo1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l86 lab=ya}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l87 lab=out}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l88 lab=vdd}
T {drives 50 fF and one feed_inverter in about 40 ps} 1060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=Mo2 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l90 lab=ya}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l92 lab=vss}
T {2.5 um sets the output edges for 50 % duty cycle} 1460 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=Mo3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l94 lab=yb}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l95 lab=spare}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l96 lab=vdd}
T {dummy output stage, equal load on yb} 260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=Mo4 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l97 lab=spare}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l98 lab=yb}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l100 lab=vss}
T {dummy output stage, equal load on yb} 660 2040 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 320 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 380 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 440 0 0 {name=p5 lab=vss}
