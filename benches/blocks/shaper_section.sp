shaper_section block bench: gm_cell, cap_bank and gain_stage
* =============================================================================
* shaper_section.sp  --  shaper leaf cells and one integrator section
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* -----------------------------------------------------------------------------
* supplies and bias lines
* -----------------------------------------------------------------------------
vdd      vdd   0  {vdd}
vdd_gm   vddg  0  {vdd}
vdd_sec  vdds  0  {vdd}
vdd_gain vdda  0  {vdd}
vdd_ts   vddt  0  {vdd}
btemp    temp_c 0 v=temper

iref     0     iref  10u
rref     iref  0     10meg
xbias    iref vbn vbp vbnc vbpc vbpc_lvt vref vdd 0 bias

* -----------------------------------------------------------------------------
* code and blank drivers
* -----------------------------------------------------------------------------
vhigh  high_in 0 pwl(0 {vdd} 1 {vdd})
vlow   low_in  0 pwl(0 0 1 0)
xhigh  high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow   low_in  0 0 vdd vdd low  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* gm_cell alone: transfer, noise, output resistance and capacitance
* -----------------------------------------------------------------------------
vgm_inp  gm_inp vref 0 ac 1
vgm_inn  gm_inn vref 0
vgm_out  gm_out vref 0
hgm_i    gm_iout 0 vgm_out 1
xgm      gm_inp gm_inn gm_out vbn vbp vddg 0 gm_cell

* node capacitance, inn and out joined, inp moving with them
vgm_cmp  gm_cmp vref 0
vgm_cmn  gm_cmn vref 0
xgm_cm   gm_cmp gm_cmn gm_cmn vbn vbp vdd 0 gm_cell

* integrator offset, inn and out joined on a floating node
vgm_offp gm_offp vref 0
xgm_off  gm_offp gm_offn gm_offn vbn vbp vdd 0 gm_cell
cgm_off  gm_offn 0 1p

* -----------------------------------------------------------------------------
* integrator sections at code 1 and code 15, each loaded by its gain stage
* -----------------------------------------------------------------------------
* 10 mV step through a 10 kohm source
vstep  step vref pwl(0 0 1u 0 1.001u 0.01)
rstep  step sec_in 10k

xgm1   sec_in node1 node1 vbn vbp vdds 0 gm_cell
xcb1   node1 0 high low low low low low low low vref 0 cap_bank
xgs1   node1 out1 out1 vref vbn vbp vbpc_lvt vddt 0 gain_stage

xgm15  sec_in node15 node15 vbn vbp vdd 0 gm_cell
xcb15  node15 0 high high high high low low low low vref 0 cap_bank
xgs15  node15 out15 out15 vref vbn vbp vbpc_lvt vdd 0 gain_stage

* -----------------------------------------------------------------------------
* cap_bank small signal: unit, node parasitic, switch time constant
* -----------------------------------------------------------------------------
vunit  unit 0 0.5 ac 1
xunit  unit 0 sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1 m=1
vcb1   cb1 0 0.5 ac 1
xcbac1 cb1 0 high low low low low low low low vref 0 cap_bank
vcb15  cb15 0 0.5 ac 1
xcbac15 cb15 0 high high high high low low low low vref 0 cap_bank

* -----------------------------------------------------------------------------
* gain_stage loop broken at fb, loaded by a gm_cell input and 20 fF wiring
* -----------------------------------------------------------------------------
vgs_in  gs_in vref 0.05
xgs     gs_in gs_fb gs_out vref vbn vbp vbpc_lvt vdda 0 gain_stage
vinj    gs_fb gs_out 0 ac 0
iinj    0 gs_fb 0 ac 0
xload   gs_out load_n load_n vbn vbp vdd 0 gm_cell
vload   load_n vref 0
cwire   gs_out 0 20f

* same loop into the output follower, 140 fF input and 10 fF wiring
vgsf_in gsf_in vref 0.05
xgsf    gsf_in gsf_fb gsf_out vref vbn vbp vbpc_lvt vdd 0 gain_stage
vinjf   gsf_fb gsf_out 0 ac 0
iinjf   0 gsf_fb 0 ac 0
cfol    gsf_out 0 150f

* closed loop into a gm_cell input, 20 mV step at 200 ns
vgs_cl   gs_clin vref pwl(0 0 200n 0 200.1n 0.02)
xgs_cl   gs_clin gs_clo gs_clo vref vbn vbp vbpc_lvt vdd 0 gain_stage
xload_cl gs_clo load_cln load_cln vbn vbp vdd 0 gm_cell
cload_cl load_cln 0 1p
cwire_cl gs_clo 0 20f

* closed-loop offset with the input at vref
xgs_off vref gs_offo gs_offo vref vbn vbp vbpc_lvt vdd 0 gain_stage

.control
set noaskquit
let boltz4 = 4*1.380649e-23

