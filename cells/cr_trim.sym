v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -20 {}
T {@symname} -70 -45 0 0 0.25 0.25 {}
T {@name} 60 -45 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=node dir=inout}
T {node} -75 -7 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bot dir=inout}
T {bot} -75 33 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=s dir=inout}
T {s} -75 73 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p dir=inout}
T {p} -75 113 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vref dir=inout}
T {vref} -75 153 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout}
T {vss} -75 193 0 0 0.2 0.2 {}
