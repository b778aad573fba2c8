* five 9000 e- steps at csa_out, charge amplifier alone, and the shift loop
* =============================================================================
* csa.sp  --  charge amplifier alone, stacked steps and shift loop
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule: release, then five charges 4 us apart
* -----------------------------------------------------------------------------
.param electrons = 9000
.param release   = 3u
.param first     = 8u
.param spacing   = 4u
.csparam release = {release}
.csparam first   = {first}
.csparam spacing = {spacing}
.csparam charge  = {electrons * 1.602176634e-19}

.include trim.inc
.include stimulus.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd  vdd  0 {vdd}
vtph vtph 0 {tp_low + tp_step}
vtpl vtpl 0 {tp_low}

xsensor in 0 sensor
xref    iref 0 reference

* -----------------------------------------------------------------------------
* Front end as in the channel
* -----------------------------------------------------------------------------
xbias   iref vbn vbp vbnc vbpc vbpc_lvt vref vdd 0 bias
xcsa    in fb csa_out csa_out tpn rstg vbn vbp vbnc vbpc vdd 0 csa
xreturn fb csa_out csa_out rstg pg vdd 0 csa_return
xreset  rst rstg blank vbn vbp pg vdd 0 reset_ctrl
xtp     vdd rst vtph vtpl tpn vdd 0 tp_switch

* CR groups at code 2 and the trim group, parked while rst or blank is high
xhold rst blank 0 0 vdd vdd hold sky130_fd_sc_hd__nor2_1
xpark hold 0 0 vdd vdd park sky130_fd_sc_hd__inv_1
xbank node csa_out 0 hold 0 0 park park park park vref 0 cap_bank
xtrim node csa_out hold park vref 0 cr_trim
xgm   vref node node vbn vbp vdd 0 gm_cell

* wire loads between blocks; the drawn csa brings its own
cw_fb      fb      0 5f
cw_pg      pg      0 10f
cw_rstg    rstg    0 10f
cw_blank   blank   0 50f
cw_node    node    0 2f
cw_vref    vref    0 100f
cw_vbn     vbn     0 100f
cw_vbp     vbp     0 100f
cw_vbnc    vbnc    0 50f
cw_vbpc    vbpc    0 50f

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
xdrst rst_a rst vdd 0 pin_driver
vrst  rst_a 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)

xq1 in 0 charge q={electrons * 1.602176634e-19} t={first+0*spacing}
xq2 in 0 charge q={electrons * 1.602176634e-19} t={first+1*spacing}
xq3 in 0 charge q={electrons * 1.602176634e-19} t={first+2*spacing}
xq4 in 0 charge q={electrons * 1.602176634e-19} t={first+3*spacing}
xq5 in 0 charge q={electrons * 1.602176634e-19} t={first+4*spacing}

* -----------------------------------------------------------------------------
* Shift loop probe
* -----------------------------------------------------------------------------
* vp_shift sits across the sense link R2 inside reset_ctrl, from the
* amplifier output sha (driven side) to the follower gate shg (return side);
* the loop run opens R2 so that vp_shift carries the whole loop.
vp_shift xreset.shg xreset.sha dc 0 ac 0
ip_shift 0 xreset.sha dc 0 ac 0

.control
set failed = 0
save csa_out fb in rstg i(vp_shift) xreset.sha xreset.shg @m.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let t_stop = first + 4 * spacing + 3u
tran 2n $&t_stop 0 5n

* a failed meas leaves its vector alone, so every one starts at a sentinel
foreach name base v_rel v_pre i_base v_top fb_top i_top
  let $name = -1e30
end

* baseline in reset, and the level the stack starts from
let t_base = release - 0.1u
let t_pre  = first - 50n
meas tran base   find v(csa_out) at=$&t_base
meas tran v_pre  find v(csa_out) at=$&t_pre
meas tran i_base find @m.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[id] at=$&t_pre

* steps: settled level 1.5 us after each charge less the level 50 ns before,
* less the leakage ramp taken from the 1.5 us ahead of the charge
* leakage: each ramp over the step before it, times the step's charge, so
* that Cf and the loop's finite gain drop out
let steps = vector(5)
let leak  = vector(4)
let k = 0
while k < 5
  let tq  = first + k * spacing
  let ta  = tq - 1.55u
  let tb  = tq - 50n
  let tc  = tq + 1.5u
  let va = -1e30
  let vb = -1e30
  let vc = -1e30
  meas tran va find v(csa_out) at=$&ta
  meas tran vb find v(csa_out) at=$&tb
  meas tran vc find v(csa_out) at=$&tc
  foreach name va vb vc
    if $name < -1e29
      echo "measurement $name failed at step $&k"
      set failed = 1
    end
  end
  let slope = (vb - va) / 1.5u
  let steps[k] = vc - vb - slope * 1.55u
  if k > 0
    let leak[k-1] = slope * charge / steps[k-1]
  end
  let k = k + 1
end

* top of the stack and the fb source there
let t_top = first + 4 * spacing + 1.5u
meas tran v_top  find v(csa_out) at=$&t_top
meas tran fb_top find v(fb) at=$&t_top
meas tran i_top  find @m.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[id] at=$&t_top

* pedestal: level before the first charge, ramp taken back to the release
let t_rel_a = first - 2.05u
meas tran v_rel find v(csa_out) at=$&t_rel_a
foreach name base v_rel v_pre i_base v_top fb_top i_top
  if $name < -1e29
    echo "measurement $name failed"
    set failed = 1
  end
end
let ramp     = (v_pre - v_rel) / 2u
let pedestal = (v_pre - base - ramp * (first - 50n - release)) / 1m

let step1_mv = steps[0] / 1m
let step5_mv = steps[4] / 1m
let ratio    = 100 * (steps[4] / steps[0] - 1)
let loss     = 100 * (1 - abs(i_top) / abs(i_base))
let i_fb_ua  = abs(i_base) / 1u
let ramp_mv_us = ramp / 1k
let leak_pa  = mean(leak) / 1p
if $failed = 0
  echo "baseline_v = $&base"
  echo "pedestal_mv = $&pedestal"
  echo "ramp_mv_per_us = $&ramp_mv_us"
  echo "leakage_pa = $&leak_pa"
  echo "step1_mv = $&step1_mv"
  echo "step5_mv = $&step5_mv"
  echo "last_to_first_pct = $&ratio"
  echo "top_v = $&v_top"
  echo "fb_top_v = $&fb_top"
  echo "fb_current_ua = $&i_fb_ua"
  echo "fb_current_loss_pct = $&loss"
end

* shift loop gain by double injection, reset on
alter r.xreset.xr2.rbody resistance = 1e12
alter vp_shift acmag = 1
ac dec 40 1k 1g
let tv = -v(xreset.sha) / v(xreset.shg)
alter vp_shift acmag = 0
alter ip_shift acmag = 1
ac dec 40 1k 1g
let ti = -(1 + i(vp_shift)) / i(vp_shift)
let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(gain)
let ph = 180 + 180 / pi * cph(gain)
let fc = -1e30
let pm = -1e30
let g0 = mag[0]
meas ac fc when mag=0 fall=1
meas ac pm find ph when mag=0 fall=1
if fc < -1e29
  echo "measurement fc failed"
  set failed = 1
end
if pm < -1e29
  echo "measurement pm failed"
  set failed = 1
end
let fc_mhz = fc / 1meg
if $failed = 0
  echo "shift_loop_dc_db = $&g0"
  echo "shift_fc_mhz = $&fc_mhz"
  echo "shift_pm_deg = $&pm"
else
  echo "csa failed"
end
.endc
.end
