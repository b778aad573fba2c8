front_end: csa, reset_ctrl and tp_switch on the real bias cell and CR section
* =============================================================================
* front_end.sp  --  front-end block bench, transient and loops
* =============================================================================

.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

.include ../stimulus.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -----------------------------------------------------------------------------
* supplies, bias and levels
* -----------------------------------------------------------------------------
vdd     vdd    0    {vdd}
vss     vss    0    0
* the CSA has its own supply source so its current can be read
vddcsa  vddc   0    {vdd}
* the loop copies are powered only for the AC runs
vddl    vddl   0    0
.csparam vdd_level = {vdd}

iref    vss    irn  10u
rref    irn    vss  10meg
viref   irn    ir   0
xbias   ir vbn vbp vbnc vbpc vbpc_lvt vref vdd vss bias

.param vtpl=0.1 vtph=0.9
vtph    vtph   0    {vtph}
vtpl    vtpl   0    {vtpl}

* -----------------------------------------------------------------------------
* logic drivers
* -----------------------------------------------------------------------------
.param t_rel=2u t_q1=7u t_tpf=11u t_tpr=15u t_q4=16u t_end=19.5u
vrsti   rsti   0    pwl(0 {vdd} {t_rel} {vdd} {t_rel+1n} 0)
xdrst   rsti vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
vtpi    tpi    0    pwl(0 {vdd} {t_tpf} {vdd} {t_tpf+1n} 0 {t_tpr} 0 {t_tpr+1n} {vdd})
xdtp    tpi vss vss vdd vdd tp sky130_fd_sc_hd__buf_2

* code 1, every line ORed with blank
xor0    vdd blank vss vss vdd vdd c0 sky130_fd_sc_hd__or2_1
xor1    vss blank vss vss vdd vdd c1 sky130_fd_sc_hd__or2_1
xor2    vss blank vss vss vdd vdd c2 sky130_fd_sc_hd__or2_1
xor3    vss blank vss vss vdd vdd c3 sky130_fd_sc_hd__or2_1

* -----------------------------------------------------------------------------
* sensor and charges
* -----------------------------------------------------------------------------
csens   in     vss  0.3p
ileak   in     vss  10p

* 9000 e- at t_q1, four times that at t_q4
xq1     in     vss  charge q={9000 * 1.602176634e-19} t={t_q1}
xq4     in     vss  charge q={36000 * 1.602176634e-19} t={t_q4}

* -----------------------------------------------------------------------------
* front end and CR section
* -----------------------------------------------------------------------------
xcsa    in fb csa_out csa_out tpn rstg vbn vbp vbnc vbpc vddc vss csa
xret    fb csa_out csa_out rstg pg vdd vss csa_return
xrc     rst rstg blank vbn vbp pg vdd vss reset_ctrl
xtp     tp rst vtph vtpl tpn vdd vss tp_switch

xbank   n0 csa_out c0 c1 c2 c3 blank blank blank blank vref vss cap_bank
xtrim   n0 csa_out vdd blank vref vss cr_trim
xgm     vref n0 n0 vbn vbp vdd vss gm_cell

* Cf replica, two units in series under a 1 V/us ramp
vramp   cra    0    pwl(0 0 1u 1)
xcr1    cra crm sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xcr2    crm crb sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vcrb    crb    0    0

* -----------------------------------------------------------------------------
* loop copies, each on its own bias cell
* -----------------------------------------------------------------------------
* Each loop is broken by vp_LOOP from csa_out (a_LOOP) to ret (b_LOOP) with a
* current source ip_LOOP into a_LOOP. Shared bias lines would couple the
* injected signals between copies, so every copy has its own bias cell and
* fb source gate pg; the reset gate of its own reset_ctrl is left unused.
.subckt fe_loop a b fb in rstg blank c0 c1 c2 c3 vtph vtpl vdd vss
iref    vss    irn  10u
rref    irn    vss  10meg
viref   irn    ir   0
xbias   ir vbn vbp vbnc vbpc vbpc_lvt vref vdd vss bias
csens   in     vss  0.3p
ileak   in     vss  10p
xcsa    in fb b a tpn rstg vbn vbp vbnc vbpc vdd vss csa
xret    fb b a rstg pg vdd vss csa_return
xrc     vss rstg_own blank_own vbn vbp pg vdd vss reset_ctrl
xtp     vdd vss vtph vtpl tpn vdd vss tp_switch
xbank   n0 load c0 c1 c2 c3 blank blank blank blank vref vss cap_bank
xtrim   n0 load vdd blank vref vss cr_trim
vload   a      load 0
xgm     vref n0 n0 vbn vbp vdd vss gm_cell
.ends fe_loop

