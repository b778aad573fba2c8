* bias currents and channel supply current after a supply ramp from zero
* =============================================================================
* startup.sp  --  start-up from a supply ramp
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15
.param vdd_ramp = 10u

.include trim.inc
.include harness.sp

* -----------------------------------------------------------------------------
* Channel held in reset through the ramp
* -----------------------------------------------------------------------------
xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p
iq in 0 0
vrst rst_a 0 pwl(0 0 {vdd_ramp} {vdd})
vtp  tp_a  0 pwl(0 0 {vdd_ramp} {vdd})
vc0  c0_a  0 pwl(0 0 {vdd_ramp} {vdd})
vc1  c1_a  0 0
vc2  c2_a  0 0
vc3  c3_a  0 0

* -----------------------------------------------------------------------------
* A second bias block with unit loads on every line
* -----------------------------------------------------------------------------
xref2  iref2 0 reference
xbias2 iref2 vbn vbp vbnc vbpc vbpc_lvt vref vdd 0 bias
vsn  vdd dn 0
xmn  dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsnc vdd dnc 0
xmnc dnc vbnc sn 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmns sn vbn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsp  dp 0 0
xmp  dp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vspc dpc 0 0
xmpc dpc vbpc sp vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmps sp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vspl dpl 0 0
xmpl dpl vbpc_lvt spl vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmpt spl vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
rvref vref 0 1meg

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vsn) i(vsnc) i(vsp) i(vspc) i(vspl) v(vref)
tran 20n 60u 0 100n uic
wrdata startup.txt i(vdd) i(vsn) i(vsnc) i(vsp) i(vspc) i(vspl) v(vref)
.endc
.end
