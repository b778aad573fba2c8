* charge gain at code 2, 4500 e-
* =============================================================================
* gain.sp  --  charge gain at 1 us peaking
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
.param vdd_ramp  = 0
.param electrons = 4500
.param release   = 4u
.param charge1   = 10u
.csparam events = {electrons}
.csparam tq1 = {charge1 + 5n}

* -----------------------------------------------------------------------------
* Stimulus: code 2
* -----------------------------------------------------------------------------
.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p

xq in 0 charge q={electrons * 1.602176634e-19} t={charge1}

vrst rst_a 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vtp  tp_a  0 {vdd}
vc0  c0_a  0 0
vc1  c1_a  0 {vdd}
vc2  c2_a  0 0
vc3  c3_a  0 0

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 5n 14u 0 20n
wrdata wave.txt v(out)
echo "charge $&tq1 $&events 2" > schedule.txt
.endc
.end