* -----------------------------------------------------------------------------
* gm_cell transfer, 0 to 0.26 V differential
* -----------------------------------------------------------------------------
op
let temp_k = v(temp_c) + 273.15
let gm_supply = -i(vdd_gm)
let gs_supply = -i(vdd_gain)
let value = (v(gm_offn) - v(vref)) * 1e3
echo "gm_offset_mv = $&value"
let value = (v(gs_offo) - v(vref)) * 1e3
echo "gs_offset_mv = $&value"
let value = v(vref)
echo "vref_v = $&value"
dc vgm_inp 0 0.26 0.005
let iout = i(vgm_out)
let gm = deriv(iout)
let gm0 = gm[0]
let gm100 = gm[20]
let gm250 = gm[50]
let chord250 = (iout[50] - iout[0]) / 0.25
let dev = abs(gm / gm0 - 1)
let flat = 100 * vecmax(dev)
let chord_dev = 100 * (chord250 / gm0 - 1)
let value = gm0 * 1e6
echo "gm_0mv_us = $&value"
let value = gm100 * 1e6
echo "gm_100mv_us = $&value"
let value = gm250 * 1e6
echo "gm_250mv_us = $&value"
let value = chord250 * 1e6
echo "gm_chord_250mv_us = $&value"
echo "gm_incremental_flatness_pct = $&flat"
echo "gm_chord_flatness_pct = $&chord_dev"
setplot op1
let value = gm_supply * 1e6
echo "gm_supply_ua = $&value"
let value = gs_supply * 1e6
echo "gs_supply_ua = $&value"

* -----------------------------------------------------------------------------
* gm_cell noise factor, output current noise over 4kT Gm
* -----------------------------------------------------------------------------
noise v(gm_iout) vgm_inp dec 10 1e3 1e7
setplot noise1
let nfactor = onoise_spectrum^2 / (boltz4 * op1.temp_k * dc1.gm0)
let value = nfactor[20]
echo "gm_noise_factor_100k = $&value"
let value = nfactor[30]
echo "gm_noise_factor_1m = $&value"
echo "gm_noise_factor = $&value"

* -----------------------------------------------------------------------------
* gm_cell output resistance at vref and 0.25 V above, node capacitance
* -----------------------------------------------------------------------------
alter vgm_inp ac=0
alter vgm_out ac=1
ac lin 1 1e3 1e3
let value = -1e-6 / real(i(vgm_out))
echo "gm_rout_mohm = $&value"
alter vgm_inp dc=0.25
alter vgm_inn dc=0.25
alter vgm_out dc=0.25
ac lin 1 1e3 1e3
let value = -1e-6 / real(i(vgm_out))
echo "gm_rout_top_mohm = $&value"
alter vgm_inp dc=0
alter vgm_inn dc=0
alter vgm_out dc=0
ac lin 1 1e6 1e6
let cout = -imag(i(vgm_out)) / (2*pi*1e6)
set coutplot = $curplot
alter vgm_out ac=0
alter vgm_inn ac=1
ac lin 1 1e6 1e6
let cinn = -imag(i(vgm_inn)) / (2*pi*1e6)
let value = ({$coutplot}.cout + cinn) * 1e15
echo "gm_node_cap_sum_ff = $&value"
alter vgm_inn ac=0
alter vgm_inp ac=1
ac lin 1 1e6 1e6
let value = -imag(i(vgm_inp)) / (2*pi*1e6) * 1e15
echo "gm_inp_cap_ff = $&value"
alter vgm_inp ac=0

* the mirror delay of Gm cancels when inp moves with the node, which leaves
* the capacitance that adds to the bank
alter vgm_cmp ac=1
alter vgm_cmn ac=1
ac lin 1 1e6 1e6
let value = -imag(i(vgm_cmn)) / (2*pi*1e6) * 1e15
echo "gm_node_cap_ff = $&value"
alter vgm_cmp ac=0
alter vgm_cmn ac=0

* -----------------------------------------------------------------------------
* cap_bank unit, parasitic at code 1, switch time constants
* -----------------------------------------------------------------------------
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cunit = imag(-i(vunit)) / w
let z1 = 1 / (-i(vcb1))
let c1 = -1 / (w * imag(z1))
let z15 = 1 / (-i(vcb15))
let c15 = -1 / (w * imag(z15))
let value = cunit * 1e12
echo "cap_unit_pf = $&value"
let value = (c1 - cunit) * 1e15
echo "cap_node_parasitic_code1_ff = $&value"
let value = real(z1) * c1 * 1e9
echo "cap_switch_tau_code1_ns = $&value"
let value = real(z15) * c15 * 1e9
echo "cap_switch_tau_code15_ns = $&value"

