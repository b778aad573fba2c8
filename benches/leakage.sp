* reset switch off current with the CSA five steps above its baseline
* =============================================================================
* leakage.sp  --  reset switch off current
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule: reset, then 45000 e- lifts csa_out by five full-scale steps
* -----------------------------------------------------------------------------
.param vdd_ramp  = 0
.param electrons = 45000
.param release   = 4u
.param charge1   = 7u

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

* -----------------------------------------------------------------------------
* Copy held at the levels of the fifth step
* -----------------------------------------------------------------------------
* The drawn csa has no device names to probe, so a second channel with its
* loop open has in and ret held by sources at the levels that the first one
* reaches, and the source on in reads every DC current that the csa sends
* into in: the reset device's channel and junctions and the input's gate.
xhold inh outh irefh c0 c1 c2 c3 rsth tph vtph vtpl fbh reth csah vdd 0 channel_loop
xrh   irefh 0 reference
xdrh  rsth_a rsth vdrv 0 pin_driver
xdth  tph_a tph vdrv 0 pin_driver
vrsth rsth_a 0 0
vtph2 tph_a 0 {vdd}
vinh  inh 0 0.5
vreth reth 0 0.5
clh   outh 0 2p

.control
save v(xchannel.csa_out) v(in) v(xhold.rstg) v(inh) v(fbh) i(vinh)

* levels 4 us after the charge
tran 10n 12u 0 50n
foreach name base level vin
  let $name = -1e30
end
meas tran base find v(xchannel.csa_out) at=6.5u
meas tran level find v(xchannel.csa_out) at=11u
meas tran vin find v(in) at=11u
set failed = 0
foreach name base level vin
  if $name < -1e29
    echo "measurement $name failed"
    set failed = 1
  end
end
if $failed = 1
  quit 1
end

* the copy at those levels, reset open
let step = level - base
set step = "$&step"
alter vinh dc = $&vin
alter vreth dc = $&level
op
let gate_source = v(xhold.rstg) - v(inh)
let drain_source = v(fbh) - v(inh)
let off_pa = abs(i(vinh)) * 1e12
echo "csa_step_v = $step"
echo "gate_source_v = $&gate_source"
echo "drain_source_v = $&drain_source"
echo "reset_off_pa = $&off_pa"
.endc
.end
