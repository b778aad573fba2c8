csa_gain: open-loop gain of the csa against its output level
* =============================================================================
* csa_gain.sp  --  open-loop gain of the csa, input driven, DC sweeps
* =============================================================================
* The csa on its own bias cell, with the loop opened by driving in through a
* 1 GH inductor, which is a short for the DC sweeps. A coarse sweep finds the
* input that puts csa_out at 0.9 V, a finer one finds it again, and a fine
* sweep reads the gain and the output level where it falls to 1500.

.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

vdd     vdd    0    {vdd}
vss     vss    0    0
iref    vss    irn  10u
rref    irn    vss  10meg
viref   irn    ir   0
xbias   ir vbn vbp vbnc vbpc vbpc_lvt vref vdd vss bias

vgin    gsrc   0    0.55
lgin    gsrc   gin  1e9
xcsa    gin gout gout gout tpn vss vbn vbp vbnc vbpc vdd vss csa
* the tp_switch output the csa sees in the channel
ctp     tpn    vss  60f

.control
set failed = 0
dc vgin 0.35 0.8 0.005
let v_mid = -1e30
meas dc v_mid find v(gin) when v(gout)=0.9
if v_mid < -1e29
  echo "measurement v_mid failed"
  set failed = 1
  let v_mid = 0.5
end
* a 0.1 mV sweep over the 5 mV steps finds the crossing again
let lo = v_mid - 5e-3
let hi = v_mid + 5e-3
dc vgin $&lo $&hi 1e-4
meas dc v_mid find v(gin) when v(gout)=0.9
let lo = v_mid - 4e-4
let hi = v_mid + 4e-4
dc vgin $&lo $&hi 1e-5
let gain = -deriv(v(gout))
let gain_max = -1e30
let top = -1e30
meas dc gain_max max gain
meas dc top find v(gout) when gain=1500 cross=1
foreach name gain_max top
  if $name < -1e29
    echo "measurement $name failed"
    set failed = 1
  end
end
if $failed = 0
  echo "top_v = $&top"
  echo "gain_max = $&gain_max"
else
  echo "csa_gain failed"
end
.endc

.end
