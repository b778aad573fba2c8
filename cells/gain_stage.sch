v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=vbpc_lvt}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=vss}
T {gain_stage.sch  folded-cascode OTA, gain 2.04} -300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mt
L=4
W=26
nf=2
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {13 uA tail, two 13 um fingers on vbp: at 11 uA the slower stage moves code 1 out of its peaking window at ff_hot_high} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M1
L=1
W=60
nf=3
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
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=s}
T {lvt pair in weak inversion, 60 um2: offset against speed} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2
L=1
W=60
nf=3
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=s}
T {matches M1} 850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3
L=2
W=12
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {folding sink, 24 um2 against its share of the offset; W/L 6 keeps Vdsat near 0.1 V, so the output can rest down to 0.25 V at ss_cold_low} 1250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4
L=2
W=12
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches M3} 1650 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M5
L=1
W=10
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
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lvt cascode, gate on g above the sink gates on gb, so the sinks sit 60 mV or more past Vdsat} 2050 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M6
L=1
W=10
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
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l26 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches M5, L 1 for output resistance} 2450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M7
L=8
W=20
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
C {devices/lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {5 uA from vbp, L 8 for its matching} 2850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=M8
L=8
W=20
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
C {devices/lab_pin.sym} 20 380 0 0 {name=l33 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 320 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 350 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 350 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matches M7} 50 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 350 0 0 {name=M9
L=0.5
W=40
nf=2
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
C {devices/lab_pin.sym} 420 380 0 0 {name=l37 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 420 320 0 0 {name=l38 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 380 350 0 0 {name=l39 sig_type=std_logic lab=vbpc_lvt}
C {devices/lab_pin.sym} 420 350 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {lvt cascode on vbpc_lvt, which holds M7 60 mV or more past Vdsat; 40 um in two fingers keeps its own Vdsat under 0.09 V at the top of the output} 450 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 350 0 0 {name=M10
L=0.5
W=40
nf=2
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
C {devices/lab_pin.sym} 820 380 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 320 0 0 {name=l42 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 780 350 0 0 {name=l43 sig_type=std_logic lab=vbpc_lvt}
C {devices/lab_pin.sym} 820 350 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {matches M9} 850 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1050 0 0 {name=R2[35:0]
W=0.35
L=56.32
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l200 sig_type=std_logic lab=fb,r2[34:0]}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l201 sig_type=std_logic lab=r2[34:0],x}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l202 sig_type=std_logic lab=vss}
T {R2, 36 x 56.32 um (1.88 Mohm): with R1 sets the gain 2.19, and four stages of 23.1 centre the charge gain between the highest crossing and the lowest. 36 segments keep its parasitic spread along the feedback path} 50 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 1050 0 0 {name=R1[35:0]
W=0.35
L=47.19
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 1020 0 0 {name=l203 sig_type=std_logic lab=x,r1[34:0]}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l204 sig_type=std_logic lab=r1[34:0],vref}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l205 sig_type=std_logic lab=vss}
T {R1, 36 x 47.19 um (1.58 Mohm): large enough that the divider loads the OTA output by under 1 percent of its gain; segments like R2} 450 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1050 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1020 0 0 {name=l206 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l207 sig_type=std_logic lab=x}
T {0.3 pF; C2 and C1 follow the ratio of R2 to R1, so the gain stays flat to 1 MHz} 850 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1050 0 0 {name=C1 model=cap_mim_m3_1 W=11.53 L=11.53 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=l208 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l209 sig_type=std_logic lab=vref}
T {below C2 by the capacitance of the gate of M2 and of R1} 1250 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1050 0 0 {name=R3
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1600 1020 0 0 {name=l210 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1600 1080 0 0 {name=l211 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1580 1050 0 0 {name=l212 sig_type=std_logic lab=vss}
T {R3, 15 um (14 kohm): the 5 uA of M9 lifts the cascode gates about 65 mV above the sink gates; with one gate node the sinks kept only 11 mV at ff_hot} 1650 1090 0 0 0.15 0.15 {}
