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
* supply current averaged over the last 100 us; VOUT settles on its 100 nF within about 1.5 ms, and
* before then the capacitor's charging current adds to the reading (row iq_settled)
meas tran isup avg i(vsup) from=1.9m to=2m
let iq_ua = -isup * 1e6
echo "iq_ua = $&iq_ua"
* VOUT's change over the window, and the current that it takes from the supply into cout
meas tran vout_from find v(vout) at=1.9m
meas tran vout_to find v(vout) at=2m
let dvout_uv = (vout_to - vout_from) * 1e6
let icout_pct = 100 * abs(@cout[capacitance] * (vout_to - vout_from) / 100u) / -isup
echo "dvout_uv = $&dvout_uv"
echo "icout_pct = $&icout_pct"
.endc
.end
