v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -32.5 -97.5 -27.5 {name=fb dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ret dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=csa_out dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=rstg dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=pg dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {fb} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {ret} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {csa_out} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {rstg} -75 24 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {vdd} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {vss} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {pg} 75 4 0 1 0.2 0.2 {}