* reset open, fb returned to in through 1 GH, codes 1 and 15
lopen1  fb_open1 in_open1  1e9
xopen1  a_open1 b_open1 fb_open1 in_open1 vss vss vddl vss vss vss vtph vtpl vddl vss fe_loop
vp_open1  b_open1  a_open1  dc 0 ac 1
ip_open1  0        a_open1  dc 0 ac 0

lopen15 fb_open15 in_open15 1e9
xopen15 a_open15 b_open15 fb_open15 in_open15 vss vss vddl vddl vddl vddl vtph vtpl vddl vss fe_loop
vp_open15 b_open15 a_open15 dc 0 ac 1
ip_open15 0        a_open15 dc 0 ac 0

* reset on, blank high, all 15 units on csa_out
xreset  a_reset b_reset fb_reset in_reset vddl vddl vddl vddl vddl vddl vtph vtpl vddl vss fe_loop
vp_reset  b_reset  a_reset  dc 0 ac 1
ip_reset  0        a_reset  dc 0 ac 0

* closed-loop output resistance at the code-15 load
lrout   fb_rout in_rout 1e9
xrout   a_rout b_rout fb_rout in_rout vss vss vddl vddl vddl vddl vtph vtpl vddl vss fe_loop
vp_rout   b_rout   a_rout   0
iz_rout   0        a_rout   dc 0 ac 1


* -----------------------------------------------------------------------------
* run and figures
* -----------------------------------------------------------------------------
.control
set failed = 0
save csa_out in rstg blank rst i(vcrb) i(vddcsa)
save a_open1 b_open1 a_open15 b_open15 a_reset b_reset a_rout i(vp_open1) i(vp_open15) i(vp_reset) i(v.xrout.vload)
save @m.xcsa.xm15.msky130_fd_pr__nfet_01v8[id] @m.xcsa.xm15.msky130_fd_pr__nfet_01v8[ibs]
tran 1n 19.5u 0 2n
let q_e = 9000

* a failed meas leaves its vector alone, so every one starts at a sentinel
foreach name base v_rel v_pre t_rst vg_off t_blank i_csa i_cf v_q1 v_q1b v_tp v_stack id_off ibs_off t_rstg_lo t10 t90 t_lo t_hi
  let $name = -1e30
end

* reset, release and blank
meas tran base      find v(csa_out) at=1.9u
meas tran v_rel     find v(csa_out) at=4.5u
meas tran v_pre     find v(csa_out) at=6.9u
meas tran t_rst     when v(rst)=0.9 fall=1
meas tran vg_off    find v(rstg) at=6u
meas tran t_blank   when v(blank)=0.9 fall=1
meas tran i_csa     avg i(vddcsa) from=6u to=6.9u
meas tran i_cf      find i(vcrb) at=0.5u

* charge step at code 1
meas tran v_q1      find v(csa_out) at=7.6u
meas tran v_q1b     find v(csa_out) at=10.5u

* test pulse and the fifth-step level
meas tran v_tp      find v(csa_out) at=13u
meas tran v_stack   find v(csa_out) at=19.4u
meas tran id_off    find @m.xcsa.xm15.msky130_fd_pr__nfet_01v8[id] at=19.4u
meas tran ibs_off   find @m.xcsa.xm15.msky130_fd_pr__nfet_01v8[ibs] at=19.4u

foreach name base v_rel v_pre t_rst vg_off t_blank i_csa i_cf v_q1 v_q1b v_tp v_stack id_off ibs_off
  if $name < -1e29
    echo "measurement $name failed"
    set failed = 1
  end
end

