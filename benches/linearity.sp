* peak amplitude from 1500 to 9000 e- at code 2
* =============================================================================
* linearity.sp  --  peak amplitude against charge
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule: six charges 8 us apart after one reset
* -----------------------------------------------------------------------------
.param vdd_ramp = 0
.param unit     = {1500 * 1.602176634e-19}
.param release  = 4u
.param first    = 14u
.param spacing  = 8u
.csparam tq1 = {first + 5n}
.csparam spacing = {spacing}

* -----------------------------------------------------------------------------
* Stimulus: code 2
* -----------------------------------------------------------------------------
.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p

xq1 in 0 charge q={1*unit} t={first+0*spacing}
xq2 in 0 charge q={2*unit} t={first+1*spacing}
xq3 in 0 charge q={3*unit} t={first+2*spacing}
xq4 in 0 charge q={4*unit} t={first+3*spacing}
xq5 in 0 charge q={5*unit} t={first+4*spacing}
xq6 in 0 charge q={6*unit} t={first+5*spacing}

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
tran 5n 59u 0 20n
wrdata wave.txt v(out)
echo "" > schedule.txt
let k = 0
while k < 6
  let tq = tq1 + k * spacing
  let electrons = 1500 * (k + 1)
  echo "charge $&tq $&electrons 2" >> schedule.txt
  let k = k + 1
end
.endc
.end
