* Cumora quiescent current, carrier off, no load
.include cells/cumora.spice
.include benches/link.spice

* SUPPLY
* VDDR forced through 1 Ohm, ramped so that the limiter sees no step
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vddr 1
cres vddr 0 220n

* COIL AT REST AND NO LOAD
xlink rfp rfn link amp=0
cout vout 0 100n

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

.save v(vddr) v(vout) i(vsup)
.control
set num_threads=1
tran 100n 2m 0 1u

* QUIESCENT CURRENT
* The window closes the 2 ms run, because VOUT charges its 100 nF for about 1.5 ms after power-up.
let t_from = 1.9m
let t_to = 2m
meas tran isup avg i(vsup) from=$&t_from to=$&t_to
let iq_ua = -isup * 1e6
echo "iq_ua = $&iq_ua"

* OUTPUT CAPACITOR'S SHARE
meas tran vout_from find v(vout) at=$&t_from
meas tran vout_to find v(vout) at=$&t_to
let dvout_uv = (vout_to - vout_from) * 1e6
let icout_pct = 100 * abs(@cout[capacitance] * (vout_to - vout_from) / (t_to - t_from)) / -isup
echo "dvout_uv = $&dvout_uv"
echo "icout_pct = $&icout_pct"
.endc
.end
