output follower testbench
* =============================================================================
* out_follower.sp  --  gain, baseline, linearity and delay into 2 pF
* =============================================================================
.option num_threads=1

* -----------------------------------------------------------------------------
* supplies and bias; the follower has its own supply source
* -----------------------------------------------------------------------------
vdd   vdd  0    {vdd}
vddf  vddf 0    {vdd}
iref  0    iref 10u
rref  iref 0    10meg
xbias iref vbn vbp vbnc vbpc vbpc_lvt vref vdd 0 bias

* -----------------------------------------------------------------------------
* last gain stage as source, 1 kohm output resistance; 2 pF receiver
* -----------------------------------------------------------------------------
* The 200 ns edges are slightly faster than the steepest code-1 shaper output
* at full scale (about 1.7 V/us).
vsig  src  0    dc 0.5 ac 1 pwl(0 0.5 200n 0.5 400n 0.95 900n 0.95 1100n 0.5)
rsrc  src  in   1k
xfol  in   out  vbp vddf 0 out_follower
cload out  0    2p

.control
save v(in) v(out) v(src) i(vddf)

* baseline and small-signal gain
op
let vbase = v(out)
set vbase = $&vbase
ac dec 10 1k 100meg
let g = abs(v(out) / v(src))
let gain = g[0]
echo baseline_v = $vbase
let cin = abs(imag((v(src) - v(in)) / 1k / v(in))) / (2 * pi * frequency)
let cin1 = -1
meas ac cin1 find cin at=1meg
let cinff = cin1 * 1e15
echo gain       = $&gain
echo cin_ff     = $&cinff

* static linearity over ten 45 mV input steps
dc vsig 0.5 0.95 0.045
let x  = v(in)
let y  = v(out)
let ny = length(y)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx) * (y - my)) / mean((x - mx) * (x - mx))
let dev   = y - (my + slope * (x - mx))
let inl   = 100 * vecmax(abs(dev)) / (y[ny-1] - y[0])
echo inl_pct = $&inl

* delay at 10% and 90% of a 0.45 V pulse with 100 ns edges
tran 0.5n 1.4u 0 1n
let vi0 = 0.5
let vo0 = $vbase
meas tran vo1 find v(out) at=880n
let dvo = vo1 - vo0
let d   = -1
foreach lvl 0.1 0.9
  let ti_r = -1
  let to_r = -1
  let ti_f = -1
  let to_f = -1
  let li = vi0 + $lvl * 0.45
  let lo = vo0 + $lvl * dvo
  meas tran ti_r when v(src)=$&li rise=1
  meas tran to_r when v(out)=$&lo rise=1
  meas tran ti_f when v(src)=$&li fall=1
  meas tran to_f when v(out)=$&lo fall=1
  if ti_r lt 0 or to_r lt 0 or ti_f lt 0 or to_f lt 0
    let d = 1e3
  else
    let d = max(d, max(to_r - ti_r, to_f - ti_f) * 1e9)
  end
end
if d ge 1e3
  echo delay_ns = failed, an edge was not found
else
  echo delay_ns = $&d
end

* supply current of the follower while idle
meas tran iidle avg i(vddf) from=50n to=190n
let isup = -iidle * 1e6
echo i_supply_ua = $&isup
.endc

.end
