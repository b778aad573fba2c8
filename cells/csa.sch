v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa  folded-cascode charge amplifier} 40 -1000 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} 40 -820 0 0 {name=p3 lab=csa_out}
C {devices/iopin.sym} 40 -780 0 0 {name=p4 lab=tpn}
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=rstg}
C {devices/iopin.sym} 40 -700 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} 40 -660 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} 40 -620 0 0 {name=p8 lab=vbnc}
C {devices/iopin.sym} 40 -580 0 0 {name=p9 lab=vbpc}
C {devices/iopin.sym} 40 -540 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 -460 0 0 {name=p12 lab=ret}
C {devices/iopin.sym} 40 -500 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=M1
L=0.15
W=140
nf=28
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input, 215 uA near weak inversion, gm 4.4 mS, Cgg 70 fF, minimum length for low Cin} 140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -600 0 0 {name=M18
L=0.15
W=100
nf=20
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
C {devices/lab_pin.sym} 580 -630 0 0 {name=l5 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -570 0 0 {name=l7 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input cascode on vdd, keeps the M1 drain still (no Miller charge on in) and high (DIBL lowers the baseline)} 500 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -600 0 0 {name=M2
L=0.5
W=570
nf=57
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
C {devices/lab_pin.sym} 940 -570 0 0 {name=l9 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l10 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 940 -630 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {fold source 240 uA, 57 x M6, 0.17 V drop at ss_cold for the output top} 860 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=M3
L=0.5
W=100
nf=10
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
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l13 sig_type=std_logic lab=csa_out}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l14 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l15 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {fold cascode 27 uA, weak inversion, short for little output capacitance} 1220 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -600 0 0 {name=M4
L=0.5
W=20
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
C {devices/lab_pin.sym} 1660 -630 0 0 {name=l17 sig_type=std_logic lab=csa_out}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l18 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1660 -570 0 0 {name=l19 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {sink cascode, weak inversion for the low baseline} 1580 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -340 0 0 {name=M5
L=4
W=30
nf=6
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
C {devices/lab_pin.sym} 220 -370 0 0 {name=l21 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 180 -340 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l24 sig_type=std_logic lab=vss}
T {output sink, 30 vbn units, sets the fold cascode current} 140 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -340 0 0 {name=M6
L=0.5
W=10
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
C {devices/lab_pin.sym} 580 -310 0 0 {name=l25 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l26 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {fold mirror diode 5 uA} 500 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -340 0 0 {name=M7
L=1
W=5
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
C {devices/lab_pin.sym} 940 -370 0 0 {name=l29 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 900 -340 0 1 {name=l30 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 940 -310 0 0 {name=l31 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l32 sig_type=std_logic lab=vss}
T {vbnc cascode, 5 units} 860 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -340 0 0 {name=M8
L=4
W=5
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
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l33 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1260 -340 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1300 -310 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -340 0 0 {name=l36 sig_type=std_logic lab=vss}
T {5 vbn units} 1220 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -340 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -310 0 0 {name=l37 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1620 -340 0 1 {name=l38 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1660 -370 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -340 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {M3 gate, 1.6 uA at high density sets the fold node 0.17 V below vdd} 1580 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M10
L=1
W=2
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
C {devices/lab_pin.sym} 220 -110 0 0 {name=l41 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l42 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l43 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l44 sig_type=std_logic lab=vss}
T {vbnc cascode, 2 units} 140 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l45 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l48 sig_type=std_logic lab=vss}
T {2 vbn units} 500 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=M12
L=4
W=0.7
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
C {devices/lab_pin.sym} 940 -110 0 0 {name=l49 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l50 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 940 -50 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M4 gate, 2 uA at high density holds M5 at 0.25 V} 860 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -80 0 0 {name=M13
L=1
W=4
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
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l53 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l54 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l55 sig_type=std_logic lab=pb3}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {vbpc cascode, 2 units} 1220 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -80 0 0 {name=M14
L=4
W=4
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
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l57 sig_type=std_logic lab=pb3}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 -110 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -80 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {2 vbp units} 1580 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 180 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 150 0 0 {name=l200 sig_type=std_logic lab=ret}
C {devices/lab_pin.sym} 200 210 0 0 {name=l201 sig_type=std_logic lab=cf1}
T {Cf unit, 5 x 5 um (53 fF), four in series: 13.3 fF, whose width and edge terms move less over the cap corners than those of 3 x 3 um units} 140 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 180 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 150 0 0 {name=l202 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 560 210 0 0 {name=l203 sig_type=std_logic lab=cf2}
T {Cf unit} 500 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 180 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 0 {name=l204 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 920 210 0 0 {name=l205 sig_type=std_logic lab=cf3}
T {Cf unit} 860 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 180 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l206 sig_type=std_logic lab=cf3}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l207 sig_type=std_logic lab=in}
T {Cf unit} 1220 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 440 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 410 0 0 {name=l208 sig_type=std_logic lab=tpn}
C {devices/lab_pin.sym} 200 470 0 0 {name=l209 sig_type=std_logic lab=ta1}
T {Ctest unit, two strings of four as Cf: 26.5 fF, the same middle nodes as Cf so the ratio holds} 140 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 440 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 410 0 0 {name=l210 sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 560 470 0 0 {name=l211 sig_type=std_logic lab=ta2}
T {Ctest unit} 500 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 440 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 0 {name=l212 sig_type=std_logic lab=ta2}
C {devices/lab_pin.sym} 920 470 0 0 {name=l213 sig_type=std_logic lab=ta3}
T {Ctest unit} 860 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 440 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l214 sig_type=std_logic lab=ta3}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l215 sig_type=std_logic lab=in}
T {Ctest unit} 1220 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=C9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l216 sig_type=std_logic lab=tpn}
C {devices/lab_pin.sym} 200 730 0 0 {name=l217 sig_type=std_logic lab=tb1}
T {second Ctest string, halves the pin step} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 700 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 670 0 0 {name=l218 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 560 730 0 0 {name=l219 sig_type=std_logic lab=tb2}
T {Ctest unit} 500 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 700 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l220 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 920 730 0 0 {name=l221 sig_type=std_logic lab=tb3}
T {Ctest unit} 860 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 700 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 670 0 0 {name=l222 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1280 730 0 0 {name=l223 sig_type=std_logic lab=in}
T {Ctest unit} 1220 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 180 0 0 {name=M15
L=0.15
W=1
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
C {devices/lab_pin.sym} 1660 150 0 0 {name=l69 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l70 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 1660 210 0 0 {name=l71 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l72 sig_type=std_logic lab=vss}
T {reset, two 0.5 um fingers: Ron of a 1 um device keeps the reset-on loop's Ron x Cin lag above its crossing, and in on the one shared drain has the junction (and leakage) of a 0.5 um device} 1580 225 0 0 0.2 0.2 {}
