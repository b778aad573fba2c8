* ENC from .noise at one code (2 unless set), reset open, 0.3 pF sensor, 10 pA leakage
* =============================================================================
* noise.sp  --  equivalent noise charge at 1 us peaking
* =============================================================================
.option num_threads=1
* node shunt and gmin far below the sensor's 10 pA at in and the MIM middles
.option rshunt=1e15 gmin=1e-15

* -----------------------------------------------------------------------------
* Schedule: one charge for the peak per electron
* -----------------------------------------------------------------------------
.param vdd_ramp  = 0
.param electrons = 4500
.param code      = 2
.param release   = 4u
.param charge1   = {release + 6u + 1.1u * (code - 2)}
.param bit0      = {code - 2 * floor(code / 2)}
.param bit1      = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2      = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3      = {floor(code / 8)}
.csparam events = {electrons}
.csparam tq1 = {charge1 + 5n}
.csparam tstop = {charge1 + max(4u, 1.5u * code)}
.csparam code = {code}
.csparam rst_high = {vdd}

* -----------------------------------------------------------------------------
* Channel with its feedback node returned through 1 GH
* -----------------------------------------------------------------------------
* With the reset open only the off switch could carry the leakage, so the
* inductor sets the operating point; it is open in the shaper's band.
.include trim.inc
.include harness.sp

xchannel in out iref c0 c1 c2 c3 rst tp vtph vtpl fb csa csa vdd 0 channel_loop
cload    out 0 2p
lreturn  fb in 1e9

* leakage shot noise, 2qI of 10 pA as the thermal noise of 5.17 Gohm at 27 C
rshot in 0 5.17e9 temp=27

iac in 0 dc 0 ac 1
xq  in 0 charge q={electrons * 1.602176634e-19} t={charge1}

* The transient releases the reset like the gain bench, so it starts from
* the reset operating point and the charge lands on a settled baseline.
* vopen holds rst low at DC for the open-reset operating point and noise.
vrst  rst_a rst_dc pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vopen rst_dc 0 0
vtp  tp_a  0 {vdd}
vc0  c0_a  0 {vdd * bit0}
vc1  c1_a  0 {vdd * bit1}
vc2  c2_a  0 {vdd * bit2}
vc3  c3_a  0 {vdd * bit3}

.control
set wr_singlescale
set wr_vecnames

* The 1 GH return makes the transient's first steps stiff (ngspice stopped at
* 1.4 ps at ff, 85 C, 1.62 V), so the transient, which releases the reset
* and needs no return, runs with 1 MH: still open above 10 kHz, where the
* pulse lies, and its ring with Cf is slower than the record.
alter lreturn = 1e6
save v(out) v(csa)
tran 5n $&tstop 0 20n
alter lreturn = 1e9
save all
wrdata wave.txt v(out)
echo "charge $&tq1 $&events $&code" > schedule.txt

* reset baseline, then the open-reset operating point
op
let baseline = v(csa)
set baseline = "$&baseline"
alter vopen dc = -$&rst_high
op
let csa_op = v(csa)
echo "csa_out baseline" > op.txt
echo "$&csa_op $baseline" >> op.txt

* the spectrum is the plot before the integrated noise
noise v(out) iac dec 20 1k 100meg
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
