* five 9000 e- steps 8 us apart before reset, code 2
* =============================================================================
* stack.sp  --  five stacked steps before reset
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
.param vdd_ramp  = 0
.param electrons = 9000
.param release   = 4u
.param first     = 10u
.param spacing   = 8u
.csparam events = {electrons}
.csparam tq1 = {first + 5n}
.csparam spacing = {spacing}

* -----------------------------------------------------------------------------
* Stimulus: code 2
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
vc0  c0_a  0 0
vc1  c1_a  0 {vdd}
vc2  c2_a  0 0
vc3  c3_a  0 0

.control
set wr_singlescale
set wr_vecnames

* gain-stage devices, by name and model
set stages  = ( 1 2 3 4 )
set devices = ( mt m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 )
set models  = ( pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8_lvt
+ nfet_01v8_lvt pfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt )

save v(out) v(xchannel.xloop.xshaper.s1) v(xchannel.xloop.xshaper.s2)
+ v(xchannel.xloop.xshaper.s3) v(xchannel.xloop.shaped)
foreach stage $stages
  let k = 1
  foreach device $devices
    set path = "@m.xchannel.xloop.xshaper.xrc{$stage}.xgain.x{$device}.msky130_fd_pr__$models[$&k]"
    save {$path}[vds] {$path}[vdsat]
    let k = k + 1
  end
end

tran 5n 47u 0 20n
wrdata wave.txt v(out)

* gain-stage saturation at the fifth peak
* Each stage is read where its own output peaks. The margin is |Vds| - Vdsat,
* so a negative figure is a device in triode.
let fifth = tq1 + 4 * spacing
let last = fifth + spacing - 100n
let worst = 1e3
let worst_stage = 0
set worst_device = none
foreach stage $stages
  if $stage = 4
    set node = "v(xchannel.xloop.shaped)"
  else
    set node = "v(xchannel.xloop.xshaper.s{$stage})"
  end
  meas tran stage_peak_time max_at $node from=$&fifth to=$&last
  let stage_worst = 1e3
  let k = 1
  foreach device $devices
    set path = "@m.xchannel.xloop.xshaper.xrc{$stage}.xgain.x{$device}.msky130_fd_pr__$models[$&k]"
    let margin_wave = abs({$path}[vds]) - {$path}[vdsat]
    meas tran device_margin find margin_wave at=$&stage_peak_time
    let stage_worst = min(stage_worst, device_margin)
    if device_margin < worst
      let worst = device_margin
      let worst_stage = $stage
      set worst_device = $device
    end
    let k = k + 1
  end
  let stage_mv = stage_worst * 1e3
  echo "gain_stage{$stage}_margin_mv = $&stage_mv"
end
let worst_mv = worst * 1e3
echo "gain_stage_margin_mv = $&worst_mv"
echo "gain_stage_margin_stage = $&worst_stage"
echo "gain_stage_margin_device: $worst_device"
echo "" > schedule.txt
let k = 0
while k < 5
  let tq = tq1 + k * spacing
  echo "charge $&tq $&events 2" >> schedule.txt
  let k = k + 1
end
.endc
.end
