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
L 4 80 -20 80 360 {}
L 4 80 360 -80 360 {}
L 4 -80 360 -80 -20 {}
T {@symname} -70 -45 0 0 0.25 0.25 {}
T {@name} 60 -45 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
T {in} -75 -7 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=fb dir=inout}
T {fb} -75 33 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=out dir=inout}
T {out} -75 73 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vref dir=inout}
T {vref} -75 113 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vbn dir=inout}
T {vbn} -75 153 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vbp dir=inout}
T {vbp} -75 193 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vbpc_lvt dir=inout}
T {vbpc_lvt} -75 233 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=vdd dir=inout}
T {vdd} -75 273 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vss dir=inout}
T {vss} -75 313 0 0 0.2 0.2 {}
