* peaking time at codes 1 and 15, 4500 e- each
* =============================================================================
* peaking.sp  --  peaking time at codes 1 and 15
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
.param vdd_ramp  = 0
.param electrons = 4500
.param release1  = 4u
.param charge1   = 9u
.param reset2    = 14u
.param code2     = 15u
.param release2  = 17u
.param charge2   = 52u
.csparam events = {electrons}
.csparam tq1 = {charge1 + 5n}
.csparam tq2 = {charge2 + 5n}

* -----------------------------------------------------------------------------
* Stimulus: code 1, then code 15 set while rst is high
* -----------------------------------------------------------------------------
.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p

xq1 in 0 charge q={electrons * 1.602176634e-19} t={charge1}
xq2 in 0 charge q={electrons * 1.602176634e-19} t={charge2}

vrst rst_a 0 pwl(0 {vdd} {release1} {vdd} {release1+1n} 0 {reset2} 0 {reset2+1n} {vdd}
+                {release2} {vdd} {release2+1n} 0)
vtp  tp_a  0 {vdd}
vc0  c0_a  0 {vdd}
vc1  c1_a  0 pwl(0 0 {code2} 0 {code2+1n} {vdd})
vc2  c2_a  0 pwl(0 0 {code2} 0 {code2+1n} {vdd})
vc3  c3_a  0 pwl(0 0 {code2} 0 {code2+1n} {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 5n 72u 0 20n
wrdata wave.txt v(out)
echo "charge $&tq1 $&events 1" > schedule.txt
echo "charge $&tq2 $&events 15" >> schedule.txt
.endc
.end
