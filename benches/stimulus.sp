* =============================================================================
* stimulus.sp  --  sensor, reference and pin drivers of the benches
* =============================================================================

* 1.8 V logic pin through a kit buffer, so edges and drive are real
.subckt pin_driver a y vdd vss
xbuf a vss vss vdd vdd y sky130_fd_sc_hd__buf_2
.ends pin_driver

* Detector charge: electrons into the node a from b, a 10 ns pulse at t
* with 0.5 ns edges. A trapezoid holds its flat top plus half of each edge,
* so the current is q over 9.5 ns and the area is exactly q.
.subckt charge a b q=0 t=0
.param edge  = 0.5n
.param width = 10n
.param amps  = {q / (width - edge)}
iq a b pwl(0 0 {t} 0 {t+edge} {amps} {t+width-edge} {amps} {t+width} 0)
.ends charge

* 0.3 pF pixel with 10 pA of leakage, electrons into the input
.subckt sensor in vss
csensor in vss 0.3p
ileak   in vss 10p
.ends sensor

* 10 uA reference pushed into iref, 10 Mohm output resistance
.subckt reference iref vss
iref  vss node 10u
rout  node vss 10meg
viref node iref 0
.ends reference
