v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -72.5 -97.5 -67.5 {name=in dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=fb dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=ret dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=csa_out dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tpn dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rstg dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=vbn dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vbp dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vbnc dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=vbpc dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
L 4 -100 -70 -80 -70 {}
T {in} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {fb} -75 -56 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {ret} 75 -16 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {csa_out} 75 -76 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {tpn} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {rstg} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {vbn} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vbp} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {vbnc} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {vbpc} -75 64 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {vdd} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {vss} 75 -36 0 1 0.2 0.2 {}
