v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=node}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=bot}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=c0}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=c1}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=c2}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=c3}
C {devices/iopin.sym} -300 40 0 0 {name=p10 lab=p0}
C {devices/iopin.sym} -300 80 0 0 {name=p11 lab=p1}
C {devices/iopin.sym} -300 120 0 0 {name=p12 lab=p2}
C {devices/iopin.sym} -300 160 0 0 {name=p13 lab=p3}
C {devices/iopin.sym} -300 200 0 0 {name=p14 lab=vref}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=vss}
T {cap_bank.sch  4-bit binary MIM array, 0.5 pF units} -300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msw0
L=0.15
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Ron x C 1.3%% of 120 ns at tt, 2%% at ss_cold} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C0_0 model=cap_mim_m3_1 W=13.86 L=13.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=bot}
T {0.39 pF, one unit less the node parasitic of the gm_cell and gain stage, so odd codes land on code x unit} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Msw1
L=0.15
W=1.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l7 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 500 0 0 {name=l8 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l9 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l10 sig_type=std_logic lab=vss}
T {scaled x2} 50 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C1_0 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l11 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 400 530 0 0 {name=l12 sig_type=std_logic lab=bot}
T {0.5 pF unit, own instance for mismatch} 450 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C1_1 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l13 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l14 sig_type=std_logic lab=bot}
T {unit} 650 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Msw2
L=0.15
W=3.2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l15 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l16 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l17 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l18 sig_type=std_logic lab=vss}
T {scaled x4} 50 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C2_0 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l19 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l20 sig_type=std_logic lab=bot}
T {0.5 pF unit, own instance for mismatch} 450 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=C2_1 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l21 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l22 sig_type=std_logic lab=bot}
T {unit} 650 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C2_2 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l23 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l24 sig_type=std_logic lab=bot}
T {unit} 850 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=C2_3 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l25 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l26 sig_type=std_logic lab=bot}
T {unit} 1050 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Msw3
L=0.15
W=6.4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l27 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l28 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l29 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l30 sig_type=std_logic lab=vss}
T {scaled x8} 50 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=C3_0 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l31 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l32 sig_type=std_logic lab=bot}
T {0.5 pF unit, own instance for mismatch} 450 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=C3_1 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l33 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l34 sig_type=std_logic lab=bot}
T {unit} 650 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=C3_2 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l35 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l36 sig_type=std_logic lab=bot}
T {unit} 850 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=C3_3 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l37 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l38 sig_type=std_logic lab=bot}
T {unit} 1050 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=C3_4 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l39 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l40 sig_type=std_logic lab=bot}
T {unit} 1250 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1500 0 0 {name=C3_5 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l41 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l42 sig_type=std_logic lab=bot}
T {unit} 1450 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=C3_6 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l43 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l44 sig_type=std_logic lab=bot}
T {unit} 1650 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1500 0 0 {name=C3_7 model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l45 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l46 sig_type=std_logic lab=bot}
T {unit} 1850 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=Mpark0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l100 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l101 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l102 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l103 sig_type=std_logic lab=vss}
T {parks an idle group at vref, minimum size for little charge} 50 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=Mpark1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l104 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l105 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l106 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l107 sig_type=std_logic lab=vss}
T {same as Mpark0} 450 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=Mpark2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l108 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l109 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l110 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l111 sig_type=std_logic lab=vss}
T {same as Mpark0} 850 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=Mpark3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l112 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l113 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l114 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l115 sig_type=std_logic lab=vss}
T {same as Mpark0} 1250 2040 0 0 0.15 0.15 {}
