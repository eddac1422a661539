* Cumora receiver current from VOUT, enabled with CLK running, then disabled with the carrier off
.include cells/cumora.spice
.include cells/receiver.spice
.include benches/link.spice

* LINK AND RESERVOIRS
* The carrier runs for 100 us and stops. There is no load, so VOUT holds on 100 nF afterwards,
* falling about 30 mV by the end of the run.
xlink rfp rfn link amp=4.93 toff=100u
cres vddr 0 220n
cout vout 0 100n

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

* RECEIVER
* VOUT reaches the receiver through vsense. The amplifier stages are released at 20 us, and RXEN
* falls with the carrier.
vsense vout vrx 0
vrxen rxens 0 pwl(0 {vdd} 100u {vdd} 101u 0)
rrxen rxens rxen 10k
cblock rxin board 10p
rboard board 0 50
cpad rxin 0 0.3p
rthr3 vout thr3 10k
rthr2 thr2 0 10k
rthr1 thr1 0 10k
rthr0 thr0 0 10k
vsettle settles 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
rsettle1 settles settle1 10k
rsettle2 settles settle2 10k
xrx vrx rxin rfp rxen thr3 thr2 thr1 thr0 settle1 settle2 rxd clk carrier 0 receiver

* FIRST CELLS OF THE LOGIC, ON THE RAIL
xclk clk 0 0 vout vout clkx sky130_fd_sc_hd__clkbuf_1
xrxd rxd 0 0 vout vout rxdx sky130_fd_sc_hd__buf_1
xcarrier carrier 0 0 vout vout carrierx sky130_fd_sc_hd__buf_1

.ic v(vddr)=2.95 v(vout)=1.8 v(xdut.limfb)=0.96
.save v(vout) i(vsense)
.control
set num_threads=1
tran 20n 1.6m 0 1u

* CURRENTS
* i_on_ua is averaged over 40 whole CLK cycles before the carrier stops, and i_off_ua over the
* last 100 us, from 1.5 ms. The detector's gate bias sits on about 44 pF (the board's DC block and
* xcr) behind 100 kOhm, which drains within a few us once rxbias clamps its output.
meas tran ion avg i(vsense) from=60u to=100u
meas tran ioff avg i(vsense) from=1.5m to=1.6m
let i_on_ua = ion * 1e6
let i_off_ua = ioff * 1e6
echo "i_on_ua = $&i_on_ua"
echo "i_off_ua = $&i_off_ua"
.endc
.end
