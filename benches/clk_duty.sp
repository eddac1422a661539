* Receiver clock duty cycle with VDDR held (clamp 0) or with an 8 V carrier and the limiter shunting (clamp 1)
.include cells/cumora.spice
.include benches/link.spice

* The link runs at amp 4.93, a 4.0 V differential input peak at tt with 2 mA (ratio bench), or at
* 8 V with clamp 1.
.param clamp=0

* LINK AND RESERVOIRS
* With clamp 0 a stiff source holds VDDR through 1 Ohm. With clamp 1 the 1 TOhm leaves VDDR to the
* rectifier and the limiter.
xlink rfp rfn link amp={clamp > 0 ? 8 : 4.93} toff=1
cres vddr 0 220n
cout vout 0 100n
rload vout 0 900
vhold hold 0 {vddr}
rhold hold vddr {clamp > 0 ? 1e12 : 1}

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

* Start near the steady state, VDDR at the held value or at the clamp. The limiter tap is set too,
* because the xhigh_po divider can overflow in Newton steps that start far from it. At the clamp the
* limiter's gate and compensation nodes are set as well, because its loop settles over 200 us. With
* VDDR held they start at 0, which the stiff source does not notice.
.ic v(vddr)={clamp > 0 ? 3.67 : vddr} v(vout)=1.8 v(xdut.limfb)={clamp > 0 ? 1.19 : 0.325 * vddr}
.ic v(xdut.xlim.gate)={clamp > 0 ? 1.37 : 0} v(xdut.xlim.comp)={clamp > 0 ? 1.40 : 0}

* Gear integration, because trapezoidal ringing on the small inner nets reads as false stress.
.option method=gear

.save v(vout) v(vddr) v(rfp) v(clk) v(rxen) v(iclk) v(carrier)
+ v(xclk.x) v(xclk.pu1) v(xclk.pu2) v(xclk.pu3) v(xclk.st) v(xclk.sp) v(xclk.s) v(xclk.sn) v(xclk.sb)
+ v(xclk.fa) v(xclk.r) v(xclk.qt) v(xclk.qp) v(xclk.q) v(xclk.qn) v(xclk.qb) v(xclk.clkb)
+ v(xclk.dt1) v(xclk.dlyb) v(xclk.db1) v(xclk.dt2) v(xclk.dly) v(xclk.db2)
+ v(xclk.rr) v(xclk.rf) v(xclk.timer) v(xclk.sk) v(xclk.nc) v(xclk.cn)
.control
set num_threads=1
tran 20n 32u 0 20n

* DUTY CYCLE AND FREQUENCY
* ten whole periods of CLK from the first rising edge after 20 us, with the high time read
* between threshold crossings at half the rail
meas tran vrail avg v(vout) from=20u to=32u
let vhalf = vrail / 2
meas tran tfirst when v(clk)=$&vhalf rise=1 td=20u
let high = 0
let k = 1
while k le 10
  meas tran trise when v(clk)=$&vhalf rise=$&k td=20u
  meas tran tfall when v(clk)=$&vhalf fall=1 td=$&trise
  let high = high + tfall - trise
  let k = k + 1
end
meas tran tlast when v(clk)=$&vhalf rise=11 td=20u
let duty_pct = 100 * high / (tlast - tfirst)
let clk_freq_mhz = 10 / (tlast - tfirst) / 1e6
* no duty cycle is printed for a clock with extra or missing edges, so the row fails
if abs(clk_freq_mhz - 1) le 0.05
  echo "duty_pct = $&duty_pct"
else
  echo "CLK runs at $&clk_freq_mhz MHz, so its edges do not follow the carrier"
end
echo "clk_freq_mhz = $&clk_freq_mhz"

* STRESS ON THE 1.8 V DEVICES
* The highest node less the lowest node at each time point, over every net that a 1.8 V device of
* clkregen touches, VSS and VOUT included. It bounds every terminal pair of those devices.
let top = v(vout)
let bottom = v(vout) * 0
foreach net rxen iclk clk carrier xclk.x xclk.pu1 xclk.pu2 xclk.pu3 xclk.st xclk.sp xclk.s xclk.sn xclk.sb xclk.fa xclk.r xclk.qt xclk.qp xclk.q xclk.qn xclk.qb xclk.clkb xclk.dt1 xclk.dlyb xclk.db1 xclk.dt2 xclk.dly xclk.db2 xclk.rr xclk.rf xclk.timer xclk.sk xclk.nc xclk.cn
  let top = (top + v($net) + abs(top - v($net))) / 2
  let bottom = (bottom + v($net) - abs(bottom - v($net))) / 2
end
let spread = top - bottom
let vterm18_max = vecmax(spread)
echo "vterm18_max = $&vterm18_max"

* INPUT DEVICE
* largest RFP, the gate of the 5 V input device, for the record
meas tran rfp_peak max v(rfp) from=20u to=32u
echo "rfp_max = $&rfp_peak"
.endc
.end
