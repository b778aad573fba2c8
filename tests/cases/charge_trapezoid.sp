* 9000 e- as the first benches drew it, into 10 fF
* =============================================================================
* charge_trapezoid.sp  --  a 10 ns trapezoid sized as if it were a rectangle
* =============================================================================
.option num_threads=1
.option rshunt=1e15

.param ipulse = {9000 * 1.602176634e-19 / 10n}

cint n 0 10f
iq   n 0 pwl(0 0 1u 0 {1u+0.5n} {ipulse} {1u+9.5n} {ipulse} {1u+10n} 0)

.control
set wr_singlescale
set wr_vecnames
save v(n)
tran 1n 2u 0 1n
wrdata wave.txt v(n)
.endc
.end
