* Cumora power-good trip points with VOUT ramped slowly

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vddr 10
cres vddr 0 220n
vrefsrc vrefs 0 {vref}
rref vrefs vref 10k

* VOUT RAMP
* Up from 1.55 to 1.80 V and back, 2 ms each way, so the comparator delay adds under 0.2 mV.
vramp ramp 0 pwl(0 0 20u 1.55 0.3m 1.55 2.3m 1.80 2.5m 1.80 4.5m 1.55)
rramp ramp vout 10
cout vout 0 100n

* BLOCKS
xbias vddr ilim ildo ifol ipg 0 bias
xdiv vout fb pgfb 0 ldodiv
xpg vddr vout pgfb vref ipg pgood 0 pgood

* LOADS
* The other bias outputs end in their consumers' diode-connected NMOS.
xlim ilim ilim 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo ildo ildo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfol ifol ifol 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwpgood pgood 0 100f
xinn sink pgood 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp sink pgood vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vout) v(pgood)
.control
set num_threads=1
tran 1u 4.5m 0 1u
* v(vout) where v(pgood) first rises through 0.9 V on the upward ramp
meas tran vrise find v(vout) when v(pgood)=0.9 rise=1

* The falling trip is only reported, so it is taken without a measure, which would print it as a figure.
let high = v(pgood) gt 0.9
let vfall = vecmin(high * v(vout) + (1 - high) * 10)
echo "PGOOD falls at VOUT $&vfall V"
.endc
.end
