* peaking time at codes 1 and 15, 4500 e- each
* =============================================================================
* peaking.sp  --  peaking time at codes 1 and 15
* =============================================================================
.option num_threads=1
.option rshunt=1e12

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
.param vdd_ramp  = 0
.param electrons = 4500
.param charge    = {electrons * 1.602176634e-19}
.param ipulse    = {charge / 10n}
.param release1  = 4u
.param charge1   = 9u
.param reset2    = 14u
.param code2     = 15u
.param release2  = 17u
.param charge2   = 37u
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

iq in 0 pwl(0 0 {charge1} 0 {charge1+0.5n} {ipulse} {charge1+9.5n} {ipulse} {charge1+10n} 0
+           {charge2} 0 {charge2+0.5n} {ipulse} {charge2+9.5n} {ipulse} {charge2+10n} 0)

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
tran 5n 57u 0 20n
wrdata wave.txt v(out)
echo "charge $&tq1 $&events 1" > schedule.txt
echo "charge $&tq2 $&events 15" >> schedule.txt
.endc
.end
