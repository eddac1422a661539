* Cumora bias start-up, VDDR ramped through 140 Ohm without the carrier
.include cells/cumora.spice
.include benches/link.spice

.param ramp=1e-6

* SUPPLY
* 140 Ohm, like the link, so that the limiter can hold VDDR where vdd is above its threshold
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vddr 140
cres vddr 0 220n

* COIL AT REST AND NO LOAD
xlink rfp rfn link amp=0
cout vout 0 100n

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

* RAMP LENGTH
* visible to .control through a node, because .param values are not
vramp rampnode 0 {ramp}
rramp rampnode 0 1k

.save v(vddr) v(rampnode) v(xdut.xbias.vr)
.control
set num_threads=1
op
let ramp = v(rampnode)
let tstop = ramp + 300u
tran 50n $&tstop 0 200n

* START-UP TIME
* Counted from VDDR crossing 2.0 V, the bias core's minimum at the slow cold corner, to the last
* sample with the core current more than 10 % from its final value. The core current is read as
* the voltage across its resistor, because extraction renames the devices but keeps that net.
let ibias = v(xdut.xbias.vr)
let final = ibias[length(ibias) - 1]
let outside = abs(ibias - final) gt 0.1 * final
let tout = time * outside
meas tran tcore when v(vddr)=2.0 rise=1
let t_start_us = (vecmax(tout) - tcore) * 1e6
if t_start_us < 0
  let t_start_us = 0
end
echo "t_start_us = $&t_start_us"
.endc
.end
