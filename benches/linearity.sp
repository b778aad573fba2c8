* peak amplitude from 1500 to 9000 e- at code 2
* =============================================================================
* linearity.sp  --  peak amplitude against charge
* =============================================================================
.option num_threads=1
.option rshunt=1e12

* -----------------------------------------------------------------------------
* Schedule: six charges 8 us apart after one reset
* -----------------------------------------------------------------------------
.param vdd_ramp = 0
.param unit     = {1500 * 1.602176634e-19 / 10n}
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

iq in 0 pwl(0 0
+ {first+0*spacing} 0 {first+0*spacing+0.5n} {1*unit} {first+0*spacing+9.5n} {1*unit} {first+0*spacing+10n} 0
+ {first+1*spacing} 0 {first+1*spacing+0.5n} {2*unit} {first+1*spacing+9.5n} {2*unit} {first+1*spacing+10n} 0
+ {first+2*spacing} 0 {first+2*spacing+0.5n} {3*unit} {first+2*spacing+9.5n} {3*unit} {first+2*spacing+10n} 0
+ {first+3*spacing} 0 {first+3*spacing+0.5n} {4*unit} {first+3*spacing+9.5n} {4*unit} {first+3*spacing+10n} 0
+ {first+4*spacing} 0 {first+4*spacing+0.5n} {5*unit} {first+4*spacing+9.5n} {5*unit} {first+4*spacing+10n} 0
+ {first+5*spacing} 0 {first+5*spacing+0.5n} {6*unit} {first+5*spacing+9.5n} {6*unit} {first+5*spacing+10n} 0)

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
