v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tp_switch  test-pulse level switch and charge divider} 40 -1000 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=rst}
C {devices/iopin.sym} 40 -820 0 0 {name=p3 lab=vtph}
C {devices/iopin.sym} 40 -780 0 0 {name=p4 lab=vtpl}
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=tpn}
C {devices/iopin.sym} 40 -700 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -660 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l1 sig_type=std_logic lab=tpb}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l2 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tp inverter} 140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=M1N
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
C {devices/lab_pin.sym} 580 -630 0 0 {name=l5 sig_type=std_logic lab=tpb}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l6 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 580 -570 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pull-down, half the pull-up width} 500 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -600 0 0 {name=M3
L=0.15
W=1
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
C {devices/lab_pin.sym} 940 -630 0 0 {name=l9 sig_type=std_logic lab=tps}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l10 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 940 -570 0 0 {name=l11 sig_type=std_logic lab=vtph}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
T {vtph gate, n side} 860 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l13 sig_type=std_logic lab=tps}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l14 sig_type=std_logic lab=tpb}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l15 sig_type=std_logic lab=vtph}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {vtph gate, p side} 1220 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -600 0 0 {name=M5
L=0.15
W=1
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
C {devices/lab_pin.sym} 1660 -630 0 0 {name=l17 sig_type=std_logic lab=tps}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l18 sig_type=std_logic lab=tpb}
C {devices/lab_pin.sym} 1660 -570 0 0 {name=l19 sig_type=std_logic lab=vtpl}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {vtpl gate, n side} 1580 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l21 sig_type=std_logic lab=tps}
C {devices/lab_pin.sym} 180 -340 0 1 {name=l22 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l23 sig_type=std_logic lab=vtpl}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {vtpl gate, p side} 140 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -340 0 0 {name=M7
L=1.2
W=1.33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -310 0 0 {name=l25 sig_type=std_logic lab=tpn}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l26 sig_type=std_logic lab=tps}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l27 sig_type=std_logic lab=tpn}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {thin-oxide capacitor, inverted at both pin levels with tpn near vdd} 500 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -340 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l29 sig_type=std_logic lab=tpn}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l30 sig_type=std_logic lab=vss}
T {divider unit, same as the Ctest unit: one unit against the two Ctest strings keeps Ctest a third of the tpn node, as with 3 x 3 um units} 860 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -340 0 0 {name=M10P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -310 0 0 {name=l33 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1620 -340 0 1 {name=l34 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1660 -370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -340 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {rst inverter} 1580 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M10N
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
C {devices/lab_pin.sym} 220 -110 0 0 {name=l37 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l38 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l40 sig_type=std_logic lab=vss}
T {pull-down, half the pull-up width} 140 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=M8
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l41 sig_type=std_logic lab=tpn}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l42 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {restores tpn to vdd in reset, stays off as tpn dips below vdd on a test pulse} 500 -35 0 0 0.2 0.2 {}
