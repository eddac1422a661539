* Cumora conversion ratio at a 4.0 V differential input peak and 2 mA
.include cells/cumora.spice
.include benches/link.spice

.param amp=4.93

* LINK AND RESERVOIRS
xlink rfp rfn link amp={amp} toff=1
cres vddr 0 220n
cout vout 0 100n
rload vout 0 900

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

* Start near the steady state, because VDDR settles with a time constant near 63 us. The limiter tap
* is set too, because the xhigh_po divider can overflow in Newton steps that start far from it.
.ic v(vddr)=2.95 v(vout)=1.8 v(xdut.limfb)=0.96

.save v(vout) v(vddr) v(rfp) v(rfn) @q.xdut.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xdut.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
.control
set num_threads=1

* AMPLITUDE SEARCH
* at most four runs, each amplitude scaled by the peak error of the run before
let amp = 4.93
let run = 0
let found = 0
let vin_peak = 0
while run < 4
  alterparam amp = $&amp
  reset
  tran 20n 150u 0 20n
  let vin = v(rfp) - v(rfn)
  meas tran peak_run max vin from=130u to=150u
  let vin_peak = peak_run
  if abs(vin_peak - 4.0) le 0.04
    let found = 1
    break
  end
  let amp = amp * 4.0 / vin_peak
  let run = run + 1
end

* FIGURES
* VDDR averaged and the differential input peak taken over the last 20 us of the last run
meas tran vddr_avg avg v(vddr) from=130u to=150u
let isub = @q.xdut.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
meas tran isub_avg avg isub from=130u to=150u
let ratio = vddr_avg / vin_peak
let isub_ua = abs(isub_avg) * 1e6
echo "amplitude $&amp"
* no ratio is printed for a peak outside 4.0 V +/- 1 %, so the row fails
if found
  echo "ratio = $&ratio"
else
  echo "amplitude search ended with the peak at $&vin_peak V"
end
echo "vin_peak = $&vin_peak"
echo "vddr = $&vddr_avg"
echo "isub_ua = $&isub_ua"
.endc
.end
