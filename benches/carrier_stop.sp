* Receiver clock and CARRIER flag when the power carrier stops
.include cells/cumora.spice
.include benches/link.spice

* amp gives a 4.0 V differential input peak at tt with 2 mA (ratio bench)
.param amp=4.93

* LINK AND RESERVOIRS
* The envelope falls from 30 to 31 us, and the control block uses the same times.
xlink rfp rfn link amp={amp} toff=30u
cres vddr 0 220n
cout vout 0 100n
rload vout 0 900

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

* RECEIVER BIAS
* RXEN is held high by the logic, taken here as 10 kOhm to the rail.
renable vout rxen 10k
xbias vout rxen idet iamp islc iclk 0 rxbias
xldet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlslc islc islc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK AND ITS LOADS
xclk vout rfp rxen clk carrier iclk 0 clkregen
xclkload clk 0 0 vout vout clkbuf sky130_fd_sc_hd__clkbuf_1
xcarload clk 0 carrier 0 0 vout vout flag sky130_fd_sc_hd__dfrtp_1

* Start near the steady state, because VDDR settles with a time constant near 63 us. The limiter tap
* is set too, because the xhigh_po divider can overflow in Newton steps that start far from it.
.ic v(vddr)=2.95 v(vout)=1.8 v(xdut.limfb)=0.96

* Gear integration, because trapezoidal ringing on the small inner nets of clkregen is not physical.
.option method=gear

.save v(vout) v(vddr) v(rfp) v(clk) v(carrier)
.control
set num_threads=1
tran 20n 50u 0 20n

* RUNNING STRETCH
* from 5 us, once the envelope is up and the first CLK edges have filled the timer, to the
* start of the envelope's fall at 30 us
meas tran vrail avg v(vout) from=5u to=30u
let vhalf = vrail / 2
meas tran carrier_min min v(carrier) from=5u to=30u
let carrier_ok = carrier_min gt vhalf
echo "carrier_ok = $&carrier_ok"

* CLK rising edges from 10 to 30 us, 20 for a clean clock
let last = length(time) - 1
let up = (v(clk) gt vhalf) * (time gt 10u) * (time lt 30u)
let step_up = (up[1,last] - up[0,last - 1]) gt 0
let clk_rises = mean(step_up) * last
echo "clk_rises = $&clk_rises"

* CARRIER LOW TIME
* counted from the end of the envelope's fall at 31 us, and for the record from the last CLK edge
meas tran tlow when v(carrier)=$&vhalf fall=1 td=30u
let t_low_us = (tlow - 31u) * 1e6
echo "t_low_us = $&t_low_us"
meas tran tlast when v(clk)=$&vhalf cross=last
let t_from_last_edge_us = (tlow - tlast) * 1e6
echo "t_from_last_edge_us = $&t_from_last_edge_us"
.endc
.end
