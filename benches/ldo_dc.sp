LDO output over VDDR and load

* SUPPLY AND REFERENCE
vdd vddr 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10k

* BLOCKS
xbias vddr ilim ildo ifol ipg 0 bias
xldo vddr vref fb vout ildo ifol 0 ldo
xdiv vout fb pgfb 0 ldodiv
xpg vddr vout pgfb vref ipg pgood 0 pgood

* LOADS
* The limiter input is stood in for by a resistor that holds ILIM near a diode voltage.
rlim ilim 0 1.4meg
cout vout 0 100n
rload vout 0 900 $ 2 mA at 1.8 V
cpgood pgood 0 20f

.control
set num_threads=1

* NO LOAD
alter rload 1e12
dc vdd 2.2 4.0 0.05
let low0 = vecmin(v(vout))
let high0 = vecmax(v(vout))

* 2 MA
alter rload 900
dc vdd 2.2 4.0 0.05
let low2 = vecmin(v(vout))
let high2 = vecmax(v(vout))

* WORST OF THE TWO SWEEPS
let vlow = dc1.low0
if low2 < vlow
  let vlow = low2
end
let vhigh = dc1.high0
if high2 > vhigh
  let vhigh = high2
end
echo "vout_min = $&vlow"
echo "vout_max = $&vhigh"
.endc
.end
