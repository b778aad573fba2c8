* reset switch off current with the CSA five steps above its baseline
* =============================================================================
* leakage.sp  --  reset switch off current
* =============================================================================
.option num_threads=1
.option rshunt=1e12
* junction gmin well under the femtoamperes read here
.option gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule: reset, then 45000 e- lifts csa_out by five full-scale steps
* -----------------------------------------------------------------------------
.param vdd_ramp  = 0
.param electrons = 45000
.param ipulse    = {electrons * 1.602176634e-19 / 10n}
.param release   = 4u
.param charge1   = 7u

.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd 0 channel
cload    out 0 2p
iq in 0 pwl(0 0 {charge1} 0 {charge1+0.5n} {ipulse} {charge1+9.5n} {ipulse} {charge1+10n} 0)

vrst rst_a 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vtp  tp_a  0 {vdd}
vc0  c0_a  0 0
vc1  c1_a  0 {vdd}
vc2  c2_a  0 0
vc3  c3_a  0 0

.control
save v(xchannel.csa_out) v(in) v(xchannel.fb) v(xchannel.xloop.rstg)
+ @m.xchannel.xloop.xcsa.xm15.msky130_fd_pr__nfet_01v8[id]
+ @m.xchannel.xloop.xcsa.xm15.msky130_fd_pr__nfet_01v8[ibs]
tran 10n 12u 0 50n
* baseline before the charge, level and currents 4 us after it
meas tran base find v(xchannel.csa_out) at=6.5u
meas tran level find v(xchannel.csa_out) at=11u
meas tran vgs find v(xchannel.xloop.rstg) at=11u
meas tran vin find v(in) at=11u
meas tran vfb find v(xchannel.fb) at=11u
meas tran channel find @m.xchannel.xloop.xcsa.xm15.msky130_fd_pr__nfet_01v8[id] at=11u
meas tran junction find @m.xchannel.xloop.xcsa.xm15.msky130_fd_pr__nfet_01v8[ibs] at=11u
let step = level - base
let gate_source = vgs - vin
let drain_source = vfb - vin
* channel current into in, less the source junction's current out of it
let off_pa = abs(channel + junction) * 1e12
echo "csa_step_v = $&step"
echo "gate_source_v = $&gate_source"
echo "drain_source_v = $&drain_source"
echo "reset_off_pa = $&off_pa"
.endc
.end
