* Rectifier alone on the link, conversion ratio at a 4.0 V differential input peak and 2 mA
.include benches/link.spice

.param amp=4.93

* LINK, RESERVOIR AND LOAD
xlink rfp rfn link amp={amp} toff=1
cres vddr 0 220n
iload vddr 0 2m

* RECTIFIER AND SUBSTRATE PNP ESTIMATES
xdut rfp rfn vddr wellp welln 0 rectifier
xqp 0 wellp rfp sky130_fd_pr__pnp_05v5_W3p40L3p40 m=39
xqn 0 welln rfn sky130_fd_pr__pnp_05v5_W3p40L3p40 m=39

* Start near the steady state, because VDDR settles with a time constant near 63 us.
.ic v(vddr)=3.05

.save v(vddr) v(rfp) v(rfn) @q.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
.control
set num_threads=1

* AMPLITUDE SEARCH
* at most four runs, each amplitude scaled by the peak error of the run before
let amp = 4.93
let run = 0
let found = 0
let peak = 0
while run < 4
  alterparam amp = $&amp
  reset
  tran 20n 150u 0 20n
  let vin = v(rfp) - v(rfn)
  meas tran peak_run max vin from=130u to=150u
  let peak = peak_run
  if abs(peak - 4.0) le 0.04
    let found = 1
    break
  end
  let amp = amp * 4.0 / peak
  let run = run + 1
end

* FIGURES
* vin_peak is the highest v(rfp) - v(rfn) from 130 to 150 us, vddr_avg the average of v(vddr) over
* the same window, and ratio their quotient. isub_ua is the sum of both PNP collector currents,
* averaged over that window.
meas tran vddr_avg avg v(vddr) from=130u to=150u
let isub = @q.xqp.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xqn.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
meas tran isub_avg avg isub from=130u to=150u
let ratio = vddr_avg / peak
let isub_ua = abs(isub_avg) * 1e6
echo "amplitude $&amp"
* no ratio is printed for a peak outside 4.0 V +/- 1 %, so the row fails
if found
  echo "ratio = $&ratio"
else
  echo "amplitude search ended with the peak at $&peak V"
end
echo "vin_peak = $&peak"
echo "vddr = $&vddr_avg"
echo "isub_ua = $&isub_ua"
.endc
.end