* leakage drift taken from the flat stretch before the charge
let drift     = (v_pre - v_rel) / 2.4u
let pedestal  = (v_rel - base - drift * 2.5u) / 1m
let v_final   = v_q1 - drift * 0.6u
let step      = v_final - v_pre
let step_mv   = step / 1m
* release ends 0.1 V above the settled off level
let lvl_rel   = vg_off + 0.1
meas tran t_rstg_lo when v(rstg)=$&lvl_rel fall=1
let lvl10     = v_pre + 0.1 * step
let lvl90     = v_pre + 0.9 * step
let lvl_lo    = v_final - 0.01 * step
let lvl_hi    = v_final + 0.01 * step
meas tran t10   when v(csa_out)=$&lvl10 rise=1 from=7u to=7.6u
meas tran t90   when v(csa_out)=$&lvl90 rise=1 from=7u to=7.6u
meas tran t_lo  when v(csa_out)=$&lvl_lo cross=last from=7u to=7.6u
meas tran t_hi  when v(csa_out)=$&lvl_hi cross=last from=7u to=7.6u
foreach name t_rstg_lo t10 t90 t_lo
  if $name < -1e29
    echo "measurement $name failed"
    set failed = 1
  end
end
let t_settle = t_lo
if t_hi > -1e29
  if t_hi > t_lo
    let t_settle = t_hi
  end
end
let rise_ns    = (t90 - t10) / 1n
let settle_ns  = (t_settle - 7u) / 1n
let step_tp    = (v_tp - v_q1b - drift * 2.5u) / 1m
let tp_e       = q_e * step_tp / step_mv
let cf_ff      = abs(i_cf) / 1e6 / 1f
let release_ns = (t_rstg_lo - t_rst) / 1n
let blank_us   = (t_blank - t_rst) / 1u
let stack_mv   = (v_stack - base) / 1m
let ioff_pa    = (abs(id_off) + abs(ibs_off)) / 1p
let supply_ua  = abs(i_csa) / 1u
if $failed = 0
  echo "baseline_v = $&base"
  echo "pedestal_mv = $&pedestal"
  echo "step_mv = $&step_mv"
  echo "rise_10_90_ns = $&rise_ns"
  echo "settle_1pct_ns = $&settle_ns"
  echo "blank_us = $&blank_us"
  echo "release_ns = $&release_ns"
  echo "rstg_off_v = $&vg_off"
  echo "reset_off_pa = $&ioff_pa"
  echo "tp_electrons = $&tp_e"
  echo "csa_supply_ua = $&supply_ua"
  echo "cf_ff = $&cf_ff"
  echo "stack_above_base_mv = $&stack_mv"
end

* loop gains, voltage then current injection
alter vddl dc = $&vdd_level
ac dec 40 100k 3g
foreach loop open1 open15 reset
  let tv_$loop = -v(a_$loop) / v(b_$loop)
end
let zout = v(a_rout) / (1 - i(v.xrout.vload))
let zout_mag = abs(zout)
let rout = -1e30
meas ac rout find zout_mag at=300k
if rout < -1e29
  echo "measurement rout failed"
  set failed = 1
else
  let rout_k = rout / 1k
  set rout_text = $&rout_k
end
foreach loop open1 open15 reset
  alter vp_$loop acmag = 0
  alter ip_$loop acmag = 1
end
ac dec 40 100k 3g
foreach name fc_open1 pm_open1 fc_open15 pm_open15 fc_reset pm_reset
  let $name = -1e30
end
foreach loop open1 open15 reset
  let ti = -(1 + i(vp_$loop)) / i(vp_$loop)
  let tv = ac1.tv_$loop
  let t_$loop = (tv * ti - 1) / (tv + ti + 2)
  let mag_$loop = db(t_$loop)
  let ph_$loop = 180 + 180 / pi * cph(t_$loop)
  meas ac fc_$loop when mag_$loop=0 fall=1
  meas ac pm_$loop find ph_$loop when mag_$loop=0 fall=1
end
foreach name fc_open1 pm_open1 fc_open15 pm_open15 fc_reset pm_reset
  if $name < -1e29
    echo "measurement $name failed"
    set failed = 1
  end
end
let pm_open = pm_open1
if pm_open15 < pm_open1
  let pm_open = pm_open15
end
let fc_open_mhz = fc_open1 / 1meg
let fc_reset_mhz = fc_reset / 1meg
set pm_open_text = $&pm_open
set fc_open_text = $&fc_open_mhz
set pm_reset_text = $&pm_reset
set fc_reset_text = $&fc_reset_mhz

if $failed = 0
  echo "rout_kohm = $rout_text"
  echo "csa_pm_open_deg = $pm_open_text"
  echo "csa_fc_open_mhz = $fc_open_text"
  echo "csa_pm_reset_deg = $pm_reset_text"
  echo "csa_fc_reset_mhz = $fc_reset_text"
else
  echo "front_end failed"
end
.endc

.end
