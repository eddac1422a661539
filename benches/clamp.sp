* Cumora clamp at an 8 V source amplitude from a cold start
.include cells/cumora.spice
.include benches/link.spice

* Everything starts discharged, and the trim code comes from VOUT, so the limiter sits at its
* lowest threshold until VOUT is up.

* LINK AND RESERVOIRS
xlink rfp rfn link amp=8 ton=1u toff=1
cres vddr 0 220n
cout vout 0 100n

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

.options interp
.save all @q.xdut.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xdut.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
.control
set num_threads=1
set filetype=binary
tran 20n 250u uic
* highest v(vddr) over the whole run from the cold start, and the two PNP collector currents averaged
* over the last 20 us
meas tran vddr_max max v(vddr)
let isub = @q.xdut.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
meas tran isub_avg avg isub from=230u to=250u
let isub_ua = abs(isub_avg) * 1e6
echo "vddr_max = $&vddr_max"
echo "isub_ua = $&isub_ua"
write clamp.raw
listing e > clamp.listing
.endc
.end
