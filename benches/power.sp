* idle power, supply current plus the reference current
* =============================================================================
* power.sp  --  idle power of the channel
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

.param vdd_ramp = 0
.param release  = 2u

* -----------------------------------------------------------------------------
* Stimulus: code 2, reset released, no charge
* -----------------------------------------------------------------------------
.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p

iq in 0 0
vrst rst_a 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vtp  tp_a  0 {vdd}
vc0  c0_a  0 0
vc1  c1_a  0 {vdd}
vc2  c2_a  0 0
vc3  c3_a  0 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(iref) i(v.xref.viref)
tran 10n 10u 0 50n
wrdata supply.txt v(vdd) i(vdd) v(iref) i(v.xref.viref)
.endc
.end
