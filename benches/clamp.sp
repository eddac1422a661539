* Cumora clamp at an 8 V source amplitude from a cold start
.include cells/cumora.spice
.include benches/link.spice

* Everything starts discharged, and the trim code comes from VOUT, so the limiter sits at its
* lowest threshold until VOUT is up.

* LINK AND RESERVOIRS
xlink rfp rfn link amp=8 ton=1u toff=1
cres vddr 0 220n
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

.options interp
.save all @q.xdut.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xdut.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
.control
set num_threads=1
set filetype=binary
tran 20n 250u uic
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
