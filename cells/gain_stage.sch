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
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 80 0 0 {name=p8 lab=vss}
T {gain_stage.sch  folded-cascode OTA, gain 1.899} -300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mt
L=4
W=13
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {6.5 uA tail, two 6.5 um fingers on vbp} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M1
L=0.5
W=40
nf=4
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=s}
T {lvt pair in weak inversion, L 0.5 for a small gate} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2
L=0.5
W=40
nf=4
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=s}
T {matches M1} 850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3
L=2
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {folding sink, L 2 keeps f1 near 0.27 V} 1250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4
L=2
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lvt cascode, gate on g sets the sink drains} 2050 40 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches M5, L 1 for output resistance} 2450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2.7 uA from vbp, one 5 um finger} 2850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 380 0 0 {name=l33 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 350 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 320 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matches M7} 50 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 350 0 0 {name=M9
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 380 0 0 {name=l37 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 350 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 320 0 0 {name=l39 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 350 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {lvt cascode on vbp, leaves 0.3 V on M7} 450 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 350 0 0 {name=M10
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 380 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 350 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 320 0 0 {name=l43 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 350 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {matches M9} 850 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3500 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3470 0 0 {name=l264 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1600 3530 0 0 {name=l265 sig_type=std_logic lab=x}
T {about 80 fF, flattens the divider with the chain parasitics} 1650 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 350 0 0 {name=R2[35:0]
W=0.35
L=49.194
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l45 sig_type=std_logic lab=fb,r2_[34:0]}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l46 sig_type=std_logic lab=r2_[34:0],x}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l47 sig_type=std_logic lab=vss}
T {R2, 1771 um for a stage gain of 1.987 with the finite loop gain, in 36 segments so its parasitic stays spread along the feedback path} 1250 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 350 0 0 {name=R1[34:0]
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l48 sig_type=std_logic lab=x,r1_[33:0]}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l49 sig_type=std_logic lab=r1_[33:0],vref}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l50 sig_type=std_logic lab=vss}
T {R1, 1750 um in 35 segments like R2} 1650 390 0 0 0.15 0.15 {}
