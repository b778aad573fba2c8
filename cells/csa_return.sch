v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_return  reset return and reset-on compensation} 40 -1000 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=fb}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=ret}
C {devices/iopin.sym} 40 -820 0 0 {name=p3 lab=csa_out}
C {devices/iopin.sym} 40 -780 0 0 {name=p4 lab=rstg}
C {devices/iopin.sym} 40 -740 0 0 {name=p7 lab=pg}
C {devices/iopin.sym} 40 -700 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -660 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 -570 0 0 {name=l1 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {fb source, copy of M26 in reset_ctrl, 0.34 uA at tt, weak inversion up to 0.13 V below vdd} 140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -600 0 0 {name=R1
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -630 0 0 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 560 -570 0 0 {name=l6 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l7 sig_type=std_logic lab=vss}
T {R, 3 units of 170 kohm, the unit of the reset_ctrl divider} 500 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 -600 0 0 {name=R2
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l8 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l9 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l10 sig_type=std_logic lab=vss}
T {R unit} 860 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 -600 0 0 {name=R3
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -630 0 0 {name=l11 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1280 -570 0 0 {name=l12 sig_type=std_logic lab=ret}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l13 sig_type=std_logic lab=vss}
T {R unit} 1220 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -630 0 0 {name=l14 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1640 -570 0 0 {name=l15 sig_type=std_logic lab=ret}
T {1.5 pF across R, so the reset-on loop sees Ron alone} 1580 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -340 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l16 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 200 -310 0 0 {name=l17 sig_type=std_logic lab=ret}
T {1.5 pF across R} 140 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -340 0 0 {name=M1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l18 sig_type=std_logic lab=csa_out}
C {devices/lab_pin.sym} 540 -340 0 1 {name=l19 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 580 -310 0 0 {name=l20 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l21 sig_type=std_logic lab=vss}
T {connects C1 and C4 only in reset, low threshold keeps it on until the reset is off} 500 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -340 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l22 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l23 sig_type=std_logic lab=vss}
T {reset-on compensation, 3 pF with C4, 60 deg at the lower baseline} 860 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -340 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -370 0 0 {name=l24 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1280 -310 0 0 {name=l25 sig_type=std_logic lab=vss}
T {reset-on compensation} 1220 -295 0 0 0.2 0.2 {}
