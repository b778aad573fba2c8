v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=node}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=bot}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=s}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=p}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {cr_trim.sch  fixed group of the CR bank, on the CR node whenever a code is} -300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msw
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMswd sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMswg sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMsws sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMswb sig_type=std_logic lab=vss}
T {minimum switch: Ron x C under 0.2%% of the code-1 time constant} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Ct model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lct sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 30 0 0 {name=lcb sig_type=std_logic lab=bot}
T {about 20 fF: the CR node parasitic Cp divides the bank and lowers code 1, the gm_cell mirror loop's lag (its Cc) peaks the integrators and raises it; with this group code 1 and code 15 give the same pulse height within 1 %% at tt} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mpark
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
C {devices/lab_pin.sym} 20 270 0 0 {name=lMparkd sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMparkg sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 330 0 0 {name=lMparks sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 300 0 0 {name=lMparkb sig_type=std_logic lab=vss}
T {parks the group at vref while rst or blank is high, so no reset step reaches the CR node} 50 340 0 0 0.15 0.15 {}
