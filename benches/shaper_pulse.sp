* shaper and output follower alone at code 1, 50 mV step on csa_out
* =============================================================================
* shaper_pulse.sp  --  peaking time of the shaper alone
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15
.include ../spice/shaper.sp
.include stimulus.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_step = 6u

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xref  iref 0 reference
xbias iref vbn vbp vbnc vbpc vbpc_lvt vref vdd 0 bias

* -----------------------------------------------------------------------------
* Code 1, rst and blank low, through kit buffers
* -----------------------------------------------------------------------------
vhigh high_a 0 {vdd}
xhigh high_a 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow  0      0 0 vdd vdd low  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Shaper from a 1 kohm source at the csa's resting level
* -----------------------------------------------------------------------------
* The source sits at vdd/4 plus 0.05 V, near csa_out's own resting level,
* and steps by 50 mV, a third of a 9000 e- step.
vstep step 0 pwl(0 {vdd/4 + 0.05} {t_step} {vdd/4 + 0.05} {t_step+1n} {vdd/4 + 0.10})
rstep step csa_out 1k
xshaper csa_out shaped high low low low low low vref vbn vbp vbpc_lvt vdd 0 shaper
xfollow shaped out vbp vdd 0 out_follower
cload   out 0 2p

.control
save v(out)
tran 5n 9u 0 10n
meas tran base avg v(out) from=5u to=5.99u
meas tran top max v(out) from=6u to=9u
meas tran t_top max_at v(out) from=6u to=9u
let amplitude = (top - base) * 1e3
let peaking = (t_top - 6u) * 1e6
echo "base_v = $&base"
echo "amplitude_mv = $&amplitude"
echo "tp_code1_us = $&peaking"
.endc
.end
