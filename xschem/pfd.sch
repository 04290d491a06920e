v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 260 480 260 {lab=ref}
N 300 1660 480 1660 {lab=fb}
N 440 300 480 300 {lab=rst}
N 440 340 480 340 {lab=rstb}
N 440 1700 480 1700 {lab=rst}
N 440 1740 480 1740 {lab=rstb}
N 720 980 760 980 {lab=rst}
N 720 1020 760 1020 {lab=rstb}
N 800 260 800 700 {lab=qu}
N 400 700 800 700 {lab=qu}
N 400 700 400 980 {lab=qu}
N 400 980 480 980 {lab=qu}
N 800 1300 800 1660 {lab=qd}
N 400 1300 800 1300 {lab=qd}
N 400 1020 400 1300 {lab=qd}
N 400 1020 480 1020 {lab=qd}
N 1220 0 1220 50 {lab=vdd}
N 1220 470 1220 520 {lab=vss}
N 1220 110 1220 260 {lab=up_pre}
N 1220 260 1220 410 {lab=up_pre}
N 1180 80 1180 260 {lab=qu}
N 1180 260 1180 440 {lab=qu}
N 1620 0 1620 50 {lab=vdd}
N 1620 470 1620 520 {lab=vss}
N 1620 110 1620 260 {lab=up_late}
N 1620 260 1620 410 {lab=up_late}
N 1580 80 1580 260 {lab=up_pre}
N 1580 260 1580 440 {lab=up_pre}
N 720 260 800 260 {lab=qu}
N 800 260 1180 260 {lab=qu}
N 1220 260 1580 260 {lab=up_pre}
N 2020 0 2020 50 {lab=vdd}
N 2020 470 2020 520 {lab=vss}
N 2020 110 2020 240 {lab=up_n}
N 2020 240 2020 410 {lab=up_n}
N 1980 80 1980 260 {lab=up_late}
N 1980 260 1980 440 {lab=up_late}
N 1620 260 1980 260 {lab=up_late}
N 2470 180 2470 240 {lab=up_n}
N 2470 240 2470 300 {lab=up_n}
N 2530 180 2530 240 {lab=up_i}
N 2530 240 2530 300 {lab=up_i}
N 2500 110 2500 140 {lab=vss}
N 2500 340 2500 370 {lab=vdd}
N 2020 240 2300 240 {lab=up_n}
N 2300 240 2470 240 {lab=up_n}
N 2820 0 2820 50 {lab=vdd}
N 2820 470 2820 520 {lab=vss}
N 2820 110 2820 260 {lab=up}
N 2820 260 2820 410 {lab=up}
N 2780 80 2780 240 {lab=up_i}
N 2780 240 2780 440 {lab=up_i}
N 2530 240 2780 240 {lab=up_i}
N 2420 640 2420 690 {lab=vdd}
N 2420 1110 2420 1160 {lab=vss}
N 2420 750 2420 900 {lab=upb_i}
N 2420 900 2420 1050 {lab=upb_i}
N 2380 720 2380 900 {lab=up_n}
N 2380 900 2380 1080 {lab=up_n}
N 2820 640 2820 690 {lab=vdd}
N 2820 1110 2820 1160 {lab=vss}
N 2820 750 2820 900 {lab=upb}
N 2820 900 2820 1050 {lab=upb}
N 2780 720 2780 900 {lab=upb_i}
N 2780 900 2780 1080 {lab=upb_i}
N 2300 240 2300 900 {lab=up_n}
N 2300 900 2380 900 {lab=up_n}
N 2420 900 2780 900 {lab=upb_i}
N 3220 0 3220 50 {lab=vdd}
N 3220 470 3220 520 {lab=vss}
N 3220 110 3220 340 {lab=upb}
N 3220 340 3220 410 {lab=upb}
N 3180 80 3180 180 {lab=up}
N 3180 180 3180 260 {lab=up}
N 3180 260 3180 440 {lab=up}
N 3220 640 3220 690 {lab=vdd}
N 3220 1110 3220 1160 {lab=vss}
N 3220 750 3220 820 {lab=up}
N 3220 820 3220 1050 {lab=up}
N 3180 720 3180 900 {lab=upb}
N 3180 900 3180 960 {lab=upb}
N 3180 960 3180 1080 {lab=upb}
N 2820 260 3180 260 {lab=up}
N 2820 900 3180 900 {lab=upb}
N 3220 820 3520 820 {lab=up}
N 3520 180 3520 820 {lab=up}
N 3180 180 3520 180 {lab=up}
N 3220 340 3580 340 {lab=upb}
N 3580 340 3580 960 {lab=upb}
N 3180 960 3580 960 {lab=upb}
N 3520 180 3700 180 {lab=up}
N 3580 960 3700 960 {lab=upb}
N 1120 0 1220 0 {lab=vdd}
N 1220 0 1620 0 {lab=vdd}
N 1620 0 2020 0 {lab=vdd}
N 2020 0 2820 0 {lab=vdd}
N 2820 0 3220 0 {lab=vdd}
N 1120 520 1220 520 {lab=vss}
N 1220 520 1620 520 {lab=vss}
N 1620 520 2020 520 {lab=vss}
N 2020 520 2820 520 {lab=vss}
N 2820 520 3220 520 {lab=vss}
N 1120 640 2420 640 {lab=vdd}
N 2420 640 2820 640 {lab=vdd}
N 2820 640 3220 640 {lab=vdd}
N 1120 1160 2420 1160 {lab=vss}
N 2420 1160 2820 1160 {lab=vss}
N 2820 1160 3220 1160 {lab=vss}
N 1220 1400 1220 1450 {lab=vdd}
N 1220 1870 1220 1920 {lab=vss}
N 1220 1510 1220 1660 {lab=dn_pre}
N 1220 1660 1220 1810 {lab=dn_pre}
N 1180 1480 1180 1660 {lab=qd}
N 1180 1660 1180 1840 {lab=qd}
N 1620 1400 1620 1450 {lab=vdd}
N 1620 1870 1620 1920 {lab=vss}
N 1620 1510 1620 1660 {lab=dn_late}
N 1620 1660 1620 1810 {lab=dn_late}
N 1580 1480 1580 1660 {lab=dn_pre}
N 1580 1660 1580 1840 {lab=dn_pre}
N 720 1660 800 1660 {lab=qd}
N 800 1660 1180 1660 {lab=qd}
N 1220 1660 1580 1660 {lab=dn_pre}
N 2020 1400 2020 1450 {lab=vdd}
N 2020 1870 2020 1920 {lab=vss}
N 2020 1510 2020 1640 {lab=dn_n}
N 2020 1640 2020 1810 {lab=dn_n}
N 1980 1480 1980 1660 {lab=dn_late}
N 1980 1660 1980 1840 {lab=dn_late}
N 1620 1660 1980 1660 {lab=dn_late}
N 2470 1580 2470 1640 {lab=dn_n}
N 2470 1640 2470 1700 {lab=dn_n}
N 2530 1580 2530 1640 {lab=dn_i}
N 2530 1640 2530 1700 {lab=dn_i}
N 2500 1510 2500 1540 {lab=vss}
N 2500 1740 2500 1770 {lab=vdd}
N 2020 1640 2300 1640 {lab=dn_n}
N 2300 1640 2470 1640 {lab=dn_n}
N 2820 1400 2820 1450 {lab=vdd}
N 2820 1870 2820 1920 {lab=vss}
N 2820 1510 2820 1660 {lab=dn}
N 2820 1660 2820 1810 {lab=dn}
N 2780 1480 2780 1640 {lab=dn_i}
N 2780 1640 2780 1840 {lab=dn_i}
N 2530 1640 2780 1640 {lab=dn_i}
N 2420 2040 2420 2090 {lab=vdd}
N 2420 2510 2420 2560 {lab=vss}
N 2420 2150 2420 2300 {lab=dnb_i}
N 2420 2300 2420 2450 {lab=dnb_i}
N 2380 2120 2380 2300 {lab=dn_n}
N 2380 2300 2380 2480 {lab=dn_n}
N 2820 2040 2820 2090 {lab=vdd}
N 2820 2510 2820 2560 {lab=vss}
N 2820 2150 2820 2300 {lab=dnb}
N 2820 2300 2820 2450 {lab=dnb}
N 2780 2120 2780 2300 {lab=dnb_i}
N 2780 2300 2780 2480 {lab=dnb_i}
N 2300 1640 2300 2300 {lab=dn_n}
N 2300 2300 2380 2300 {lab=dn_n}
N 2420 2300 2780 2300 {lab=dnb_i}
N 3220 1400 3220 1450 {lab=vdd}
N 3220 1870 3220 1920 {lab=vss}
N 3220 1510 3220 1740 {lab=dnb}
N 3220 1740 3220 1810 {lab=dnb}
N 3180 1480 3180 1580 {lab=dn}
N 3180 1580 3180 1660 {lab=dn}
N 3180 1660 3180 1840 {lab=dn}
N 3220 2040 3220 2090 {lab=vdd}
N 3220 2510 3220 2560 {lab=vss}
N 3220 2150 3220 2220 {lab=dn}
N 3220 2220 3220 2450 {lab=dn}
N 3180 2120 3180 2300 {lab=dnb}
N 3180 2300 3180 2360 {lab=dnb}
N 3180 2360 3180 2480 {lab=dnb}
N 2820 1660 3180 1660 {lab=dn}
N 2820 2300 3180 2300 {lab=dnb}
N 3220 2220 3520 2220 {lab=dn}
N 3520 1580 3520 2220 {lab=dn}
N 3180 1580 3520 1580 {lab=dn}
N 3220 1740 3580 1740 {lab=dnb}
N 3580 1740 3580 2360 {lab=dnb}
N 3180 2360 3580 2360 {lab=dnb}
N 3520 1580 3700 1580 {lab=dn}
N 3580 2360 3700 2360 {lab=dnb}
N 1120 1400 1220 1400 {lab=vdd}
N 1220 1400 1620 1400 {lab=vdd}
N 1620 1400 2020 1400 {lab=vdd}
N 2020 1400 2820 1400 {lab=vdd}
N 2820 1400 3220 1400 {lab=vdd}
N 1120 1920 1220 1920 {lab=vss}
N 1220 1920 1620 1920 {lab=vss}
N 1620 1920 2020 1920 {lab=vss}
N 2020 1920 2820 1920 {lab=vss}
N 2820 1920 3220 1920 {lab=vss}
N 1120 2040 2420 2040 {lab=vdd}
N 2420 2040 2820 2040 {lab=vdd}
N 2820 2040 3220 2040 {lab=vdd}
N 1120 2560 2420 2560 {lab=vss}
N 2420 2560 2820 2560 {lab=vss}
N 2820 2560 3220 2560 {lab=vss}
C {pfd_flop.sym} 600 300 0 0 {name=xref}
C {pfd_flop.sym} 600 1700 0 0 {name=xfb}
C {pfd_reset.sym} 600 1000 0 0 {name=xreset}
C {devices/ipin.sym} 300 260 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 300 1660 0 0 {name=p2 lab=fb}
C {devices/lab_pin.sym} 440 300 0 0 {name=l1 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 440 340 0 0 {name=l2 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 440 1700 0 0 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 440 1740 0 0 {name=l4 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 760 980 0 1 {name=l5 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 760 1020 0 1 {name=l6 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 600 200 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 920 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1080 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 80 0 0 {name=M85 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {first inverter after the
flop, kept small because a
heavier flop output delays
the reset and widens the
window in which an edge is
lost} 1345 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 440 0 0 {name=M86 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1345 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 80 0 0 {name=M87 L=0.15 W=8 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second inverter, a fanout
of under three} 1745 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 440 0 0 {name=M88 L=0.15 W=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1745 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 80 0 0 {name=M57 L=0.15 W=20 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {buffer into the up and upb
paths, a fanout of under
three} 2145 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 440 0 0 {name=M58 L=0.15 W=10 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2145 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 160 3 1 {name=M64 L=0.15 W=6 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet half of the pass
gate, wide so that the up
fall meets the upb rise} 2550 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 320 1 1 {name=M63 L=0.15 W=2.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always-on pass gate, the
narrow nfet half delays
the up rise to the upb
fall} 2550 350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2500 110 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 80 0 0 {name=M65 L=0.15 W=36 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {up driver, 265 fF of pump
gates at tt (m = 4 plus m
= 76)} 2945 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 440 0 0 {name=M66 L=0.15 W=16 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver, fall
as fast as the rise} 2945 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 720 0 0 {name=M59 L=0.15 W=12 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {first stage of the upb
path, a fanout of about
five into the upb driver} 2545 706 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 1080 0 0 {name=M60 L=0.15 W=6 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2545 1066 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 720 0 0 {name=M61 L=0.15 W=56 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {upb driver, 440 fF of pump
gates at tt, so wider than
the up driver} 2945 706 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1080 0 0 {name=M62 L=0.15 W=26 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver, fall
as fast as the rise} 2945 1066 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 80 0 0 {name=M67 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter, about a twelfth
of the drivers, aligns the
up and upb edges} 3345 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 440 0 0 {name=M68 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 3345 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 720 0 0 {name=M69 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 3345 706 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 1080 0 0 {name=M70 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 3345 1066 0 0 0.15 0.15 {}
C {devices/opin.sym} 3700 180 0 0 {name=p3 lab=up}
C {devices/opin.sym} 3700 960 0 0 {name=p4 lab=upb}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 1480 0 0 {name=M89 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {first inverter after the
flop, kept small because a
heavier flop output delays
the reset and widens the
window in which an edge is
lost} 1345 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 1840 0 0 {name=M90 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1345 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 1480 0 0 {name=M91 L=0.15 W=8 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second inverter, a fanout
of under three} 1745 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1840 0 0 {name=M92 L=0.15 W=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1745 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 1480 0 0 {name=M71 L=0.15 W=20 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {buffer into the dn and dnb
paths, a fanout of under
three} 2145 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1840 0 0 {name=M72 L=0.15 W=10 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2145 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 1560 3 1 {name=M78 L=0.15 W=10 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet half of the pass
gate, wide so that the dn
fall meets the dnb rise} 2550 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 1720 1 1 {name=M77 L=0.15 W=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always-on pass gate, the
nfet half sets the dn rise
against the dnb fall} 2550 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2500 1510 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 1770 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 1480 0 0 {name=M79 L=0.15 W=40 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {dn driver, 305 fF of pump
gates at tt (m = 4 plus m
= 76), the wider pfet
sharpens the dn rise} 2945 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 1840 0 0 {name=M80 L=0.15 W=16 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver, fall
as fast as the rise} 2945 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 2120 0 0 {name=M73 L=0.15 W=8 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {first stage of the dnb
path, a fanout of about
three into the dnb driver} 2545 2106 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 2480 0 0 {name=M74 L=0.15 W=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2545 2466 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 2120 0 0 {name=M75 L=0.15 W=22 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {dnb driver, 200 fF of pump
gates at tt, the narrow
pfet slows its rise to
meet dn} 2945 2106 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 2480 0 0 {name=M76 L=0.15 W=16 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver} 2945 2466 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 1480 0 0 {name=M81 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter, about a twelfth
of the drivers, aligns the
dn and dnb edges} 3345 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 1840 0 0 {name=M82 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 3345 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 2120 0 0 {name=M83 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 3345 2106 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 2480 0 0 {name=M84 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 3345 2466 0 0 0.15 0.15 {}
C {devices/opin.sym} 3700 1580 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 3700 2360 0 0 {name=p6 lab=dnb}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1920 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 2040 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 2560 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 300 -100 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 300 -60 0 1 {name=p8 lab=vss}
T {generated by xschem/draw.py} 300 -200 0 0 0.15 0.15 {}
