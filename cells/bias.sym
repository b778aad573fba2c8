v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 360 {}
L 4 100 360 -100 360 {}
L 4 -100 360 -100 -20 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=inout}
T {iref} -95 -8 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=inout}
T {vbn} -95 32 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbp dir=inout}
T {vbp} -95 72 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vbnc dir=inout}
T {vbnc} -95 112 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vbpc dir=inout}
T {vbpc} -95 152 0 0 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=vbpc_lvt dir=inout}
T {vbpc_lvt} -95 192 0 0 0.2 0.2 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=vref dir=inout}
T {vref} -95 232 0 0 0.2 0.2 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=vdd dir=inout}
T {vdd} -95 272 0 0 0.2 0.2 {}
L 7 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=vss dir=inout}
T {vss} -95 312 0 0 0.2 0.2 {}
T {@symname} -100 -45 0 0 0.25 0.25 {}
T {@name} -100 365 0 0 0.2 0.2 {}
