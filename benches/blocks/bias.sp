bias block testbench
* =============================================================================
* bias.sp  --  bias lines, vref, start-up and vref loop margin
* =============================================================================
.option num_threads=1

* -----------------------------------------------------------------------------
* supply ramp and reference
* -----------------------------------------------------------------------------
vdd   vdd  0    dc {vdd} pwl(0 0 10u {vdd})
emid  mid  0    vdd 0 0.5
iref  0    iref 10u
rref  iref 0    10meg

xbias iref vbn vbp vbnc vbpc vbpc_lvt vref vdd 0 bias

* -----------------------------------------------------------------------------
* unit loads, drains held at mid-supply
* -----------------------------------------------------------------------------
xun   dn   vbn      0    0   sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vln   mid  dn       0
xup   dp   vbp      vdd  vdd sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vlp   dp   mid      0
xunb  nb   vbn      0    0   sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xunc  dnc  vbnc     nb   0   sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vlnc  mid  dnc      0
xupb  pb   vbp      vdd  vdd sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xupc  dpc  vbpc     pb   vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vlpc  dpc  mid      0
xupl  pl   vbp      vdd  vdd sky130_fd_pr__pfet_01v8 L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xucl  dpl  vbpc_lvt pl   vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
vlpl  dpl  mid      0

* gate load of the channel's mirrors and the shaper's vref inputs
cvbn      vbn      0    3p
cvbp      vbp      vdd  3p
cvbnc     vbnc     0    1p
cvbpc     vbpc     vdd  1p
cvbpc_lvt vbpc_lvt vdd  1.5p
cvref     vref     0    1p

* -----------------------------------------------------------------------------
* vref probes: current injection for impedance, series source for Tian's method
* -----------------------------------------------------------------------------
* vinj sits across the 700 ohm sense link R6 inside the cell, so it shorts that
* link until the loop run opens R6.
iinj  0       vref      dc 0 ac 0
vinj  xbias.vfb vref    dc 0 ac 0

.control
set wr_singlescale
save time i(vln) i(vlp) i(vlnc) i(vlpc) i(vlpl) i(vdd) v(vref) v(iref) i(vinj)

* start-up from the supply ramp
tran 10n 40u 0 50n uic
let n     = length(time)
let idx   = vector(n)
let final = vector(6)
let last  = vector(6)
let k = 0
foreach sig i(vln) i(vlp) i(vlnc) i(vlpc) v(vref) i(vlpl)
  let s = $sig
  let f = s[n-1]
  let bad = abs(s - f) gt 0.05 * abs(f)
  let final[k] = f
  let last[k]  = vecmax(bad * idx)
  let k = k + 1
end
let worst = vecmax(last)
let settle = time[worst] * 1e6
if worst ge n - 1
  echo settle_us = failed, a bias line has not settled by 40 us
  let settle = 1e3
end

let ivdd  = -i(vdd)
let icell = ivdd[n-1] - final[1] - final[3] - final[5]
let viref = v(iref)
let iin   = 10e-6 - viref[n-1] / 10e6
let itot  = (icell + iin) * 1e6

let ivbn  = final[0] * 1e6
let ivbp  = final[1] * 1e6
let ivbnc = final[2] * 1e6
let ivbpc = final[3] * 1e6
let vrefv = final[4]
let ivbpl = final[5] * 1e6
echo i_vbn_ua   = $&ivbn
echo i_vbp_ua   = $&ivbp
echo i_vbnc_ua  = $&ivbnc
echo i_vbpc_ua  = $&ivbpc
echo i_vbpc_lvt_ua = $&ivbpl
echo vref       = $&vrefv
echo i_total_ua = $&itot
echo settle_us  = $&settle

* vref output impedance
op
* vref follows the gm_cell mirror replica, 0.3 to 0.8 V over the corners
let vop = v(vref)
if vop lt 0.3 or vop gt 0.8
  echo vref operating point wrong: $&vop
end
alter iinj ac = 1
ac dec 20 10 100meg
let z = abs(v(vref))
let zdc = z[0]
let z10 = -1
let zmx = -1
meas ac z10 find z at=10meg
meas ac zmx max z from=10 to=10meg
echo zout_dc_ohm    = $&zdc
echo zout_10meg_ohm = $&z10
echo zout_max_ohm   = $&zmx

* loop gain by Tian's method, sense link opened so that vinj is the only path
alter iinj ac = 0
alter r.xbias.xr6.rbody resistance = 1e12
alter vinj ac = 1
ac dec 40 10 1g
set vplot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let ta = {$vplot}.v(vref)
let tb = -{$vplot}.i(vinj)
let tc = v(vref)
let td = -i(vinj)
let t  = (2*(ta*td - tb*tc) - ta + td) / (2*(tb*tc - ta*td) + ta - td + 1)
let tmag = abs(t)
let tph  = 180 * cph(t) / pi
let t0   = tmag[0]
let fu = -1
let phu = 0
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=$&fu
let pm = 180 + phu
let fumhz = fu / 1e6
echo vref_loop_dc_gain = $&t0
echo vref_loop_fu_mhz  = $&fumhz
if fu gt 0
  echo vref_pm_deg       = $&pm
else
  echo vref_pm_deg       = failed, no unity-gain crossing
end
.endc

.end