* -----------------------------------------------------------------------------
* integrator sections, time constant from a 10 mV step
* -----------------------------------------------------------------------------
save v(node1) v(node15) i(vdd_sec) i(vdd_ts)
tran 1n 15u 0 5n
meas tran base1 find v(node1) at=0.99u
meas tran final1 find v(node1) at=3u
meas tran base15 find v(node15) at=0.99u
meas tran final15 find v(node15) at=15u
meas tran sec_supply avg i(vdd_sec) from=0.2u to=0.9u
meas tran gain_supply avg i(vdd_ts) from=0.2u to=0.9u
let tau1 = -1
let tau15 = -1
let cross1 = -1
let cross15 = -1
let level1 = base1 + 0.632 * (final1 - base1)
let level15 = base15 + 0.632 * (final15 - base15)
meas tran cross1 when v(node1)=$&level1 rise=1 from=1u
meas tran cross15 when v(node15)=$&level15 rise=1 from=1u
if cross1 > 0
  let tau1 = (cross1 - 1u) * 1e9
end
if cross15 > 0
  let tau15 = (cross15 - 1u) * 1e6
end
let step1 = (final1 - base1) * 1e3
let step15 = (final15 - base15) * 1e3
echo "sec_step_code1_mv = $&step1"
echo "sec_step_code15_mv = $&step15"
if tau1 > 0
  echo "tau_code1_ns = $&tau1"
else
  echo "tau_code1_ns = failed"
end
if tau15 > 0
  echo "tau_code15_us = $&tau15"
else
  echo "tau_code15_us = failed"
end
let value = -sec_supply * 1e6
echo "sec_gm_supply_ua = $&value"
let value = -gain_supply * 1e6
echo "sec_gain_supply_ua = $&value"

* -----------------------------------------------------------------------------
* gain_stage closed-loop gain and supply
* -----------------------------------------------------------------------------
save all
dc vgs_in 0 0.1 0.1
let gain = (v(gs_out)[1] - v(gs_out)[0]) / 0.1
echo "gs_gain = $&gain"

* -----------------------------------------------------------------------------
* gain_stage closed-loop bandwidth and 50% delay of a 20 mV step
* -----------------------------------------------------------------------------
alter vgs_cl ac=1
ac dec 40 1e5 1e9
let hcl = mag(v(gs_clo))
let hcl3 = hcl[0] / sqrt(2)
let bwcl = -1
meas ac bwcl when hcl=$&hcl3 fall=1
if bwcl > 0
  let value = bwcl / 1e6
  echo "gs_bandwidth_mhz = $&value"
else
  echo "gs_bandwidth_mhz = failed"
end
alter vgs_cl ac=0
save v(gs_clo)
tran 0.02n 1.2u 0 0.2n
meas tran cl_base find v(gs_clo) at=199n
meas tran cl_final find v(gs_clo) at=1.19u
let cl_half = (cl_base + cl_final) / 2
let cl_cross = -1
meas tran cl_cross when v(gs_clo)=$&cl_half rise=1 from=199n
if cl_cross > 0
  let value = (cl_cross - 200.05n) * 1e9
  echo "gs_delay_ns = $&value"
else
  echo "gs_delay_ns = failed"
end

* -----------------------------------------------------------------------------
* gain_stage loop gain at fb, Middlebrook double injection
* -----------------------------------------------------------------------------
save all
alter vinj ac=1
alter vinjf ac=1
ac dec 40 1e3 1e9
let tv = -v(gs_out) / v(gs_fb)
let tvf = -v(gsf_out) / v(gsf_fb)
set tvplot = $curplot
alter vinj ac=0
alter vinjf ac=0
alter iinj ac=1
alter iinjf ac=1
ac dec 40 1e3 1e9
let iy = i(vinj)
let ti = iy / (1 - iy)
let tloop = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
let iyf = i(vinjf)
let tif = iyf / (1 - iyf)
let tloopf = ({$tvplot}.tvf * tif - 1) / ({$tvplot}.tvf + tif + 2)
let tmagf = mag(tloopf)
let tphf = 180 / pi * cph(tloopf)
let phcrossf = -999
meas ac phcrossf find tphf when tmagf=1 fall=1
if phcrossf > -999
  let value = 180 + phcrossf
  echo "gs_pm_follower_deg = $&value"
else
  echo "gs_pm_follower_deg = failed"
end
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
let pm = -999
let phcross = -999
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph when tmag=1 fall=1
if phcross > -999
  let pm = 180 + phcross
end
let value = tmag[0]
echo "gs_loop_gain_dc = $&value"
* beta = R1/(R1 + R2) = 47.19/96.42, the segment lengths in gain_stage.sch
let value = tmag[0] * 96.42 / 47.19
echo "gs_open_loop_gain = $&value"
if pm > -999
  let value = fcross / 1e6
  echo "gs_crossover_mhz = $&value"
  echo "gs_phase_margin_deg = $&pm"
else
  echo "gs_phase_margin_deg = failed"
end
.endc
.end
