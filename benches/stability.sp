* loop gains by Middlebrook's double injection at the CSA and shaper loops
* =============================================================================
* stability.sp  --  loop gain of every feedback loop
* =============================================================================
.option num_threads=1
.option rshunt=1e12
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
xbias irefs vbn vbp vbnc vbpc vref vdd 0 bias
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
xai1  a_shaper_int1 si1 si1 vref vbn vbp vdd 0 gain_stage
vp_shaper_int1 b_shaper_int1 a_shaper_int1 dc 0 ac 1
ip_shaper_int1 0 a_shaper_int1 dc 0 ac 0

xgi15 vref b_shaper_int15 a_shaper_int15 vbn vbp vdd 0 gm_cell
xbi15 a_shaper_int15 0 hi hi hi hi lo lo lo lo vref 0 cap_bank
xai15 a_shaper_int15 si15 si15 vref vbn vbp vdd 0 gain_stage
vp_shaper_int15 b_shaper_int15 a_shaper_int15 dc 0 ac 1
ip_shaper_int15 0 a_shaper_int15 dc 0 ac 0

* gain stage into the next gm_cell
xag   vref b_shaper_gain a_shaper_gain vref vbn vbp vdd 0 gain_stage
xgl   a_shaper_gain ng ng vbn vbp vdd 0 gm_cell
xbl   ng 0 hi lo lo lo lo lo lo lo vref 0 cap_bank
cwg   a_shaper_gain 0 10f
vp_shaper_gain b_shaper_gain a_shaper_gain dc 0 ac 1
ip_shaper_gain 0 a_shaper_gain dc 0 ac 0

* last gain stage into the follower and the 2 pF receiver
xa4   vref b_shaper_gain4 a_shaper_gain4 vref vbn vbp vdd 0 gain_stage
xf4   a_shaper_gain4 out4 vbp vdd 0 out_follower
cw4   a_shaper_gain4 0 10f
cl4   out4 0 2p
vp_shaper_gain4 b_shaper_gain4 a_shaper_gain4 dc 0 ac 1
ip_shaper_gain4 0 a_shaper_gain4 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set loops = ( csa_open1 csa_open15 csa_reset shaper_cr1 shaper_cr15 shaper_int1 shaper_int15 shaper_gain shaper_gain4 )

* voltage injection
ac dec 20 10k 10g
foreach loop $loops
  let tv_$loop = -v(a_$loop) / v(b_$loop)
end

* current injection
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
