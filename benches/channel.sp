* whole channel from a supply ramp, codes 1 and 15 with code changes
* =============================================================================
* channel.sp  --  main function from power-up
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* Each code change is made under rst. The charge after a change to code 1
* comes 5 us after rst falls. The one after the change to code 15 comes 35 us
* after, once the output has recovered from blank and the leakage's baseline
* shift has built up, so that the baseline is still over one peaking time
* before the charge. A stale plate would show there as a baseline tens of
* millivolts off. The code-15 test pulse waits
* 45 us, until the charge's tail has fallen under 0.1 % of its peak over the
* reader's 7.5 us baseline window.
.param vdd_ramp  = 10u
.param electrons = 9000
.param release1  = 20u
.param charge1   = 25u
.param pulse1    = 28u
.param reset2    = 30u
.param code2     = 31u
.param release2  = 32u
.param charge2   = 67u
.param pulse2    = 112u
.param reset3    = 137u
.param code3     = 138u
.param release3  = 139u
.param charge3   = 144u
.csparam events = {electrons}
.csparam tq1 = {charge1 + 5n}
.csparam tp1 = {pulse1}
.csparam tq2 = {charge2 + 5n}
.csparam tp2 = {pulse2}
.csparam tq3 = {charge3 + 5n}

* -----------------------------------------------------------------------------
* Stimulus: code 1, 15, then 1 again
* -----------------------------------------------------------------------------
.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p

xq1 in 0 charge q={electrons * 1.602176634e-19} t={charge1}
xq2 in 0 charge q={electrons * 1.602176634e-19} t={charge2}
xq3 in 0 charge q={electrons * 1.602176634e-19} t={charge3}

vrst rst_a 0 pwl(0 0 {vdd_ramp} {vdd} {release1} {vdd} {release1+1n} 0
+                {reset2} 0 {reset2+1n} {vdd} {release2} {vdd} {release2+1n} 0
+                {reset3} 0 {reset3+1n} {vdd} {release3} {vdd} {release3+1n} 0)
vtp  tp_a  0 pwl(0 0 {vdd_ramp} {vdd} {pulse1} {vdd} {pulse1+1n} 0
+                {reset2+1u} 0 {reset2+1u+1n} {vdd} {pulse2} {vdd} {pulse2+1n} 0
+                {reset3+1u} 0 {reset3+1u+1n} {vdd})
vc0  c0_a  0 pwl(0 0 {vdd_ramp} {vdd})
vc1  c1_a  0 pwl(0 0 {code2} 0 {code2+1n} {vdd} {code3} {vdd} {code3+1n} 0)
vc2  c2_a  0 pwl(0 0 {code2} 0 {code2+1n} {vdd} {code3} {vdd} {code3+1n} 0)
vc3  c3_a  0 pwl(0 0 {code2} 0 {code2+1n} {vdd} {code3} {vdd} {code3+1n} 0)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 10n 147u 0 20n uic
wrdata wave.txt v(out)
echo "charge $&tq1 $&events 1" > schedule.txt
echo "pulse $&tp1 $&events 1" >> schedule.txt
echo "charge $&tq2 $&events 15" >> schedule.txt
echo "pulse $&tp2 $&events 15" >> schedule.txt
echo "charge $&tq3 $&events 1" >> schedule.txt
.endc
.end
