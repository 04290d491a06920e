v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -20 0 -40 0 {lab=en}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=en}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 -30 20 -60 {lab=}
N 20 30 20 135 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 190 -40 190 {lab=en}
C {devices/lab_pin.sym} -40 190 0 0 {name=l3 sig_type=std_logic lab=en}
N 20 190 40 190 {lab=vss}
C {devices/lab_pin.sym} 40 190 0 1 {name=l4 sig_type=std_logic lab=vss}
N 20 135 20 160 {lab=}
N 20 220 20 330 {lab=}
N 20 135 80 135 {lab=enb}
C {devices/lab_pin.sym} 80 135 0 1 {name=l5 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 280 0 260 0 {lab=upb}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=upb}
N 320 0 340 0 {lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 280 80 260 80 {lab=enb}
C {devices/lab_pin.sym} 260 80 0 0 {name=l8 sig_type=std_logic lab=enb}
N 320 80 340 80 {lab=vdd}
C {devices/lab_pin.sym} 340 80 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 320 30 320 50 {lab=}
N 320 -30 320 -60 {lab=}
N 320 110 320 135 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 300 190 0 0 {name=M5 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 190 260 190 {lab=upb}
C {devices/lab_pin.sym} 260 190 0 0 {name=l10 sig_type=std_logic lab=upb}
N 320 190 340 190 {lab=vss}
C {devices/lab_pin.sym} 340 190 0 1 {name=l11 sig_type=std_logic lab=vss}
N 320 135 320 160 {lab=}
N 320 220 320 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 460 190 0 0 {name=M6 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 440 190 420 190 {lab=enb}
C {devices/lab_pin.sym} 420 190 0 0 {name=l12 sig_type=std_logic lab=enb}
N 480 190 500 190 {lab=vss}
C {devices/lab_pin.sym} 500 190 0 1 {name=l13 sig_type=std_logic lab=vss}
N 480 135 480 160 {lab=}
N 480 220 480 330 {lab=}
N 320 135 480 135 {lab=gsu}
N 480 135 540 135 {lab=gsu}
C {devices/lab_pin.sym} 540 135 0 1 {name=l14 sig_type=std_logic lab=gsu}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 740 0 720 0 {lab=up}
C {devices/lab_pin.sym} 720 0 0 0 {name=l15 sig_type=std_logic lab=up}
N 780 0 800 0 {lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 780 -30 780 -60 {lab=}
N 780 30 780 135 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 900 0 880 0 {lab=en}
C {devices/lab_pin.sym} 880 0 0 0 {name=l17 sig_type=std_logic lab=en}
N 940 0 960 0 {lab=vdd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 940 -30 940 -60 {lab=}
N 940 30 940 135 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 760 190 0 0 {name=M9 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 190 720 190 {lab=up}
C {devices/lab_pin.sym} 720 190 0 0 {name=l19 sig_type=std_logic lab=up}
N 780 190 800 190 {lab=vss}
C {devices/lab_pin.sym} 800 190 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 270 0 0 {name=M10 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 270 720 270 {lab=en}
C {devices/lab_pin.sym} 720 270 0 0 {name=l21 sig_type=std_logic lab=en}
N 780 270 800 270 {lab=vss}
C {devices/lab_pin.sym} 800 270 0 1 {name=l22 sig_type=std_logic lab=vss}
N 780 135 780 160 {lab=}
N 780 220 780 240 {lab=}
N 780 300 780 330 {lab=}
N 780 135 940 135 {lab=gsi}
N 940 135 1000 135 {lab=gsi}
C {devices/lab_pin.sym} 1000 135 0 1 {name=l23 sig_type=std_logic lab=gsi}
C {sky130_fd_pr/pfet_01v8.sym} 1220 0 0 0 {name=M11 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1200 0 1180 0 {lab=dn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 sig_type=std_logic lab=dn}
N 1240 0 1260 0 {lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1240 -30 1240 -60 {lab=}
N 1240 30 1240 135 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M12 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1360 0 1340 0 {lab=en}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l26 sig_type=std_logic lab=en}
N 1400 0 1420 0 {lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1400 -30 1400 -60 {lab=}
N 1400 30 1400 135 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1220 190 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 190 1180 190 {lab=dn}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l28 sig_type=std_logic lab=dn}
N 1240 190 1260 190 {lab=vss}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 270 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 270 1180 270 {lab=en}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l30 sig_type=std_logic lab=en}
N 1240 270 1260 270 {lab=vss}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1240 135 1240 160 {lab=}
N 1240 220 1240 240 {lab=}
N 1240 300 1240 330 {lab=}
N 1240 135 1400 135 {lab=gpo}
N 1400 135 1460 135 {lab=gpo}
C {devices/lab_pin.sym} 1460 135 0 1 {name=l32 sig_type=std_logic lab=gpo}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1660 0 1640 0 {lab=dnb}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l33 sig_type=std_logic lab=dnb}
N 1700 0 1720 0 {lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 80 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1660 80 1640 80 {lab=enb}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l35 sig_type=std_logic lab=enb}
N 1700 80 1720 80 {lab=vdd}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 1700 30 1700 50 {lab=}
N 1700 -30 1700 -60 {lab=}
N 1700 110 1700 135 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1680 190 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1660 190 1640 190 {lab=dnb}
C {devices/lab_pin.sym} 1640 190 0 0 {name=l37 sig_type=std_logic lab=dnb}
N 1700 190 1720 190 {lab=vss}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1700 135 1700 160 {lab=}
N 1700 220 1700 330 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1840 190 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 190 1800 190 {lab=enb}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l39 sig_type=std_logic lab=enb}
N 1860 190 1880 190 {lab=vss}
C {devices/lab_pin.sym} 1880 190 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1860 135 1860 160 {lab=}
N 1860 220 1860 330 {lab=}
N 1700 135 1860 135 {lab=gpi}
N 1860 135 1920 135 {lab=gpi}
C {devices/lab_pin.sym} 1920 135 0 1 {name=l41 sig_type=std_logic lab=gpi}
N -40 -60 20 -60 {lab=vdd}
N 20 -60 320 -60 {lab=vdd}
N 320 -60 480 -60 {lab=vdd}
N 480 -60 780 -60 {lab=vdd}
N 780 -60 940 -60 {lab=vdd}
N 940 -60 1240 -60 {lab=vdd}
N 1240 -60 1400 -60 {lab=vdd}
N 1400 -60 1700 -60 {lab=vdd}
N 1700 -60 1860 -60 {lab=vdd}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l42 sig_type=std_logic lab=vdd}
N -40 330 20 330 {lab=vss}
N 20 330 320 330 {lab=vss}
N 320 330 480 330 {lab=vss}
N 480 330 780 330 {lab=vss}
N 780 330 940 330 {lab=vss}
N 940 330 1240 330 {lab=vss}
N 1240 330 1400 330 {lab=vss}
N 1400 330 1700 330 {lab=vss}
N 1700 330 1860 330 {lab=vss}
C {devices/lab_pin.sym} -40 330 0 0 {name=l43 sig_type=std_logic lab=vss}
T {steering logic: up and dn steer the pump to out only while en is high} -40 -140 0 0 0.4 0.4 {}
T {M1: logic, 2:1 for equal edges} -40 420 0 0 0.22 0.22 {}
T {M2: logic, minimum} -40 442 0 0 0.22 0.22 {}
T {M3: strong series pull-up, early rise} -40 464 0 0 0.22 0.22 {}
T {M4: strong series pull-up, early rise} -40 486 0 0 0.22 0.22 {}
T {M5: weak pull-down, late fall} -40 508 0 0 0.22 0.22 {}
T {M6: weak pull-down, late fall} -40 530 0 0 0.22 0.22 {}
T {M7: strong pull-up, early rise} -40 552 0 0 0.22 0.22 {}
T {M8: strong pull-up, early rise} -40 574 0 0 0.22 0.22 {}
T {M9: weak series pull-down, late fall} -40 596 0 0 0.22 0.22 {}
T {M10: weak series pull-down, late fall} 900 420 0 0 0.22 0.22 {}
T {M11: weak pull-up, late rise} 900 442 0 0 0.22 0.22 {}
T {M12: weak pull-up, late rise} 900 464 0 0 0.22 0.22 {}
T {M13: strong series pull-down, early fall} 900 486 0 0 0.22 0.22 {}
T {M14: strong series pull-down, early fall} 900 508 0 0 0.22 0.22 {}
T {M15: series pull-up, late rise} 900 530 0 0 0.22 0.22 {}
T {M16: series pull-up, late rise} 900 552 0 0 0.22 0.22 {}
T {M17: strong pull-down, early fall} 900 574 0 0 0.22 0.22 {}
T {M18: strong pull-down, early fall} 900 596 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M22 L=2 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 380 900 360 900 {lab=vpg}
C {devices/lab_pin.sym} 360 900 0 0 {name=l44 sig_type=std_logic lab=vpg}
N 420 900 440 900 {lab=vdd}
C {devices/lab_pin.sym} 440 900 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 980 0 0 {name=M23 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 380 980 360 980 {lab=vcb}
C {devices/lab_pin.sym} 360 980 0 0 {name=l46 sig_type=std_logic lab=vcb}
N 420 980 440 980 {lab=vdd}
C {devices/lab_pin.sym} 440 980 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 420 870 420 840 {lab=}
C {devices/lab_pin.sym} 420 840 0 0 {name=l48 sig_type=std_logic lab=vdd}
N 420 930 420 950 {lab=}
N 420 1010 420 1035 {lab=}
N 320 1035 420 1035 {lab=ps}
N 420 1035 520 1035 {lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 300 1090 0 0 {name=M24 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 280 1090 260 1090 {lab=gpo}
C {devices/lab_pin.sym} 260 1090 0 0 {name=l49 sig_type=std_logic lab=gpo}
N 320 1090 340 1090 {lab=vdd}
C {devices/lab_pin.sym} 340 1090 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1090 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 480 1090 460 1090 {lab=gpi}
C {devices/lab_pin.sym} 460 1090 0 0 {name=l51 sig_type=std_logic lab=gpi}
N 520 1090 540 1090 {lab=vdd}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 320 1035 320 1060 {lab=}
N 520 1035 520 1060 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M20 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 1200 260 1200 {lab=gsu}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l53 sig_type=std_logic lab=gsu}
N 320 1200 340 1200 {lab=vss}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M21 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 480 1200 460 1200 {lab=gsi}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l55 sig_type=std_logic lab=gsi}
N 520 1200 540 1200 {lab=vss}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l56 sig_type=std_logic lab=vss}
N 320 1120 320 1145 {lab=out}
N 320 1145 320 1170 {lab=out}
N 320 1145 220 1145 {lab=out}
C {devices/lab_pin.sym} 220 1145 0 0 {name=l57 sig_type=std_logic lab=out}
N 520 1120 520 1145 {lab=idle}
N 520 1145 520 1170 {lab=idle}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1175 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 520 1145 660 1145 {lab=idle}
N 660 1145 720 1145 {lab=idle}
C {devices/lab_pin.sym} 720 1145 0 1 {name=l58 sig_type=std_logic lab=idle}
N 660 1205 660 1230 {lab=}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 320 1230 320 1255 {lab=ns}
N 320 1255 420 1255 {lab=ns}
N 420 1255 520 1255 {lab=ns}
N 520 1255 520 1230 {lab=ns}
C {sky130_fd_pr/nfet_01v8.sym} 400 1310 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 1310 360 1310 {lab=vbn}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l60 sig_type=std_logic lab=vbn}
N 420 1310 440 1310 {lab=vss}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l61 sig_type=std_logic lab=vss}
N 420 1255 420 1280 {lab=}
N 420 1340 420 1370 {lab=}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l62 sig_type=std_logic lab=vss}
T {pump core: out sinks while up, sources while dn; idle takes the rest} 160 740 0 0 0.4 0.4 {}
T {M19: pump unit, 2.2 uA at tt; pll takes 4 of it for the main pump and 76 for the proportional pump} 160 1440 0 0 0.22 0.22 {}
T {M20: switch, scaled with the pump unit to keep its charge small against a 2 uA pulse} 160 1462 0 0 0.22 0.22 {}
T {M21: switch, matches M20} 160 1484 0 0 0.22 0.22 {}
T {M22: long lvt mirror, saturated up to 12 uA} 160 1506 0 0 0.22 0.22 {}
T {M23: cascode, gives M22 the drain voltage of M29} 160 1528 0 0 0.22 0.22 {}
T {M24: switch, twice M20 for the pfet mobility} 160 1550 0 0 0.22 0.22 {}
T {M25: switch, matches M24} 160 1572 0 0 0.22 0.22 {}
T {C2: 200 fF, holds idle within 0.1 V over a 2 ns one-sided pulse} 160 1594 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M29 L=2 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1220 900 1240 900 {lab=vdd}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 1180 900 1160 900 {lab=vpg}
N 1160 900 1160 950 {lab=vpg}
N 1160 950 1220 950 {lab=vpg}
N 1220 930 1220 950 {lab=}
N 1220 870 1220 840 {lab=}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 950 0 0 {name=l65 sig_type=std_logic lab=vpg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M28 L=0.5 W=2.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1180 1000 1160 1000 {lab=gr}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l66 sig_type=std_logic lab=gr}
N 1220 1000 1240 1000 {lab=vss}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1220 950 1220 970 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=M27 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1180 1080 1160 1080 {lab=vdd}
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l68 sig_type=std_logic lab=vdd}
N 1220 1080 1240 1080 {lab=vss}
C {devices/lab_pin.sym} 1240 1080 0 1 {name=l69 sig_type=std_logic lab=vss}
N 1220 1030 1220 1040 {lab=nc}
N 1220 1040 1220 1050 {lab=nc}
N 1220 1040 1280 1040 {lab=nc}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l70 sig_type=std_logic lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1160 0 0 {name=M26 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1180 1160 1160 1160 {lab=vbn}
C {devices/lab_pin.sym} 1160 1160 0 0 {name=l71 sig_type=std_logic lab=vbn}
N 1220 1160 1240 1160 {lab=vss}
C {devices/lab_pin.sym} 1240 1160 0 1 {name=l72 sig_type=std_logic lab=vss}
N 1220 1110 1220 1130 {lab=nc0}
N 1220 1190 1220 1220 {lab=}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=M30 L=2 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1520 900 1540 900 {lab=vdd}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 1480 900 1460 900 {lab=vb1}
N 1460 900 1460 950 {lab=vb1}
N 1460 950 1520 950 {lab=vb1}
N 1520 930 1520 950 {lab=}
N 1520 870 1520 840 {lab=}
C {devices/lab_pin.sym} 1520 840 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 980 0 0 {name=M31 L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1520 980 1540 980 {lab=vdd}
C {devices/lab_pin.sym} 1540 980 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 1480 980 1460 980 {lab=vcb}
N 1460 980 1460 1035 {lab=vcb}
N 1460 1035 1520 1035 {lab=vcb}
N 1520 1010 1520 1035 {lab=}
C {devices/lab_pin.sym} 1460 1035 0 0 {name=l77 sig_type=std_logic lab=vcb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1160 0 0 {name=M32 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1480 1160 1460 1160 {lab=vbn}
C {devices/lab_pin.sym} 1460 1160 0 0 {name=l78 sig_type=std_logic lab=vbn}
N 1520 1160 1540 1160 {lab=vss}
C {devices/lab_pin.sym} 1540 1160 0 1 {name=l79 sig_type=std_logic lab=vss}
N 1520 1035 1520 1130 {lab=vcb}
N 1520 1190 1520 1220 {lab=}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l80 sig_type=std_logic lab=vss}
T {replica and regulator: vpg is set so that nc follows out} 1100 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 1 {name=M35 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1880 900 1860 900 {lab=vdd}
C {devices/lab_pin.sym} 1860 900 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2020 900 2040 900 {lab=vdd}
C {devices/lab_pin.sym} 2040 900 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 1880 870 1880 840 {lab=vdd}
N 1880 840 2020 840 {lab=vdd}
N 2020 840 2020 870 {lab=vdd}
C {devices/lab_pin.sym} 1880 840 0 0 {name=l83 sig_type=std_logic lab=vdd}
N 1920 900 1950 900 {lab=rn}
N 1950 900 1980 900 {lab=rn}
N 1950 900 1950 945 {lab=rn}
N 1950 945 1880 945 {lab=rn}
N 1880 930 1880 945 {lab=}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1000 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1840 1000 1820 1000 {lab=out}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l84 sig_type=std_logic lab=out}
N 1880 1000 1900 1000 {lab=vss}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 1000 0 1 {name=M34 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2060 1000 2080 1000 {lab=nc}
C {devices/lab_pin.sym} 2080 1000 0 1 {name=l86 sig_type=std_logic lab=nc}
N 2020 1000 2000 1000 {lab=vss}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l87 sig_type=std_logic lab=vss}
N 1880 945 1880 970 {lab=rn}
N 2020 930 2020 950 {lab=gr}
N 2020 950 2020 970 {lab=gr}
N 1880 1030 1880 1055 {lab=tr}
N 1880 1055 1950 1055 {lab=tr}
N 1950 1055 2020 1055 {lab=tr}
N 2020 1055 2020 1030 {lab=tr}
C {sky130_fd_pr/nfet_01v8.sym} 1930 1110 0 0 {name=M37 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1910 1110 1890 1110 {lab=vbn}
C {devices/lab_pin.sym} 1890 1110 0 0 {name=l88 sig_type=std_logic lab=vbn}
N 1950 1110 1970 1110 {lab=vss}
C {devices/lab_pin.sym} 1970 1110 0 1 {name=l89 sig_type=std_logic lab=vss}
N 1950 1055 1950 1080 {lab=tr}
N 1950 1140 1950 1170 {lab=}
C {devices/lab_pin.sym} 1950 1170 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 980 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2020 950 2160 950 {lab=gr}
N 2160 950 2220 950 {lab=gr}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l91 sig_type=std_logic lab=gr}
N 2160 1010 2160 1040 {lab=}
C {devices/lab_pin.sym} 2160 1040 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2530 900 0 0 {name=M42 L=2 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2510 900 2490 900 {lab=vq}
C {devices/lab_pin.sym} 2490 900 0 0 {name=l93 sig_type=std_logic lab=vq}
N 2550 900 2570 900 {lab=vdd}
C {devices/lab_pin.sym} 2570 900 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 2550 870 2550 840 {lab=}
C {devices/lab_pin.sym} 2550 840 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1010 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2440 1010 2420 1010 {lab=out}
C {devices/lab_pin.sym} 2420 1010 0 0 {name=l96 sig_type=std_logic lab=out}
N 2480 1010 2500 1010 {lab=vdd}
C {devices/lab_pin.sym} 2500 1010 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1010 0 1 {name=M39 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2660 1010 2680 1010 {lab=nc}
C {devices/lab_pin.sym} 2680 1010 0 1 {name=l98 sig_type=std_logic lab=nc}
N 2620 1010 2600 1010 {lab=vdd}
C {devices/lab_pin.sym} 2600 1010 0 0 {name=l99 sig_type=std_logic lab=vdd}
N 2550 930 2550 955 {lab=tq}
N 2480 980 2480 955 {lab=tq}
N 2480 955 2550 955 {lab=tq}
N 2550 955 2620 955 {lab=tq}
N 2620 955 2620 980 {lab=tq}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 1 {name=M40 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2480 1120 2460 1120 {lab=vss}
C {devices/lab_pin.sym} 2460 1120 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1120 0 0 {name=M41 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 1120 2640 1120 {lab=vss}
C {devices/lab_pin.sym} 2640 1120 0 1 {name=l101 sig_type=std_logic lab=vss}
N 2520 1120 2550 1120 {lab=rp}
N 2550 1120 2580 1120 {lab=rp}
N 2550 1120 2550 1065 {lab=rp}
N 2550 1065 2480 1065 {lab=rp}
N 2480 1040 2480 1065 {lab=rp}
N 2480 1065 2480 1090 {lab=rp}
N 2620 1040 2620 1065 {lab=gr}
N 2620 1065 2620 1090 {lab=gr}
N 2480 1150 2480 1180 {lab=vss}
N 2480 1180 2620 1180 {lab=vss}
N 2620 1180 2620 1150 {lab=vss}
C {devices/lab_pin.sym} 2480 1180 0 0 {name=l102 sig_type=std_logic lab=vss}
N 2620 1065 2700 1065 {lab=gr}
C {devices/lab_pin.sym} 2700 1065 0 1 {name=l103 sig_type=std_logic lab=gr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 900 0 0 {name=M43 L=2 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2920 900 2940 900 {lab=vdd}
C {devices/lab_pin.sym} 2940 900 0 1 {name=l104 sig_type=std_logic lab=vdd}
N 2880 900 2860 900 {lab=vq}
N 2860 900 2860 950 {lab=vq}
N 2860 950 2920 950 {lab=vq}
N 2920 930 2920 950 {lab=}
N 2920 870 2920 840 {lab=}
C {devices/lab_pin.sym} 2920 840 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 950 0 0 {name=l106 sig_type=std_logic lab=vq}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1150 0 0 {name=M44 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2880 1150 2860 1150 {lab=vbn}
C {devices/lab_pin.sym} 2860 1150 0 0 {name=l107 sig_type=std_logic lab=vbn}
N 2920 1150 2940 1150 {lab=vss}
C {devices/lab_pin.sym} 2940 1150 0 1 {name=l108 sig_type=std_logic lab=vss}
N 2920 950 2920 1120 {lab=vq}
N 2920 1180 2920 1210 {lab=}
C {devices/lab_pin.sym} 2920 1210 0 0 {name=l109 sig_type=std_logic lab=vss}
T {M26: copy of the pump unit for the source} 1100 1440 0 0 0.22 0.22 {}
T {M27: replica of M20, drops and clamps like it} 1100 1462 0 0 0.22 0.22 {}
T {M28: regulated cascode, wide for a low gate level} 1100 1484 0 0 0.22 0.22 {}
T {M29: diode of the M22 mirror} 1100 1506 0 0 0.22 0.22 {}
T {M30: quarter of M29, same current density} 1100 1528 0 0 0.22 0.22 {}
T {M31: quarter of M23, puts pm at the level of vpg} 1100 1550 0 0 0.22 0.22 {}
T {M32: about a quarter of the pump unit} 1100 1572 0 0 0.22 0.22 {}
T {M33: lvt pair} 1100 1594 0 0 0.22 0.22 {}
T {M34: lvt pair, matches M33} 1100 1616 0 0 0.22 0.22 {}
T {M35: mirror load} 1100 1638 0 0 0.22 0.22 {}
T {M36: mirror load, matches M35} 1100 1660 0 0 0.22 0.22 {}
T {M37: about a quarter of the pump unit} 1100 1682 0 0 0.22 0.22 {}
T {C1: dominant pole of the regulator} 1100 1704 0 0 0.22 0.22 {}
T {M38: high-threshold pair, so tq stays above gr at low out} 2100 1440 0 0 0.22 0.22 {}
T {M39: matches M38} 2100 1462 0 0 0.22 0.22 {}
T {M40: mirror load} 2100 1484 0 0 0.22 0.22 {}
T {M41: mirror load, matches M40} 2100 1506 0 0 0.22 0.22 {}
T {M42: quarter unit from its own diode} 2100 1528 0 0 0.22 0.22 {}
T {M43: own diode, so the regulator starts before vpg exists} 2100 1550 0 0 0.22 0.22 {}
T {M44: about a quarter of the pump unit} 2100 1572 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1900 0 1 {name=M47 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1880 1900 1860 1900 {lab=vdd}
C {devices/lab_pin.sym} 1860 1900 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1900 0 0 {name=M48 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2020 1900 2040 1900 {lab=vdd}
C {devices/lab_pin.sym} 2040 1900 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 1880 1870 1880 1840 {lab=vdd}
N 1880 1840 2020 1840 {lab=vdd}
N 2020 1840 2020 1870 {lab=vdd}
C {devices/lab_pin.sym} 1880 1840 0 0 {name=l112 sig_type=std_logic lab=vdd}
N 1920 1900 1950 1900 {lab=bn}
N 1950 1900 1980 1900 {lab=bn}
N 1950 1900 1950 1945 {lab=bn}
N 1950 1945 1880 1945 {lab=bn}
N 1880 1930 1880 1945 {lab=}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 2000 0 0 {name=M45 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1840 2000 1820 2000 {lab=out}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l113 sig_type=std_logic lab=out}
N 1880 2000 1900 2000 {lab=vss}
C {devices/lab_pin.sym} 1900 2000 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 2000 0 1 {name=M46 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2060 2000 2080 2000 {lab=idle}
C {devices/lab_pin.sym} 2080 2000 0 1 {name=l115 sig_type=std_logic lab=idle}
N 2020 2000 2000 2000 {lab=vss}
C {devices/lab_pin.sym} 2000 2000 0 0 {name=l116 sig_type=std_logic lab=vss}
N 1880 1945 1880 1970 {lab=bn}
N 2020 1930 2020 1950 {lab=idle}
N 2020 1950 2020 1970 {lab=idle}
N 1880 2030 1880 2055 {lab=tn}
N 1880 2055 1950 2055 {lab=tn}
N 1950 2055 2020 2055 {lab=tn}
N 2020 2055 2020 2030 {lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 1930 2110 0 0 {name=M49 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1910 2110 1890 2110 {lab=vbn}
C {devices/lab_pin.sym} 1890 2110 0 0 {name=l117 sig_type=std_logic lab=vbn}
N 1950 2110 1970 2110 {lab=vss}
C {devices/lab_pin.sym} 1970 2110 0 1 {name=l118 sig_type=std_logic lab=vss}
N 1950 2055 1950 2080 {lab=tn}
N 1950 2140 1950 2170 {lab=}
C {devices/lab_pin.sym} 1950 2170 0 0 {name=l119 sig_type=std_logic lab=vss}
N 2020 1950 2100 1950 {lab=idle}
C {devices/lab_pin.sym} 2100 1950 0 1 {name=l120 sig_type=std_logic lab=idle}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2530 1900 0 0 {name=M54 L=2 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2510 1900 2490 1900 {lab=vpg}
C {devices/lab_pin.sym} 2490 1900 0 0 {name=l121 sig_type=std_logic lab=vpg}
N 2550 1900 2570 1900 {lab=vdd}
C {devices/lab_pin.sym} 2570 1900 0 1 {name=l122 sig_type=std_logic lab=vdd}
N 2550 1870 2550 1840 {lab=}
C {devices/lab_pin.sym} 2550 1840 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 2010 0 0 {name=M50 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2440 2010 2420 2010 {lab=out}
C {devices/lab_pin.sym} 2420 2010 0 0 {name=l124 sig_type=std_logic lab=out}
N 2480 2010 2500 2010 {lab=vdd}
C {devices/lab_pin.sym} 2500 2010 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 2010 0 1 {name=M51 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2660 2010 2680 2010 {lab=idle}
C {devices/lab_pin.sym} 2680 2010 0 1 {name=l126 sig_type=std_logic lab=idle}
N 2620 2010 2600 2010 {lab=vdd}
C {devices/lab_pin.sym} 2600 2010 0 0 {name=l127 sig_type=std_logic lab=vdd}
N 2550 1930 2550 1955 {lab=tp}
N 2480 1980 2480 1955 {lab=tp}
N 2480 1955 2550 1955 {lab=tp}
N 2550 1955 2620 1955 {lab=tp}
N 2620 1955 2620 1980 {lab=tp}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2120 0 1 {name=M52 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2480 2120 2460 2120 {lab=vss}
C {devices/lab_pin.sym} 2460 2120 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2120 0 0 {name=M53 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 2120 2640 2120 {lab=vss}
C {devices/lab_pin.sym} 2640 2120 0 1 {name=l129 sig_type=std_logic lab=vss}
N 2520 2120 2550 2120 {lab=bp}
N 2550 2120 2580 2120 {lab=bp}
N 2550 2120 2550 2065 {lab=bp}
N 2550 2065 2480 2065 {lab=bp}
N 2480 2040 2480 2065 {lab=bp}
N 2480 2065 2480 2090 {lab=bp}
N 2620 2040 2620 2065 {lab=idle}
N 2620 2065 2620 2090 {lab=idle}
N 2480 2150 2480 2180 {lab=vss}
N 2480 2180 2620 2180 {lab=vss}
N 2620 2180 2620 2150 {lab=vss}
C {devices/lab_pin.sym} 2480 2180 0 0 {name=l130 sig_type=std_logic lab=vss}
N 2620 2065 2700 2065 {lab=idle}
C {devices/lab_pin.sym} 2700 2065 0 1 {name=l131 sig_type=std_logic lab=idle}
T {idle buffer: a unity-gain follower of out with a complementary input} 1700 1740 0 0 0.4 0.4 {}
T {M45: lvt pair, serves out above about 0.6 V} 1700 2320 0 0 0.22 0.22 {}
T {M46: lvt pair, matches M45} 1700 2342 0 0 0.22 0.22 {}
T {M47: mirror load} 1700 2364 0 0 0.22 0.22 {}
T {M48: mirror load, matches M47} 1700 2386 0 0 0.22 0.22 {}
T {M49: one pump unit, sinks a whole pump current} 1700 2408 0 0 0.22 0.22 {}
T {M50: lvt pair, serves out below about vdd - 0.75 V} 1700 2430 0 0 0.22 0.22 {}
T {M51: lvt pair, matches M50} 1700 2452 0 0 0.22 0.22 {}
T {M52: mirror load} 1700 2474 0 0 0.22 0.22 {}
T {M53: mirror load, matches M52} 1700 2496 0 0 0.22 0.22 {}
T {M54: unit tail from the M29 mirror} 1700 2518 0 0 0.22 0.22 {}
C {devices/ipin.sym} -300 760 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 800 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -300 840 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -300 880 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -300 920 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -300 960 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -300 1000 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -300 1040 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 1080 0 0 {name=p9 lab=vss}
