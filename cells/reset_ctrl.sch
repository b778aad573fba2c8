v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset_ctrl  reset gate driver, blanking and shift current} 40 -1000 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=rst}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=rstg}
C {devices/iopin.sym} 40 -820 0 0 {name=p3 lab=blank}
C {devices/iopin.sym} 40 -780 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} 40 -700 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -620 0 0 {name=p8 lab=pg}
C {devices/iopin.sym} 40 -660 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=M1
L=0.15
W=3.36
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l2 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {CSA input replica, same length and finger width, four fingers for matching, 8 uA} 140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=M2
L=4
W=18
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
C {devices/lab_pin.sym} 580 -570 0 0 {name=l5 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 -630 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {9 vbp units, replica plus shift} 500 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -600 0 0 {name=R1
W=0.35
L=255
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l9 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l10 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l11 sig_type=std_logic lab=vss}
T {shift 0.4 V at 1.7 uA, of which about 0.2 V covers the replica offset (diode drain, narrow width)} 860 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -600 0 0 {name=M3
L=4
W=2.2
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
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l12 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l15 sig_type=std_logic lab=vss}
T {2.2 vbn units, shift plus limiter reference} 1220 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -600 0 0 {name=M4
L=4
W=1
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
C {devices/lab_pin.sym} 1660 -570 0 0 {name=l16 sig_type=std_logic lab=lim}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 -630 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {0.5 uA limiter reference} 1580 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=M5
L=4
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
C {devices/lab_pin.sym} 220 -370 0 0 {name=l20 sig_type=std_logic lab=lim}
C {devices/lab_pin.sym} 180 -340 0 1 {name=l21 sig_type=std_logic lab=lim}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l22 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l23 sig_type=std_logic lab=vss}
T {limiter diode with its source on the off level} 140 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -340 0 0 {name=M6
L=4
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
C {devices/lab_pin.sym} 580 -370 0 0 {name=l24 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l25 sig_type=std_logic lab=lim}
C {devices/lab_pin.sym} 580 -310 0 0 {name=l26 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l27 sig_type=std_logic lab=vss}
T {release current 0.5 uA, matched to M5} 500 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -340 0 0 {name=M7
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
C {devices/lab_pin.sym} 940 -370 0 0 {name=l28 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 900 -340 0 1 {name=l29 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 940 -310 0 0 {name=l30 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l31 sig_type=std_logic lab=vss}
T {release switch} 860 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -340 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -310 0 0 {name=l32 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 1260 -340 0 1 {name=l33 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -340 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {pull-up to vdd} 1220 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -340 0 0 {name=C1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -370 0 0 {name=l36 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 1640 -310 0 0 {name=l37 sig_type=std_logic lab=vss}
T {ramp capacitor 85 fF, about 220 ns release} 1580 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=M9P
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
C {devices/lab_pin.sym} 220 -50 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l39 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {rst inverter} 140 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=M9N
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
C {devices/lab_pin.sym} 580 -110 0 0 {name=l42 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l43 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l45 sig_type=std_logic lab=vss}
T {pull-down, half the pull-up width} 500 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -80 0 0 {name=M11
L=4
W=0.5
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
C {devices/lab_pin.sym} 940 -50 0 0 {name=l46 sig_type=std_logic lab=bramp}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 940 -110 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {0.25 uA blank ramp} 860 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -80 0 0 {name=M12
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
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l50 sig_type=std_logic lab=bramp}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l51 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l53 sig_type=std_logic lab=vss}
T {holds the ramp low in reset} 1220 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -80 0 0 {name=C2 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -110 0 0 {name=l54 sig_type=std_logic lab=bramp}
C {devices/lab_pin.sym} 1640 -50 0 0 {name=l55 sig_type=std_logic lab=vss}
T {blank ramp 0.77 pF, 1 us to the M13 threshold on the bias-cell vbp} 1580 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=M13P
L=1
W=1.26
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
C {devices/lab_pin.sym} 220 210 0 0 {name=l56 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 180 180 0 1 {name=l57 sig_type=std_logic lab=bramp}
C {devices/lab_pin.sym} 220 150 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 180 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {long devices limit crowbar current on the slow ramp} 140 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 180 0 0 {name=M13N
L=1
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
C {devices/lab_pin.sym} 580 150 0 0 {name=l60 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 540 180 0 1 {name=l61 sig_type=std_logic lab=bramp}
C {devices/lab_pin.sym} 580 210 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 180 0 0 {name=l63 sig_type=std_logic lab=vss}
T {pull-down, half the pull-up width} 500 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 180 0 0 {name=M15P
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
C {devices/lab_pin.sym} 940 210 0 0 {name=l64 sig_type=std_logic lab=bl2}
C {devices/lab_pin.sym} 900 180 0 1 {name=l65 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 940 150 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 180 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 180 0 0 {name=M15N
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
C {devices/lab_pin.sym} 1300 150 0 0 {name=l68 sig_type=std_logic lab=bl2}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l69 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l71 sig_type=std_logic lab=vss}
T {pull-down, half the pull-up width} 1220 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 180 0 0 {name=M17P
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1660 210 0 0 {name=l72 sig_type=std_logic lab=blank}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l73 sig_type=std_logic lab=bl2}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {output buffer} 1580 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M17N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 410 0 0 {name=l76 sig_type=std_logic lab=blank}
C {devices/lab_pin.sym} 180 440 0 1 {name=l77 sig_type=std_logic lab=bl2}
C {devices/lab_pin.sym} 220 470 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 440 0 0 {name=l79 sig_type=std_logic lab=vss}
T {pull-down, half the pull-up width} 140 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=M20
L=4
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
C {devices/lab_pin.sym} 580 410 0 0 {name=l80 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 440 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 470 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 440 0 0 {name=l83 sig_type=std_logic lab=vss}
T {shift amplifier tail, 1 vbn unit, 0.7 uA} 500 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 440 0 0 {name=M21
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 410 0 0 {name=l84 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 900 440 0 1 {name=l85 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 940 470 0 0 {name=l86 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 440 0 0 {name=l87 sig_type=std_logic lab=vss}
T {pair on the replica, weak inversion, long for gain and offset} 860 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 440 0 0 {name=M22
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l88 sig_type=std_logic lab=sha}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l89 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l90 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 440 0 0 {name=l91 sig_type=std_logic lab=vss}
T {pair on x} 1220 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 440 0 0 {name=M23
L=4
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
C {devices/lab_pin.sym} 1660 470 0 0 {name=l92 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l93 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1660 410 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {mirror diode, long for gain} 1580 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M24
L=4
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
C {devices/lab_pin.sym} 220 730 0 0 {name=l96 sig_type=std_logic lab=sha}
C {devices/lab_pin.sym} 180 700 0 1 {name=l97 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 220 670 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 700 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {mirror output} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 700 0 0 {name=R2
W=1
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 670 0 0 {name=l100 sig_type=std_logic lab=sha}
C {devices/lab_pin.sym} 560 730 0 0 {name=l101 sig_type=std_logic lab=shg}
C {devices/lab_pin.sym} 540 700 0 1 {name=l102 sig_type=std_logic lab=vss}
T {sense link, loop probe point of the csa bench} 500 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 700 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l103 sig_type=std_logic lab=shg}
C {devices/lab_pin.sym} 920 730 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1 pF, dominant pole of the shift loop, 84 deg} 860 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 700 0 0 {name=M25
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l105 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1260 700 0 1 {name=l106 sig_type=std_logic lab=shg}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l107 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l108 sig_type=std_logic lab=vss}
T {follower, holds x at the replica level} 1220 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 700 0 0 {name=M26
L=16
W=24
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
C {devices/lab_pin.sym} 1660 730 0 0 {name=l109 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l110 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1660 670 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {master of the fb source; lvt fits above x at ss, -20 C, 1.62 V; long for matching and DIBL} 1580 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=R3
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 930 0 0 {name=l113 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 200 990 0 0 {name=l114 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 180 960 0 1 {name=l115 sig_type=std_logic lab=vss}
T {divider to vss, 4 units of the R size} 140 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 960 0 0 {name=R4
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 930 0 0 {name=l116 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 560 990 0 0 {name=l117 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 540 960 0 1 {name=l118 sig_type=std_logic lab=vss}
T {divider unit} 500 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 960 0 0 {name=R5
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 930 0 0 {name=l119 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 920 990 0 0 {name=l120 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 900 960 0 1 {name=l121 sig_type=std_logic lab=vss}
T {divider unit} 860 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 960 0 0 {name=R6
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l122 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 960 0 1 {name=l124 sig_type=std_logic lab=vss}
T {divider unit} 1220 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 960 0 0 {name=R7
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 930 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 990 0 0 {name=l126 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l127 sig_type=std_logic lab=vss}
T {divider from vdd, 12 units: M25 sources (rep - vdd/4) / 3 units} 1580 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1220 0 0 {name=R8
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1190 0 0 {name=l128 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l129 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 180 1220 0 1 {name=l130 sig_type=std_logic lab=vss}
T {divider unit} 140 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1220 0 0 {name=R9
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 1190 0 0 {name=l131 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 560 1250 0 0 {name=l132 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 540 1220 0 1 {name=l133 sig_type=std_logic lab=vss}
T {divider unit} 500 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1220 0 0 {name=R10
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 1190 0 0 {name=l134 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l135 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l136 sig_type=std_logic lab=vss}
T {divider unit} 860 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1220 0 0 {name=R11
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 1190 0 0 {name=l137 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l138 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 1260 1220 0 1 {name=l139 sig_type=std_logic lab=vss}
T {divider unit} 1220 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1220 0 0 {name=R12
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 1190 0 0 {name=l140 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 1640 1250 0 0 {name=l141 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l142 sig_type=std_logic lab=vss}
T {divider unit} 1580 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1480 0 0 {name=R13
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1450 0 0 {name=l143 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l144 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 180 1480 0 1 {name=l145 sig_type=std_logic lab=vss}
T {divider unit} 140 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1480 0 0 {name=R14
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 1450 0 0 {name=l146 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 560 1510 0 0 {name=l147 sig_type=std_logic lab=a8}
C {devices/lab_pin.sym} 540 1480 0 1 {name=l148 sig_type=std_logic lab=vss}
T {divider unit} 500 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1480 0 0 {name=R15
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 1450 0 0 {name=l149 sig_type=std_logic lab=a8}
C {devices/lab_pin.sym} 920 1510 0 0 {name=l150 sig_type=std_logic lab=a9}
C {devices/lab_pin.sym} 900 1480 0 1 {name=l151 sig_type=std_logic lab=vss}
T {divider unit} 860 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1480 0 0 {name=R16
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 1450 0 0 {name=l152 sig_type=std_logic lab=a9}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l153 sig_type=std_logic lab=a10}
C {devices/lab_pin.sym} 1260 1480 0 1 {name=l154 sig_type=std_logic lab=vss}
T {divider unit} 1220 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1480 0 0 {name=R17
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 1450 0 0 {name=l155 sig_type=std_logic lab=a10}
C {devices/lab_pin.sym} 1640 1510 0 0 {name=l156 sig_type=std_logic lab=a11}
C {devices/lab_pin.sym} 1620 1480 0 1 {name=l157 sig_type=std_logic lab=vss}
T {divider unit} 1580 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1740 0 0 {name=R18
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1710 0 0 {name=l158 sig_type=std_logic lab=a11}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l159 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 1740 0 1 {name=l160 sig_type=std_logic lab=vss}
T {divider unit} 140 1785 0 0 0.2 0.2 {}
