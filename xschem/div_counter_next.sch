v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 0 20 50 {lab=vdd}
N 420 0 420 50 {lab=vdd}
N 20 630 20 920 {lab=vss}
N 420 630 420 920 {lab=vss}
N 820 630 820 920 {lab=vss}
N 420 110 420 170 {lab=u0a}
N 420 230 420 290 {lab=u0b}
N 20 110 20 400 {lab=nd0}
N 20 400 20 450 {lab=nd0}
N 420 350 420 400 {lab=nd0}
N 20 400 420 400 {lab=nd0}
N 20 510 20 540 {lab=w0}
N 20 540 20 570 {lab=w0}
N 20 540 420 540 {lab=w0}
N 420 540 820 540 {lab=w0}
N 420 540 420 570 {lab=w0}
N 820 540 820 570 {lab=w0}
N 420 400 900 400 {lab=nd0}
N 1220 0 1220 50 {lab=vdd}
N 1620 0 1620 50 {lab=vdd}
N 1220 630 1220 920 {lab=vss}
N 1620 750 1620 920 {lab=vss}
N 2020 750 2020 920 {lab=vss}
N 1220 110 1220 140 {lab=u1a}
N 1220 140 1220 170 {lab=u1a}
N 1620 110 1620 140 {lab=u1a}
N 1620 140 1620 170 {lab=u1a}
N 1220 140 1620 140 {lab=u1a}
N 1620 140 2020 140 {lab=u1a}
N 2020 140 2020 170 {lab=u1a}
N 2020 230 2020 290 {lab=u1b}
N 1220 230 1220 400 {lab=nd1}
N 1220 400 1220 450 {lab=nd1}
N 1620 230 1620 400 {lab=nd1}
N 1620 400 1620 450 {lab=nd1}
N 2020 350 2020 400 {lab=nd1}
N 1220 400 1620 400 {lab=nd1}
N 1620 400 2020 400 {lab=nd1}
N 1220 510 1220 570 {lab=w1a}
N 1620 510 1620 570 {lab=w1b}
N 1620 630 1620 660 {lab=w1c}
N 1620 660 1620 690 {lab=w1c}
N 2020 660 2020 690 {lab=w1c}
N 1620 660 2020 660 {lab=w1c}
N 2020 400 2100 400 {lab=nd1}
N 2820 0 2820 50 {lab=vdd}
N 3220 0 3220 50 {lab=vdd}
N 2820 630 2820 920 {lab=vss}
N 3220 630 3220 920 {lab=vss}
N 3620 870 3620 920 {lab=vss}
N 3220 110 3220 170 {lab=u2b}
N 2820 110 2820 260 {lab=u2a}
N 2820 260 2820 290 {lab=u2a}
N 3220 230 3220 260 {lab=u2a}
N 3220 260 3220 290 {lab=u2a}
N 2820 260 3220 260 {lab=u2a}
N 3220 260 3620 260 {lab=u2a}
N 3620 260 4020 260 {lab=u2a}
N 4020 260 4020 290 {lab=u2a}
N 3620 260 3620 290 {lab=u2a}
N 2820 350 2820 400 {lab=nd2}
N 2820 400 2820 450 {lab=nd2}
N 3620 350 3620 400 {lab=nd2}
N 3620 400 3620 450 {lab=nd2}
N 2820 400 3220 400 {lab=nd2}
N 3220 400 3620 400 {lab=nd2}
N 3620 400 4020 400 {lab=nd2}
N 4020 350 4020 400 {lab=nd2}
N 3220 350 3220 400 {lab=nd2}
N 2820 510 2820 540 {lab=w2a}
N 2820 540 2820 570 {lab=w2a}
N 2820 540 3220 540 {lab=w2a}
N 3220 540 3220 570 {lab=w2a}
N 3620 510 3620 570 {lab=w2b}
N 3620 630 3620 690 {lab=w2c}
N 3620 750 3620 810 {lab=w2d}
N 4020 400 4100 400 {lab=nd2}
N 4820 0 4820 50 {lab=vdd}
N 4820 510 4820 920 {lab=vss}
N 5220 510 5220 920 {lab=vss}
N 5620 510 5620 920 {lab=vss}
N 4820 110 4820 170 {lab=t_a}
N 4820 230 4820 290 {lab=t_b}
N 4820 350 4820 400 {lab=tc}
N 4820 400 4820 420 {lab=tc}
N 4820 420 4820 450 {lab=tc}
N 5220 420 5220 450 {lab=tc}
N 4820 420 5220 420 {lab=tc}
N 5620 420 5620 450 {lab=tc}
N 5220 420 5620 420 {lab=tc}
N 4820 400 5700 400 {lab=tc}
N -200 0 20 0 {lab=vdd}
N 20 0 420 0 {lab=vdd}
N 420 0 1220 0 {lab=vdd}
N 1220 0 1620 0 {lab=vdd}
N 1620 0 2820 0 {lab=vdd}
N 2820 0 3220 0 {lab=vdd}
N 3220 0 4820 0 {lab=vdd}
N -200 920 20 920 {lab=vss}
N 20 920 420 920 {lab=vss}
N 420 920 820 920 {lab=vss}
N 820 920 1220 920 {lab=vss}
N 1220 920 1620 920 {lab=vss}
N 1620 920 2020 920 {lab=vss}
N 2020 920 2820 920 {lab=vss}
N 2820 920 3220 920 {lab=vss}
N 3220 920 3620 920 {lab=vss}
N 3620 920 4820 920 {lab=vss}
N 4820 920 5220 920 {lab=vss}
N 5220 920 5620 920 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=1.26 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {next state of bit 0,
single pull-up branch} 145 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 80 0 0 {name=l1 sig_type=std_logic lab=qb0}
C {sky130_fd_pr/pfet3_01v8.sym} 400 80 0 0 {name=M2 L=0.15 W=2.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {three-pfet branch, wide} 545 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 80 0 0 {name=l2 sig_type=std_logic lab=q1}
C {sky130_fd_pr/pfet3_01v8.sym} 400 200 0 0 {name=M3 L=0.15 W=2.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {three-pfet branch} 545 186 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 200 0 0 {name=l3 sig_type=std_logic lab=q2}
C {sky130_fd_pr/pfet3_01v8.sym} 400 320 0 0 {name=M4 L=0.15 W=2.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {three-pfet branch} 545 306 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 320 0 0 {name=l4 sig_type=std_logic lab=load0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 480 0 0 {name=M5 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down} 145 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 480 0 0 {name=l5 sig_type=std_logic lab=qb0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 600 0 0 {name=M6 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down} 145 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 600 0 0 {name=l6 sig_type=std_logic lab=q1}
C {sky130_fd_pr/nfet3_01v8.sym} 400 600 0 0 {name=M7 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down} 545 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 600 0 0 {name=l7 sig_type=std_logic lab=q2}
C {sky130_fd_pr/nfet3_01v8.sym} 800 600 0 0 {name=M8 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down} 945 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 600 0 0 {name=l8 sig_type=std_logic lab=load0}
C {devices/opin.sym} 900 400 0 0 {name=p1 lab=nd0}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 80 0 0 {name=M9 L=0.15 W=2 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {next state of bit 1, upper
pull-up pair, in series
with the lower group} 1345 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l9 sig_type=std_logic lab=q1}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 80 0 0 {name=M10 L=0.15 W=2 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {upper pull-up pair} 1745 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l10 sig_type=std_logic lab=q0}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=1.26 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lower pull-up group} 1345 186 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l11 sig_type=std_logic lab=qb1}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 200 0 0 {name=M12 L=0.15 W=1.26 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lower pull-up group} 1745 186 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l12 sig_type=std_logic lab=qb0}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 200 0 0 {name=M13 L=0.15 W=2.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series pair inside the
lower group, wide} 2145 186 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l13 sig_type=std_logic lab=q2}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 320 0 0 {name=M14 L=0.15 W=2.5 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series pair inside the
lower group} 2145 306 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l14 sig_type=std_logic lab=load1}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 480 0 0 {name=M15 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down branch} 1345 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l15 sig_type=std_logic lab=q1}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 600 0 0 {name=M16 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down branch} 1345 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l16 sig_type=std_logic lab=q0}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 480 0 0 {name=M17 L=0.15 W=1.1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three-high branch, wider} 1745 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l17 sig_type=std_logic lab=qb1}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 600 0 0 {name=M18 L=0.15 W=1.1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three-high branch} 1745 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l18 sig_type=std_logic lab=qb0}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 720 0 0 {name=M19 L=0.15 W=1.1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three-high branch} 1745 706 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l19 sig_type=std_logic lab=q2}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 720 0 0 {name=M20 L=0.15 W=1.1 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {three-high branch} 2145 706 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l20 sig_type=std_logic lab=load1}
C {devices/opin.sym} 2100 400 0 0 {name=p2 lab=nd1}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 80 0 0 {name=M21 L=0.15 W=2 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {next state of bit 2, upper
pull-up group} 2945 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2780 80 0 0 {name=l21 sig_type=std_logic lab=q2}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 80 0 0 {name=M22 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series pair in the upper
group, wide because it is
the slowest pull-up (state
4 to 3)} 3345 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3180 80 0 0 {name=l22 sig_type=std_logic lab=q1}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 200 0 0 {name=M23 L=0.15 W=3 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {series pair in the upper
group, same width} 3345 186 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l23 sig_type=std_logic lab=q0}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 320 0 0 {name=M24 L=0.15 W=2 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lower pull-up group, in
series with the wide pair} 2945 306 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l24 sig_type=std_logic lab=qb2}
C {sky130_fd_pr/pfet3_01v8.sym} 3200 320 0 0 {name=M25 L=0.15 W=1.26 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lower pull-up group} 3345 306 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l25 sig_type=std_logic lab=qb1}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 320 0 0 {name=M26 L=0.15 W=1.26 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lower pull-up group} 3745 306 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l26 sig_type=std_logic lab=qb0}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 320 0 0 {name=M27 L=0.15 W=1.26 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {lower pull-up group} 4145 306 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3980 320 0 0 {name=l27 sig_type=std_logic lab=load2}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 480 0 0 {name=M28 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down branch} 2945 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l28 sig_type=std_logic lab=q2}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 600 0 0 {name=M29 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down branch} 2945 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l29 sig_type=std_logic lab=q1}
C {sky130_fd_pr/nfet3_01v8.sym} 3200 600 0 0 {name=M30 L=0.15 W=0.84 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {two-high pull-down branch} 3345 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l30 sig_type=std_logic lab=q0}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 480 0 0 {name=M31 L=0.15 W=1.26 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four-high branch, widest} 3745 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l31 sig_type=std_logic lab=qb2}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 600 0 0 {name=M32 L=0.15 W=1.26 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four-high branch} 3745 586 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l32 sig_type=std_logic lab=qb1}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 720 0 0 {name=M33 L=0.15 W=1.26 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four-high branch} 3745 706 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3580 720 0 0 {name=l33 sig_type=std_logic lab=qb0}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 840 0 0 {name=M34 L=0.15 W=1.26 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {four-high branch} 3745 826 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3580 840 0 0 {name=l34 sig_type=std_logic lab=load2}
C {devices/opin.sym} 4100 400 0 0 {name=p3 lab=nd2}
C {sky130_fd_pr/pfet3_01v8.sym} 4800 80 0 0 {name=M35 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {three pfets in series, so
three times the nfet width} 4945 66 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4780 80 0 0 {name=l35 sig_type=std_logic lab=q0}
C {sky130_fd_pr/pfet3_01v8.sym} 4800 200 0 0 {name=M36 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor3 stack} 4945 186 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l36 sig_type=std_logic lab=q1}
C {sky130_fd_pr/pfet3_01v8.sym} 4800 320 0 0 {name=M37 L=0.15 W=1.68 body=vdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {nor3 stack} 4945 306 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4780 320 0 0 {name=l37 sig_type=std_logic lab=q2}
C {sky130_fd_pr/nfet3_01v8.sym} 4800 480 0 0 {name=M38 L=0.15 W=0.55 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor3 pull-down} 4945 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4780 480 0 0 {name=l38 sig_type=std_logic lab=q0}
C {sky130_fd_pr/nfet3_01v8.sym} 5200 480 0 0 {name=M39 L=0.15 W=0.55 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor3 pull-down} 5345 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5180 480 0 0 {name=l39 sig_type=std_logic lab=q1}
C {sky130_fd_pr/nfet3_01v8.sym} 5600 480 0 0 {name=M40 L=0.15 W=0.55 body=vss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nor3 pull-down} 5745 466 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5580 480 0 0 {name=l40 sig_type=std_logic lab=q2}
C {devices/opin.sym} 5700 400 0 0 {name=p4 lab=tc}
C {devices/iopin.sym} -200 0 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 920 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} -200 1040 0 0 {name=p7 lab=q0}
C {devices/ipin.sym} -200 1080 0 0 {name=p8 lab=q1}
C {devices/ipin.sym} -200 1120 0 0 {name=p9 lab=q2}
C {devices/ipin.sym} -200 1160 0 0 {name=p10 lab=qb0}
C {devices/ipin.sym} -200 1200 0 0 {name=p11 lab=qb1}
C {devices/ipin.sym} -200 1240 0 0 {name=p12 lab=qb2}
C {devices/ipin.sym} -200 1280 0 0 {name=p13 lab=load0}
C {devices/ipin.sym} -200 1320 0 0 {name=p14 lab=load1}
C {devices/ipin.sym} -200 1360 0 0 {name=p15 lab=load2}
T {generated by xschem/draw.py} -200 -120 0 0 0.15 0.15 {}
