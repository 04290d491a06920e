v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 480 580 480 {lab=nsel0}
N 400 520 580 520 {lab=nsel1}
N 400 560 580 560 {lab=nsel2}
N 820 480 1080 480 {lab=load0}
N 820 520 1080 520 {lab=load1}
N 820 560 1080 560 {lab=load2}
N 1020 240 1080 240 {lab=q0}
N 1020 280 1080 280 {lab=q1}
N 1020 320 1080 320 {lab=q2}
N 1020 360 1080 360 {lab=qb0}
N 1020 400 1080 400 {lab=qb1}
N 1020 440 1080 440 {lab=qb2}
N 420 1200 420 1250 {lab=vdd}
N 420 1670 420 1720 {lab=vss}
N 420 1310 420 1460 {lab=ckb}
N 420 1460 420 1610 {lab=ckb}
N 380 1280 380 1460 {lab=clk}
N 380 1460 380 1640 {lab=clk}
N 820 1200 820 1250 {lab=vdd}
N 820 1670 820 1720 {lab=vss}
N 820 1310 820 1460 {lab=ck}
N 820 1460 820 1610 {lab=ck}
N 780 1280 780 1460 {lab=ckb}
N 780 1460 780 1640 {lab=ckb}
N 200 1460 380 1460 {lab=clk}
N 420 1460 600 1460 {lab=ckb}
N 600 1460 780 1460 {lab=ckb}
N 600 1460 600 1560 {lab=ckb}
N 820 1460 1000 1460 {lab=ck}
N 300 1200 420 1200 {lab=vdd}
N 420 1200 820 1200 {lab=vdd}
N 300 1720 420 1720 {lab=vss}
N 420 1720 820 1720 {lab=vss}
N 1320 240 1500 240 {lab=nd0}
N 1500 240 1500 260 {lab=nd0}
N 1500 260 1680 260 {lab=nd0}
N 1640 300 1680 300 {lab=ck}
N 1640 340 1680 340 {lab=ckb}
N 2220 0 2220 50 {lab=vdd}
N 2220 470 2220 520 {lab=vss}
N 2220 110 2220 260 {lab=q0}
N 2220 260 2220 410 {lab=q0}
N 2180 80 2180 260 {lab=qb0}
N 2180 260 2180 440 {lab=qb0}
N 1920 260 2000 260 {lab=qb0}
N 2000 260 2180 260 {lab=qb0}
N 2000 260 2000 360 {lab=qb0}
N 2220 260 2400 260 {lab=q0}
N 2120 0 2220 0 {lab=vdd}
N 2120 520 2220 520 {lab=vss}
N 1320 280 1460 280 {lab=nd1}
N 1460 280 1460 860 {lab=nd1}
N 1460 860 1680 860 {lab=nd1}
N 1640 900 1680 900 {lab=ck}
N 1640 940 1680 940 {lab=ckb}
N 2220 600 2220 650 {lab=vdd}
N 2220 1070 2220 1120 {lab=vss}
N 2220 710 2220 860 {lab=q1}
N 2220 860 2220 1010 {lab=q1}
N 2180 680 2180 860 {lab=qb1}
N 2180 860 2180 1040 {lab=qb1}
N 1920 860 2000 860 {lab=qb1}
N 2000 860 2180 860 {lab=qb1}
N 2000 860 2000 960 {lab=qb1}
N 2220 860 2400 860 {lab=q1}
N 2120 600 2220 600 {lab=vdd}
N 2120 1120 2220 1120 {lab=vss}
N 1320 320 1420 320 {lab=nd2}
N 1420 320 1420 1460 {lab=nd2}
N 1420 1460 1680 1460 {lab=nd2}
N 1640 1500 1680 1500 {lab=ck}
N 1640 1540 1680 1540 {lab=ckb}
N 2220 1200 2220 1250 {lab=vdd}
N 2220 1670 2220 1720 {lab=vss}
N 2220 1310 2220 1460 {lab=q2}
N 2220 1460 2220 1610 {lab=q2}
N 2180 1280 2180 1460 {lab=qb2}
N 2180 1460 2180 1640 {lab=qb2}
N 1920 1460 2000 1460 {lab=qb2}
N 2000 1460 2180 1460 {lab=qb2}
N 2000 1460 2000 1560 {lab=qb2}
N 2220 1460 2400 1460 {lab=q2}
N 2120 1200 2220 1200 {lab=vdd}
N 2120 1720 2220 1720 {lab=vss}
N 1320 360 1380 360 {lab=tc}
N 1380 360 1380 2060 {lab=tc}
N 1380 2060 1680 2060 {lab=tc}
N 1640 2100 1680 2100 {lab=ck}
N 1640 2140 1680 2140 {lab=ckb}
N 2220 1800 2220 1850 {lab=vdd}
N 2220 2270 2220 2320 {lab=vss}
N 2220 1910 2220 2060 {lab=fbb}
N 2220 2060 2220 2210 {lab=fbb}
N 2180 1880 2180 2060 {lab=fbq}
N 2180 2060 2180 2240 {lab=fbq}
N 2620 1800 2620 1850 {lab=vdd}
N 2620 2270 2620 2320 {lab=vss}
N 2620 1910 2620 2060 {lab=out}
N 2620 2060 2620 2210 {lab=out}
N 2580 1880 2580 2060 {lab=fbb}
N 2580 2060 2580 2240 {lab=fbb}
N 1920 2060 2180 2060 {lab=fbq}
N 2220 2060 2580 2060 {lab=fbb}
N 2620 2060 2900 2060 {lab=out}
N 2120 1800 2220 1800 {lab=vdd}
N 2220 1800 2620 1800 {lab=vdd}
N 2120 2320 2220 2320 {lab=vss}
N 2220 2320 2620 2320 {lab=vss}
C {devices/ipin.sym} 200 1460 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 400 560 0 0 {name=p2 lab=nsel2}
C {devices/ipin.sym} 400 520 0 0 {name=p3 lab=nsel1}
C {devices/ipin.sym} 400 480 0 0 {name=p4 lab=nsel0}
C {devices/opin.sym} 2900 2060 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 200 -100 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 200 -60 0 1 {name=p7 lab=vss}
C {div_counter_decode.sym} 700 520 0 0 {name=xdecode}
C {div_counter_next.sym} 1200 400 0 0 {name=xnext}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l1 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l2 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l3 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l4 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l5 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l6 sig_type=std_logic lab=qb2}
C {sky130_fd_pr/pfet3_01v8.sym} 400 1280 0 0 {name=M1 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clock inverter, twelve
flop gates and wire} 545 1266 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1640 0 0 {name=M2 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width for
even edges} 545 1626 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 1280 0 0 {name=M3 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {second clock inverter,
same load as the first} 945 1266 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1640 0 0 {name=M4 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width for
even edges} 945 1626 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1560 0 0 {name=l7 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1000 1460 0 1 {name=l8 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1720 0 0 {name=l10 sig_type=std_logic lab=vss}
C {div_counter_flop.sym} 1800 300 0 0 {name=xbit0}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l12 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 80 0 0 {name=M5 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {true bit for the next-
state gates} 2345 66 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 440 0 0 {name=M6 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2345 426 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 360 0 0 {name=l15 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l16 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l18 sig_type=std_logic lab=vss}
C {div_counter_flop.sym} 1800 900 0 0 {name=xbit1}
C {devices/lab_pin.sym} 1640 900 0 0 {name=l19 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1640 940 0 0 {name=l20 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1800 800 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 680 0 0 {name=M7 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {true bit for the next-
state gates} 2345 666 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 1040 0 0 {name=M8 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2345 1026 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 960 0 0 {name=l23 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 2400 860 0 1 {name=l24 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1120 0 0 {name=l26 sig_type=std_logic lab=vss}
C {div_counter_flop.sym} 1800 1500 0 0 {name=xbit2}
C {devices/lab_pin.sym} 1640 1500 0 0 {name=l27 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1640 1540 0 0 {name=l28 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1600 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 1280 0 0 {name=M9 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {true bit for the next-
state gates} 2345 1266 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 1640 0 0 {name=M10 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2345 1626 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 1560 0 0 {name=l31 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 2400 1460 0 1 {name=l32 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1720 0 0 {name=l34 sig_type=std_logic lab=vss}
C {div_counter_flop.sym} 1800 2100 0 0 {name=xout}
C {devices/lab_pin.sym} 1640 2100 0 0 {name=l35 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1640 2140 0 0 {name=l36 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1800 2000 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 2200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 1880 0 0 {name=M11 L=0.15 W=1.3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {buffer first stage, a
third of the last} 2345 1866 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 2240 0 0 {name=M12 L=0.15 W=0.65 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2345 2226 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 1880 0 0 {name=M13 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the pfd fb input
and about 20 fF of wire} 2745 1866 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 2240 0 0 {name=M14 L=0.15 W=1.5 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the pfet width} 2745 2226 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2320 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 420 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l44 sig_type=std_logic lab=vss}
T {generated by xschem/draw.py} 200 -200 0 0 0.15 0.15 {}
