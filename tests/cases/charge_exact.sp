* 9000 e- from the benches' charge source into 10 fF
* =============================================================================
* charge_exact.sp  --  charge source into an ideal capacitor
* =============================================================================
.option num_threads=1
.option rshunt=1e15

.include ../../benches/stimulus.sp

cint n 0 10f
xq   n 0 charge q={9000 * 1.602176634e-19} t=1u

.control
set wr_singlescale
set wr_vecnames
save v(n)
tran 1n 2u 0 1n
wrdata wave.txt v(n)
.endc
.end
