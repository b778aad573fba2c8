* loop gains by Middlebrook's double injection at the CSA, shaper and local loops
* =============================================================================
* stability.sp  --  loop gain of every feedback loop
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15
.param vdd_ramp = 0
.csparam high = {vdd}

* Each loop is broken by a 0 V source vp_LOOP from its driven node a_LOOP to
* its return node b_LOOP, with a current source ip_LOOP into a_LOOP. The
* loops are independent circuits, so two AC runs serve all of them.

.include ../spice/channel.sp
.include stimulus.sp
.include trim.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd  vdd  0 {vdd}
vtph vtph 0 {tp_low + tp_step}
vtpl vtpl 0 {tp_low}
vhi  hi   0 {vdd}
vlo  lo   0 0

* -----------------------------------------------------------------------------
* CSA, reset open, codes 1 and 15, sensor, 1 GH return
* -----------------------------------------------------------------------------
xs1   in1 0 sensor
xr1   iref1 0 reference
xch1  in1 out1 iref1 hi lo lo lo lo hi vtph vtpl fb1 b_csa_open1 a_csa_open1 vdd 0 channel_loop
cl1   out1 0 2p
l1    fb1 in1 1e9
vp_csa_open1 b_csa_open1 a_csa_open1 dc 0 ac 1
ip_csa_open1 0 a_csa_open1 dc 0 ac 0

xs15  in15 0 sensor
xr15  iref15 0 reference
xch15 in15 out15 iref15 hi hi hi hi lo hi vtph vtpl fb15 b_csa_open15 a_csa_open15 vdd 0 channel_loop
cl15  out15 0 2p
l15   fb15 in15 1e9
vp_csa_open15 b_csa_open15 a_csa_open15 dc 0 ac 1
ip_csa_open15 0 a_csa_open15 dc 0 ac 0

* -----------------------------------------------------------------------------
* CSA, reset on and blank asserted
* -----------------------------------------------------------------------------
xsr   inr 0 sensor
xrr   irefr 0 reference
xchr  inr outr irefr hi lo lo lo hi hi vtph vtpl fbr b_csa_reset a_csa_reset vdd 0 channel_loop
clr   outr 0 2p
vp_csa_reset b_csa_reset a_csa_reset dc 0 ac 1
ip_csa_reset 0 a_csa_reset dc 0 ac 0

* -----------------------------------------------------------------------------
* Shaper loops on one bias block
* -----------------------------------------------------------------------------
xrs   irefs 0 reference
xbias irefs vbn vbp vbnc vbpc vbpc_lvt vref vdd 0 bias
vcsa  csa_dc 0 0.45

* CR section, gm_cell loop
xgcr1  vref b_shaper_cr1 a_shaper_cr1 vbn vbp vdd 0 gm_cell
xbcr1  a_shaper_cr1 csa_dc hi lo lo lo lo lo lo lo vref 0 cap_bank
vp_shaper_cr1 b_shaper_cr1 a_shaper_cr1 dc 0 ac 1
ip_shaper_cr1 0 a_shaper_cr1 dc 0 ac 0

xgcr15 vref b_shaper_cr15 a_shaper_cr15 vbn vbp vdd 0 gm_cell
xbcr15 a_shaper_cr15 csa_dc hi hi hi hi lo lo lo lo vref 0 cap_bank
vp_shaper_cr15 b_shaper_cr15 a_shaper_cr15 dc 0 ac 1
ip_shaper_cr15 0 a_shaper_cr15 dc 0 ac 0

* integrator, gm_cell loop, with its gain stage as load
xgi1  vref b_shaper_int1 a_shaper_int1 vbn vbp vdd 0 gm_cell
xbi1  a_shaper_int1 0 hi lo lo lo lo lo lo lo vref 0 cap_bank
xai1  a_shaper_int1 si1 si1 vref vbn vbp vbpc_lvt vdd 0 gain_stage
vp_shaper_int1 b_shaper_int1 a_shaper_int1 dc 0 ac 1
ip_shaper_int1 0 a_shaper_int1 dc 0 ac 0

xgi15 vref b_shaper_int15 a_shaper_int15 vbn vbp vdd 0 gm_cell
xbi15 a_shaper_int15 0 hi hi hi hi lo lo lo lo vref 0 cap_bank
xai15 a_shaper_int15 si15 si15 vref vbn vbp vbpc_lvt vdd 0 gain_stage
vp_shaper_int15 b_shaper_int15 a_shaper_int15 dc 0 ac 1
ip_shaper_int15 0 a_shaper_int15 dc 0 ac 0

* gain stage into the next gm_cell
xag   vref b_shaper_gain a_shaper_gain vref vbn vbp vbpc_lvt vdd 0 gain_stage
xgl   a_shaper_gain ng ng vbn vbp vdd 0 gm_cell
xbl   ng 0 hi lo lo lo lo lo lo lo vref 0 cap_bank
cwg   a_shaper_gain 0 10f
vp_shaper_gain b_shaper_gain a_shaper_gain dc 0 ac 1
ip_shaper_gain 0 a_shaper_gain dc 0 ac 0

