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
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -700 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 440 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 410 0 0 {name=l73 sig_type=std_logic lab=csa_out}
C {devices/lab_pin.sym} 180 440 0 1 {name=l74 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 220 470 0 0 {name=l75 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 220 440 0 0 {name=l76 sig_type=std_logic lab=vss}
T {connects C1 only in reset, low threshold keeps it on until the reset is off} 140 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 440 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 410 0 0 {name=l77 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 560 470 0 0 {name=l78 sig_type=std_logic lab=vss}
T {reset-on compensation, keeps 45 deg with the 15-unit CR load} 500 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 180 0 0 {name=R1
W=1
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 150 0 0 {name=l1 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 200 210 0 0 {name=l2 sig_type=std_logic lab=ret}
C {devices/lab_pin.sym} 180 180 0 1 {name=l3 sig_type=std_logic lab=vss}
T {reset return to ret, a few hundred ohms} 140 225 0 0 0.2 0.2 {}
