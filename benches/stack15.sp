* five 9000 e- steps 45 us apart before reset, code 15
* =============================================================================
* stack15.sp  --  five stacked steps at the slowest code
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* The first charge fires 35 us after release, where the code-15 baseline
* has settled, and each next one 45 us later. At 30 us the last pulse's
* tail still drifts by 2 % of a pulse at tt and 20 % at ff_hot_high over
* the reader's window; at 45 us it is under 0.3 % at 9.5 us of peaking.
* The sensor's 10 pA ramps csa_out over the whole 215 us.
.param vdd_ramp  = 0
.param electrons = 9000
.param release   = 4u
.param first     = 39u
.param spacing   = 45u
.csparam events = {electrons}
.csparam tq1 = {first + 5n}
.csparam spacing = {spacing}

* -----------------------------------------------------------------------------
* Stimulus: code 15
* -----------------------------------------------------------------------------
.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p

xq1 in 0 charge q={electrons * 1.602176634e-19} t={first+0*spacing}
xq2 in 0 charge q={electrons * 1.602176634e-19} t={first+1*spacing}
xq3 in 0 charge q={electrons * 1.602176634e-19} t={first+2*spacing}
xq4 in 0 charge q={electrons * 1.602176634e-19} t={first+3*spacing}
xq5 in 0 charge q={electrons * 1.602176634e-19} t={first+4*spacing}

vrst rst_a 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vtp  tp_a  0 {vdd}
vc0  c0_a  0 {vdd}
vc1  c1_a  0 {vdd}
vc2  c2_a  0 {vdd}
vc3  c3_a  0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 5n 241u 0 50n
wrdata wave.txt v(out)
echo "" > schedule.txt
let k = 0
while k < 5
  let tq = tq1 + k * spacing
  echo "charge $&tq $&events 15" >> schedule.txt
  let k = k + 1
end
.endc
.end
