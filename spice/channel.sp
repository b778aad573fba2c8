* =============================================================================
* channel.sp  --  one spectroscopy channel, CSA to output follower
* =============================================================================

.include shaper.sp

* -----------------------------------------------------------------------------
* Channel with the CSA feedback node apart, for loop and noise benches
* -----------------------------------------------------------------------------
* ret is the return side of Cf and of the reset path, joined to csa_out in
* the channel; fb is the reset switch's drain, held above ret by the shift
* current through R in csa_return.
.subckt channel_loop in out iref c0 c1 c2 c3 rst tp vtph vtpl fb ret csa_out vdd vss
xbias   iref vbn vbp vbnc vbpc vbpc_lvt vref vdd vss bias
xcsa    in fb ret csa_out tpn rstg vbn vbp vbnc vbpc vdd vss csa
xreturn fb ret csa_out rstg pg vdd vss csa_return
xreset  rst rstg blank vbn vbp pg vdd vss reset_ctrl
xtp     tp rst vtph vtpl tpn vdd vss tp_switch
xshaper csa_out shaped c0 c1 c2 c3 rst blank vref vbn vbp vbpc_lvt vdd vss shaper
xfollow shaped out vbp vdd vss out_follower

* wire loads between blocks; the drawn csa brings its own
cw_fb       fb       vss 5f
cw_pg       pg       vss 10f
cw_rstg     rstg     vss 10f
cw_blank    blank    vss 50f
cw_shaped   shaped   vss 10f
cw_out      out      vss 50f
cw_vref     vref     vss 100f
cw_vbn      vbn      vss 100f
cw_vbp      vbp      vss 100f
cw_vbnc     vbnc     vss 50f
cw_vbpc     vbpc     vss 50f
cw_vbpc_lvt vbpc_lvt vss 50f
.ends channel_loop

* -----------------------------------------------------------------------------
* Channel
* -----------------------------------------------------------------------------
.subckt channel in out iref c0 c1 c2 c3 rst tp vtph vtpl vdd vss
xloop in out iref c0 c1 c2 c3 rst tp vtph vtpl fb csa_out csa_out vdd vss channel_loop
.ends channel
