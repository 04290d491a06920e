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
N 1220 110 1220 240 {lab=up_n}
N 1220 240 1220 410 {lab=up_n}
N 1180 80 1180 260 {lab=qu}
N 1180 260 1180 440 {lab=qu}
N 720 260 800 260 {lab=qu}
N 800 260 1180 260 {lab=qu}
N 1670 180 1670 240 {lab=up_n}
N 1670 240 1670 300 {lab=up_n}
N 1730 180 1730 240 {lab=up_i}
N 1730 240 1730 300 {lab=up_i}
N 1700 110 1700 140 {lab=vss}
N 1700 340 1700 370 {lab=vdd}
N 1220 240 1500 240 {lab=up_n}
N 1500 240 1670 240 {lab=up_n}
N 2020 0 2020 50 {lab=vdd}
N 2020 470 2020 520 {lab=vss}
N 2020 110 2020 260 {lab=up}
N 2020 260 2020 410 {lab=up}
N 1980 80 1980 240 {lab=up_i}
N 1980 240 1980 440 {lab=up_i}
N 1730 240 1980 240 {lab=up_i}
N 1620 640 1620 690 {lab=vdd}
N 1620 1110 1620 1160 {lab=vss}
N 1620 750 1620 900 {lab=upb_i}
N 1620 900 1620 1050 {lab=upb_i}
N 1580 720 1580 900 {lab=up_n}
N 1580 900 1580 1080 {lab=up_n}
N 2020 640 2020 690 {lab=vdd}
N 2020 1110 2020 1160 {lab=vss}
N 2020 750 2020 900 {lab=upb}
N 2020 900 2020 1050 {lab=upb}
N 1980 720 1980 900 {lab=upb_i}
N 1980 900 1980 1080 {lab=upb_i}
N 1500 240 1500 900 {lab=up_n}
N 1500 900 1580 900 {lab=up_n}
N 1620 900 1980 900 {lab=upb_i}
N 2420 0 2420 50 {lab=vdd}
N 2420 470 2420 520 {lab=vss}
N 2420 110 2420 340 {lab=upb}
N 2420 340 2420 410 {lab=upb}
N 2380 80 2380 180 {lab=up}
N 2380 180 2380 260 {lab=up}
N 2380 260 2380 440 {lab=up}
N 2420 640 2420 690 {lab=vdd}
N 2420 1110 2420 1160 {lab=vss}
N 2420 750 2420 820 {lab=up}
N 2420 820 2420 1050 {lab=up}
N 2380 720 2380 900 {lab=upb}
N 2380 900 2380 960 {lab=upb}
N 2380 960 2380 1080 {lab=upb}
N 2020 260 2380 260 {lab=up}
N 2020 900 2380 900 {lab=upb}
N 2420 820 2720 820 {lab=up}
N 2720 180 2720 820 {lab=up}
N 2380 180 2720 180 {lab=up}
N 2420 340 2780 340 {lab=upb}
N 2780 340 2780 960 {lab=upb}
N 2380 960 2780 960 {lab=upb}
N 2720 180 2900 180 {lab=up}
N 2780 960 2900 960 {lab=upb}
N 1120 0 1220 0 {lab=vdd}
N 1220 0 2020 0 {lab=vdd}
N 2020 0 2420 0 {lab=vdd}
N 1120 520 1220 520 {lab=vss}
N 1220 520 2020 520 {lab=vss}
N 2020 520 2420 520 {lab=vss}
N 1120 640 1620 640 {lab=vdd}
N 1620 640 2020 640 {lab=vdd}
N 2020 640 2420 640 {lab=vdd}
N 1120 1160 1620 1160 {lab=vss}
N 1620 1160 2020 1160 {lab=vss}
N 2020 1160 2420 1160 {lab=vss}
N 1220 1400 1220 1450 {lab=vdd}
N 1220 1870 1220 1920 {lab=vss}
N 1220 1510 1220 1640 {lab=dn_n}
N 1220 1640 1220 1810 {lab=dn_n}
N 1180 1480 1180 1660 {lab=qd}
N 1180 1660 1180 1840 {lab=qd}
N 720 1660 800 1660 {lab=qd}
N 800 1660 1180 1660 {lab=qd}
N 1670 1580 1670 1640 {lab=dn_n}
N 1670 1640 1670 1700 {lab=dn_n}
N 1730 1580 1730 1640 {lab=dn_i}
N 1730 1640 1730 1700 {lab=dn_i}
N 1700 1510 1700 1540 {lab=vss}
N 1700 1740 1700 1770 {lab=vdd}
N 1220 1640 1500 1640 {lab=dn_n}
N 1500 1640 1670 1640 {lab=dn_n}
N 2020 1400 2020 1450 {lab=vdd}
N 2020 1870 2020 1920 {lab=vss}
N 2020 1510 2020 1660 {lab=dn}
N 2020 1660 2020 1810 {lab=dn}
N 1980 1480 1980 1640 {lab=dn_i}
N 1980 1640 1980 1840 {lab=dn_i}
N 1730 1640 1980 1640 {lab=dn_i}
N 1620 2040 1620 2090 {lab=vdd}
N 1620 2510 1620 2560 {lab=vss}
N 1620 2150 1620 2300 {lab=dnb_i}
N 1620 2300 1620 2450 {lab=dnb_i}
N 1580 2120 1580 2300 {lab=dn_n}
N 1580 2300 1580 2480 {lab=dn_n}
N 2020 2040 2020 2090 {lab=vdd}
N 2020 2510 2020 2560 {lab=vss}
N 2020 2150 2020 2300 {lab=dnb}
N 2020 2300 2020 2450 {lab=dnb}
N 1980 2120 1980 2300 {lab=dnb_i}
N 1980 2300 1980 2480 {lab=dnb_i}
N 1500 1640 1500 2300 {lab=dn_n}
N 1500 2300 1580 2300 {lab=dn_n}
N 1620 2300 1980 2300 {lab=dnb_i}
N 2420 1400 2420 1450 {lab=vdd}
N 2420 1870 2420 1920 {lab=vss}
N 2420 1510 2420 1740 {lab=dnb}
N 2420 1740 2420 1810 {lab=dnb}
N 2380 1480 2380 1580 {lab=dn}
N 2380 1580 2380 1660 {lab=dn}
N 2380 1660 2380 1840 {lab=dn}
N 2420 2040 2420 2090 {lab=vdd}
N 2420 2510 2420 2560 {lab=vss}
N 2420 2150 2420 2220 {lab=dn}
N 2420 2220 2420 2450 {lab=dn}
N 2380 2120 2380 2300 {lab=dnb}
N 2380 2300 2380 2360 {lab=dnb}
N 2380 2360 2380 2480 {lab=dnb}
N 2020 1660 2380 1660 {lab=dn}
N 2020 2300 2380 2300 {lab=dnb}
N 2420 2220 2720 2220 {lab=dn}
N 2720 1580 2720 2220 {lab=dn}
N 2380 1580 2720 1580 {lab=dn}
N 2420 1740 2780 1740 {lab=dnb}
N 2780 1740 2780 2360 {lab=dnb}
N 2380 2360 2780 2360 {lab=dnb}
N 2720 1580 2900 1580 {lab=dn}
N 2780 2360 2900 2360 {lab=dnb}
N 1120 1400 1220 1400 {lab=vdd}
N 1220 1400 2020 1400 {lab=vdd}
N 2020 1400 2420 1400 {lab=vdd}
N 1120 1920 1220 1920 {lab=vss}
N 1220 1920 2020 1920 {lab=vss}
N 2020 1920 2420 1920 {lab=vss}
N 1120 2040 1620 2040 {lab=vdd}
N 1620 2040 2020 2040 {lab=vdd}
N 2020 2040 2420 2040 {lab=vdd}
N 1120 2560 1620 2560 {lab=vss}
N 1620 2560 2020 2560 {lab=vss}
N 2020 2560 2420 2560 {lab=vss}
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
C {sky130_fd_pr/pfet3_01v8.sym} 1200 80 0 0 {name=M57 L=0.15 W=12 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {buffer between the flop
and the up and upb paths,
a fanout of about four} 1345 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 440 0 0 {name=M58 L=0.15 W=6 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1345 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 160 3 1 {name=M64 L=0.15 W=6 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet half of the pass
gate, wide so that the up
fall meets the upb rise} 1750 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 320 1 1 {name=M63 L=0.15 W=2.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always-on pass gate, the
narrow nfet half delays
the up rise to the upb
fall} 1750 350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 110 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 80 0 0 {name=M65 L=0.15 W=36 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {up driver, 265 fF of pump
gates at tt (m = 4 plus m
= 76)} 2145 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 440 0 0 {name=M66 L=0.15 W=16 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver, fall
as fast as the rise} 2145 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 720 0 0 {name=M59 L=0.15 W=12 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {first stage of the upb
path, a fanout of about
five into the upb driver} 1745 706 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1080 0 0 {name=M60 L=0.15 W=6 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1745 1066 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 720 0 0 {name=M61 L=0.15 W=56 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {upb driver, 440 fF of pump
gates at tt, so wider than
the up driver} 2145 706 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1080 0 0 {name=M62 L=0.15 W=26 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver, fall
as fast as the rise} 2145 1066 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 80 0 0 {name=M67 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter, about a twelfth
of the drivers, aligns the
up and upb edges} 2545 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 440 0 0 {name=M68 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 2545 426 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 720 0 0 {name=M69 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 2545 706 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 1080 0 0 {name=M70 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 2545 1066 0 0 0.15 0.15 {}
C {devices/opin.sym} 2900 180 0 0 {name=p3 lab=up}
C {devices/opin.sym} 2900 960 0 0 {name=p4 lab=upb}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 1480 0 0 {name=M71 L=0.15 W=12 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {buffer between the flop
and the dn and dnb paths,
a fanout of about four} 1345 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 1840 0 0 {name=M72 L=0.15 W=6 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1345 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 1560 3 1 {name=M78 L=0.15 W=10 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pfet half of the pass
gate, wide so that the dn
fall meets the dnb rise} 1750 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 1720 1 1 {name=M77 L=0.15 W=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {always-on pass gate, the
nfet half sets the dn rise
against the dnb fall} 1750 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1510 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 1480 0 0 {name=M79 L=0.15 W=40 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {dn driver, 305 fF of pump
gates at tt (m = 4 plus m
= 76), the wider pfet
sharpens the dn rise} 2145 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 1840 0 0 {name=M80 L=0.15 W=16 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver, fall
as fast as the rise} 2145 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 2120 0 0 {name=M73 L=0.15 W=8 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {first stage of the dnb
path, sized to the dnb
driver} 1745 2106 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 2480 0 0 {name=M74 L=0.15 W=4 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 1745 2466 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 2120 0 0 {name=M75 L=0.15 W=22 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {dnb driver, 200 fF of pump
gates at tt, the narrow
pfet slows its rise to
meet dn} 2145 2106 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 2480 0 0 {name=M76 L=0.15 W=16 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet of the driver} 2145 2466 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 1480 0 0 {name=M81 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter, about a twelfth
of the drivers, aligns the
dn and dnb edges} 2545 1466 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 1840 0 0 {name=M82 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 2545 1826 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 2120 0 0 {name=M83 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 2545 2106 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 2480 0 0 {name=M84 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak cross-coupled
inverter} 2545 2466 0 0 0.15 0.15 {}
C {devices/opin.sym} 2900 1580 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 2900 2360 0 0 {name=p6 lab=dnb}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1920 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 2040 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 2560 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 300 -100 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 300 -60 0 1 {name=p8 lab=vss}
T {generated by xschem/draw.py} 300 -200 0 0 0.15 0.15 {}
