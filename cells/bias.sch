v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vbnc}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vbpc_lvt}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 10 uA at W = 1 um per uA} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {100 kohm, filters reference noise with the vbn gate load} 480 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M2 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 2 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 30 2 0 {name=l10 sig_type=std_logic lab=np1}
C {devices/lab_pin.sym} 860 0 2 0 {name=l11 sig_type=std_logic lab=vss}
T {three W = 10 in series, 3.3 uA, same width bin as M1} 900 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M3 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 2 0 {name=l12 sig_type=std_logic lab=np1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 30 2 0 {name=l14 sig_type=std_logic lab=np2}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l15 sig_type=std_logic lab=vss}
T {series element of the vbp sink} 1320 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M4 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l16 sig_type=std_logic lab=np2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 290 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 2 0 {name=l19 sig_type=std_logic lab=vss}
T {series element of the vbp sink} 60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M5 L=4 W=5.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 290 2 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 400 260 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 260 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {vbp diode, width trimmed for 10 uA in a W = 20 unit} 480 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 290 2 0 {name=l25 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 820 260 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 260 2 0 {name=l27 sig_type=std_logic lab=vdd}
T {about 1.1 uA into the vbnc diode} 900 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=M7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l28 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l29 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1280 290 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 260 2 0 {name=l31 sig_type=std_logic lab=vss}
T {W/L 1/19, about 0.3 V across the vbn unit under a cascode} 1320 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 2 0 {name=l32 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 520 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 550 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 2 0 {name=l35 sig_type=std_logic lab=vss}
T {about 0.9 uA out of the vbpc diode} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=M9 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 550 2 0 {name=l37 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 400 520 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 440 520 2 0 {name=l39 sig_type=std_logic lab=vdd}
T {W/L 1/19, 0.28 to 0.45 V across the vbp unit under a cascode} 480 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=M10 L=4 W=6.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 550 2 0 {name=l41 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 820 520 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 520 2 0 {name=l43 sig_type=std_logic lab=vdd}
T {twice a gm_cell tail, 6.1 um trims the vbp unit to the vbn-derived tail} 900 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 2 0 {name=l50 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 420 810 2 0 {name=l51 sig_type=std_logic lab=vss}
T {about 2 pF, filters the replica node} 480 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M11 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 750 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 810 2 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 780 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 780 2 0 {name=l55 sig_type=std_logic lab=vdd}
T {buffer tail, 4 uA} 900 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 780 0 0 {name=M12 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 2 0 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 810 2 0 {name=l57 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l58 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1280 780 2 0 {name=l59 sig_type=std_logic lab=tail}
T {lvt pair in weak inversion, inputs 0.33 to 0.75 V} 1320 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R6 W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l60 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l61 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l62 sig_type=std_logic lab=vss}
T {700 ohm sense link, loop probe point of the stability bench} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1040 0 0 {name=M13 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 2 0 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 1070 2 0 {name=l64 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l65 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 440 1040 2 0 {name=l66 sig_type=std_logic lab=tail}
T {pair half, gm 36 uS at 2 uA} 480 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1040 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 2 0 {name=l67 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l68 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 860 1070 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1040 2 0 {name=l70 sig_type=std_logic lab=vss}
T {lvt mirror keeps the pair out of triode at ff_hot} 900 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1040 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 2 0 {name=l71 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l72 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1280 1070 2 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1040 2 0 {name=l74 sig_type=std_logic lab=vss}
T {mirror half, same density as M16} 1320 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R4 W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l75 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l76 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l77 sig_type=std_logic lab=vss}
T {1 Mohm, sets the first-stage gain near 10 and its pole} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1300 0 0 {name=M16 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 2 0 {name=l78 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l79 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 1330 2 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1300 2 0 {name=l81 sig_type=std_logic lab=vss}
T {output sink, 8 uA, four times M15} 480 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=M17 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1330 2 0 {name=l83 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 1300 2 0 {name=l85 sig_type=std_logic lab=vdd}
T {output source, 8 uA} 900 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1300 0 0 {name=R5 W=2 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l86 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l87 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l88 sig_type=std_logic lab=vss}
T {430 ohm in series with C2, zero near 15 MHz for phase margin} 1320 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=14 spiceprefix=X}
C {devices/lab_pin.sym} 0 1530 2 0 {name=l89 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 0 1590 2 0 {name=l90 sig_type=std_logic lab=vss}
T {25 pF decoupling, dominant pole and low impedance at 10 MHz} 60 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1560 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1590 2 0 {name=l92 sig_type=std_logic lab=sk}
T {start-up kick, couples the supply ramp onto sk} 480 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1530 2 0 {name=l93 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 1590 2 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1560 2 0 {name=l96 sig_type=std_logic lab=vss}
T {clears sk once vbn is up, no static current} 900 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=M19 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l98 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 1280 1590 2 0 {name=l99 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1280 1560 2 0 {name=l100 sig_type=std_logic lab=vss}
T {start-up injector into the reference diode} 1320 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M20 L=4 W=9.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 2 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1850 2 0 {name=l202 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l203 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1820 2 0 {name=l204 sig_type=std_logic lab=vdd}
T {5 uA follower bias of the replica, as Mfb, so M22 runs at the density of Mf} 60 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1820 0 0 {name=M21 L=5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1790 2 0 {name=l205 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 440 1850 2 0 {name=l206 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l207 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 440 1820 2 0 {name=l208 sig_type=std_logic lab=vss}
T {replica of the gm_cell mirror input, twice Mnd} 480 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 1820 0 0 {name=R7 W=0.5 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1790 0 0 {name=l209 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 840 1850 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l211 sig_type=std_logic lab=vss}
T {half of Rnd, the same 0.2 V drop} 900 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1820 0 0 {name=M22 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1790 2 0 {name=l212 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1280 1850 2 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 1820 0 0 {name=l214 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1280 1820 2 0 {name=l215 sig_type=std_logic lab=nr}
T {replica of the gm_cell follower, as Mf at the same current; vt lands where each gm_cell holds xa} 1320 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M23 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 2 0 {name=l216 sig_type=std_logic lab=vbpc_lvt}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l217 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 2110 2 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2080 2 0 {name=l219 sig_type=std_logic lab=vss}
T {about 0.45 uA out of the vbpc_lvt stack, half the vbpc sink to keep the channel under 0.9 mW} 60 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2080 0 0 {name=M24 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2050 2 0 {name=l220 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2110 2 0 {name=l221 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l222 sig_type=std_logic lab=vbpc_lvt}
C {devices/lab_pin.sym} 440 2080 2 0 {name=l223 sig_type=std_logic lab=vdd}
T {in triode, drops a vbp unit's Vdsat plus 60 to 100 mV; at 0.42 um wide it follows that Vdsat over temperature better than a wider device} 480 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2080 0 0 {name=M25 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 2050 2 0 {name=l224 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 860 2110 2 0 {name=l225 sig_type=std_logic lab=vbpc_lvt}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l226 sig_type=std_logic lab=vbpc_lvt}
C {devices/lab_pin.sym} 860 2080 2 0 {name=l227 sig_type=std_logic lab=vdd}
T {density and well bias of the gain-stage cascodes, which copy the drop of M24 onto their sources} 900 2120 0 0 0.15 0.15 {}
