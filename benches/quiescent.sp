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
tran 100n 400u 0 1u
* supply current averaged over the last 100 us, once the soft start and the limiter have settled
meas tran isup avg i(vsup) from=300u to=400u
let iq_ua = -isup * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
