v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vss}
T {gm_cell.sch  degenerated pair transconductor, Gm 4.1 uS} -300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mr
L=20
W=7.5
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1.66 uA from vbn, L 20 as in the calibrated vbn finger} 50 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mpd
L=20
W=20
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
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=spd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail reference diode, degenerated like the tails} 450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=Rpd
W=0.5
L=200
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=spd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {133 kohm, matches Rt1} 850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mt1
L=20
W=20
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
C {devices/lab_pin.sym} 1220 30 0 0 {name=l12 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=st1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {1.66 uA tail, 400 um2 for the offset budget} 1250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=Rt1
W=0.5
L=200
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l17 sig_type=std_logic lab=st1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {0.22 V degeneration divides the tail mismatch and noise} 1650 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Mt2
L=20
W=20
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
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {matches Mt1} 2050 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=Rt2
W=0.5
L=200
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l24 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {matches Rt1} 2450 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M1
L=1
W=80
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
C {devices/lab_pin.sym} 2820 30 0 0 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l27 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l29 sig_type=std_logic lab=s1}
T {weak inversion; L 1 keeps Cgs/gm (transit delay, 13 ns at L 4) far below the 100 ns of code 1, so Gm has no corner-dependent phase lag; 80 um2 for the offset budget, own well} 2850 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 350 0 0 {name=M2
L=1
W=80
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
C {devices/lab_pin.sym} 20 380 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 320 0 0 {name=l31 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -20 350 0 0 {name=l32 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l33 sig_type=std_logic lab=s2}
T {matches M1, own well bootstraps its gate capacitance} 50 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 350 0 0 {name=R
W=1
L=1258
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 320 0 0 {name=l34 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 400 380 0 0 {name=l35 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 380 350 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Gm = 2/(R + 2/gm) = 4.1 uS; 1 um wide cuts the poly CD term of a 0.35 um resistor by three} 450 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=Mnd
L=5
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
C {devices/lab_pin.sym} 820 320 0 0 {name=l37 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 820 380 0 0 {name=l38 sig_type=std_logic lab=snd}
C {devices/lab_pin.sym} 780 350 0 0 {name=l39 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 820 350 0 0 {name=l40 sig_type=std_logic lab=vss}
T {mirror input, regular Vt for its matching, small gate for speed} 850 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 350 0 0 {name=Rnd
W=0.5
L=190
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l41 sig_type=std_logic lab=snd}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l43 sig_type=std_logic lab=vss}
T {0.2 V degeneration sets the mirror matching and noise} 1250 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 350 0 0 {name=Cbn model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l44 sig_type=std_logic lab=snd}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l45 sig_type=std_logic lab=vss}
T {0.45 pF bypasses Rnd above 3 MHz, so the mirrored half of Gm keeps pace} 1650 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=Ms
L=5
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
C {devices/lab_pin.sym} 2020 320 0 0 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l47 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l48 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l49 sig_type=std_logic lab=vss}
T {matches Mnd} 2050 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 350 0 0 {name=Rs
W=0.5
L=190
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2400 320 0 0 {name=l50 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2400 380 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matches Rnd} 2450 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 350 0 0 {name=Cbs model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 320 0 0 {name=l53 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2800 380 0 0 {name=l54 sig_type=std_logic lab=vss}
T {matches Cbn} 2850 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=Mf
L=0.5
W=80
nf=8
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
C {devices/lab_pin.sym} 20 730 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 670 0 0 {name=l56 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 700 0 0 {name=l57 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 20 700 0 0 {name=l58 sig_type=std_logic lab=ng}
T {drives the mirror gates; xa sits at the replica level of vref, so Mnd and Ms see one drain voltage; 80/0.5 keeps its Vsg low, which leaves Ms 0.21 V of Vds at ss_cold_low} 50 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=Mfb
L=20
W=60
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
C {devices/lab_pin.sym} 420 730 0 0 {name=l59 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 670 0 0 {name=l60 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 380 700 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 700 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {follower bias, 5 uA keeps the mirror loop well damped} 450 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=Rfb
W=0.5
L=66.7
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 670 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 730 0 0 {name=l64 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 780 700 0 0 {name=l65 sig_type=std_logic lab=vss}
T {a third of Rt1 at three times its current} 850 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=Rlink
W=1
L=1
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l66 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l67 sig_type=std_logic lab=xf}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l68 sig_type=std_logic lab=vss}
T {705 ohm sense link, carries no current; the stability bench opens it to break the mirror loop} 1250 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=Cc model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l69 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l70 sig_type=std_logic lab=vss}
T {0.12 pF makes xa the mirror loop's dominant pole: 72 deg at 18 MHz at tt, against 11 deg at 38 MHz without; costs about 5 deg of Gm phase at 1.6 MHz} 1650 740 0 0 0.15 0.15 {}