* last gain stage into the follower and the 2 pF receiver
xa4   vref b_shaper_gain4 a_shaper_gain4 vref vbn vbp vbpc_lvt vdd 0 gain_stage
xf4   a_shaper_gain4 out4 vbp vdd 0 out_follower
cw4   a_shaper_gain4 0 10f
cl4   out4 0 2p
vp_shaper_gain4 b_shaper_gain4 a_shaper_gain4 dc 0 ac 1
ip_shaper_gain4 0 a_shaper_gain4 dc 0 ac 0

* -----------------------------------------------------------------------------
* Local loops, each across its 1 x 1 um sense link
* -----------------------------------------------------------------------------
* vp_LOOP sits across the link, from the driven side to the return side, and
* the control section opens the link's body so that vp_LOOP carries the whole
* loop. No link carries DC current, so the operating point is the channel's.

* vref amplifier, vref to vfb across R6 in bias, code 1, reset open
xsvref   in_vref 0 sensor
xrvref   iref_vref 0 reference
xchvref  in_vref out_vref iref_vref hi lo lo lo lo hi vtph vtpl fb_vref csa_vref csa_vref vdd 0 channel_loop
clvref   out_vref 0 2p
lvref    fb_vref in_vref 1e9
vp_local_vref xchvref.xbias.vfb xchvref.vref dc 0 ac 1
ip_local_vref 0 xchvref.vref dc 0 ac 0

* off-level shift, sha to shg across R2 in reset_ctrl, reset on
xsshift  in_shift 0 sensor
xrshift  iref_shift 0 reference
xchshift in_shift out_shift iref_shift hi lo lo lo hi hi vtph vtpl fb_shift csa_shift csa_shift vdd 0 channel_loop
clshift  out_shift 0 2p
vp_local_shift xchshift.xreset.shg xchshift.xreset.sha dc 0 ac 1
ip_local_shift 0 xchshift.xreset.sha dc 0 ac 0

* gm_cell mirror loops, xa to the follower gate xf across Rlink, in whole
* shaper sections on the bias block above
xmcr1    csa_dc ncr1 hi lo lo lo lo lo lo lo hi lo vref vbn vbp vdd 0 cr_section
vp_local_mirror_cr1 xmcr1.xgm.xf xmcr1.xgm.xa dc 0 ac 1
ip_local_mirror_cr1 0 xmcr1.xgm.xa dc 0 ac 0

xmcr15   csa_dc ncr15 hi hi hi hi lo lo lo lo hi lo vref vbn vbp vdd 0 cr_section
vp_local_mirror_cr15 xmcr15.xgm.xf xmcr15.xgm.xa dc 0 ac 1
ip_local_mirror_cr15 0 xmcr15.xgm.xa dc 0 ac 0

xmint1   vref nint1 sint1 hi lo lo lo vref vbn vbp vbpc_lvt vdd 0 rc_section
vp_local_mirror_int1 xmint1.xgm.xf xmint1.xgm.xa dc 0 ac 1
ip_local_mirror_int1 0 xmint1.xgm.xa dc 0 ac 0

xmint15  vref nint15 sint15 hi hi hi hi vref vbn vbp vbpc_lvt vdd 0 rc_section
vp_local_mirror_int15 xmint15.xgm.xf xmint15.xgm.xa dc 0 ac 1
ip_local_mirror_int15 0 xmint15.xgm.xa dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set loops = ( csa_open1 csa_open15 csa_reset shaper_cr1 shaper_cr15 shaper_int1 shaper_int15 shaper_gain shaper_gain4 )
set locals = ( local_vref local_shift local_mirror_cr1 local_mirror_cr15 local_mirror_int1 local_mirror_int15 )

* sense links open
alter r.xchvref.xbias.xr6.rbody resistance = 1e12
alter r.xchshift.xreset.xr2.rbody resistance = 1e12
alter r.xmcr1.xgm.xrlink.rbody resistance = 1e12
alter r.xmcr15.xgm.xrlink.rbody resistance = 1e12
alter r.xmint1.xgm.xrlink.rbody resistance = 1e12
alter r.xmint15.xgm.xrlink.rbody resistance = 1e12

* voltage injection
ac dec 20 10k 10g
foreach loop $loops
  let tv_$loop = -v(a_$loop) / v(b_$loop)
end
let tv_local_vref         = -v(xchvref.vref) / v(xchvref.xbias.vfb)
let tv_local_shift        = -v(xchshift.xreset.sha) / v(xchshift.xreset.shg)
let tv_local_mirror_cr1   = -v(xmcr1.xgm.xa) / v(xmcr1.xgm.xf)
let tv_local_mirror_cr15  = -v(xmcr15.xgm.xa) / v(xmcr15.xgm.xf)
let tv_local_mirror_int1  = -v(xmint1.xgm.xa) / v(xmint1.xgm.xf)
let tv_local_mirror_int15 = -v(xmint15.xgm.xa) / v(xmint15.xgm.xf)

* current injection
set loops = ( $loops $locals )
foreach loop $loops
  alter vp_$loop acmag = 0
  alter ip_$loop acmag = 1
end
ac dec 20 10k 10g
foreach loop $loops
  let ti = -(1 + i(vp_$loop)) / i(vp_$loop)
  let tv = ac1.tv_$loop
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(gain)
  let loop_im = imag(gain)
  set record = "loop_$loop"
  wrdata $record loop_re loop_im
end
.endc
.end
