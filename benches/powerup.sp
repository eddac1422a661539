* Cumora power-up from carrier start
.include cells/cumora.spice
.include benches/link.spice

* amp gives a 4.0 V differential input peak at tt with 2 mA (ratio bench)
.param amp=4.93 iload=0.002

* LINK AND RESERVOIRS
xlink rfp rfn link amp={amp} ton=1u toff=1
cres vddr 0 220n
cout vout 0 100n
rload vout 0 {1.8/max(iload, 1n)}

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

.save v(vout) v(vddr) v(rfp) v(rfn) v(pgood)
.control
set num_threads=1
tran 20n 300u 0 20n

* READY TIME
* the last sample with VOUT outside 3 % or PGOOD low, counted from the carrier start at 1 us
let bad = (abs(v(vout) - 1.8) gt 0.054) + (v(pgood) lt 0.9)
let tbad = time * (bad gt 0)
let t_ready_us = (vecmax(tbad) - 1u) * 1e6

* STEADY STATE AND PEAK
* vout is the average of v(vout) and vin_peak the largest of v(rfp) - v(rfn), both over the last 20 us.
* vout_peak is the largest v(vout) over the whole run, overshoot at power-up included. No result is
* named after a node, because such a result takes the place of the node's waveform on later lines.
let vin = v(rfp) - v(rfn)
meas tran vout_avg avg v(vout) from=280u to=300u
meas tran vin_peak max vin from=280u to=300u
meas tran vout_max max v(vout) from=0 to=300u

echo "vout = $&vout_avg"
echo "t_ready_us = $&t_ready_us"
echo "vin_peak = $&vin_peak"
echo "vout_peak = $&vout_max"

* WAVEFORMS FOR THE DATASHEET
set filetype=binary
write powerup.raw v(vddr) v(vout) v(pgood)
.endc
.end
