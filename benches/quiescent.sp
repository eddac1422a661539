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

* REFERENCE AND TRIM CODE 16
vrefsrc vrefs 0 {vref}
rref vrefs vref 10k
rt4 vout trim4 10k
rt3 trim3 0 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k

* MACRO
xdut rfp rfn vddr vout vref trim4 trim3 trim2 trim1 trim0 pgood 0 cumora
cpgin pgood 0 10f

.save v(vddr) v(vout) i(vsup)
.control
set num_threads=1
tran 100n 400u 0 1u
meas tran isup avg i(vsup) from=300u to=400u
let iq_ua = -isup * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
