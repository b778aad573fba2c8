v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
T {out_follower.sch  PMOS source follower into the 2 pF receiver} -300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.5
W=300
nf=15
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=out}
T {own n-well, weak inversion for a low baseline, small gate so the last gain stage stays stable} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
L=1
W=100
nf=5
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
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {10 uA, five times Md: slews the 2 pF receiver at 5 V/us, ten times a full pulse edge, and keeps the channel under 0.9 mW at ff_hot; weak inversion leaves the output 0.1 V from vdd} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Md
L=1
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {low-density diode, gate of M2} 850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mc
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 uA into Md} 1250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mb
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches Mc} 1650 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Ma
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
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2 uA from vbp} 2050 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=Rs
W=0.35
L=7
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l25 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l26 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {snubber with Cs, 40 kohm, damps the last gain stage into this gate} 2450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=Cs model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l28 sig_type=std_logic lab=snub}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l29 sig_type=std_logic lab=vss}
T {0.4 pF, zero near 10 MHz} 2850 40 0 0 0.15 0.15 {}
