* Cumora receiver with a -20 dBm carrier, largest voltage across a 1.8 V device
.include cells/receiver.spice

.param pin_dbm=-20

* RAIL
vrail rail 0 {vdd}
rrail rail vout 2
cout vout 0 100n

* CARRIER BURST
* 30 us of carrier with 1 us edges from 12 us, after both amplifier stages are released. Only the
* last 4 us are kept, once the detector has settled. RXIN is driven at the board's swing from a
* source behind the board's 22 pF DC block and 0.3 pF pad, as in rx_packet: the board's tank, loaded
* Q near 10, is detuned by the trapezoidal rule at any step that 30 us of carrier can afford. The
* swing is the board's at tt, 28.09 dB over the matched-load voltage by rx_noise's .ac; the board
* gives 0.21 dB less at ff_hot, where the rail and the stress are highest, and 0.16 dB more at ss_cold.
.param gain_db=28.09
.param swing={sqrt(100*10**((pin_dbm - 30)/10)) * 10**(gain_db/20) * (22.33/22)}
venv env 0 pwl(0 0 12u 0 13u 1 43u 1 44u 0)
bcarrier drive 0 v = {swing}*v(env)*sin(2.535265e9*time)
cblock drive rxin 22p
cpad rxin 0 0.3p

* RECEIVER
* Enabled at the default threshold code with both amplifier stages released at 10 us. The power
* carrier is at rest, so RFP sits on the link's 100 Ohm.
rrxen vout rxen 10k
rthr3 vout thr3 10k
rthr2 thr2 0 10k
rthr1 thr1 0 10k
rthr0 thr0 0 10k
vsettle settles 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
rsettle1 settles settle1 10k
rsettle2 settles settle2 10k
rrfp rfp 0 100
xrx vout rxin rfp rxen thr3 thr2 thr1 thr0 settle1 settle2 rxd clk carrier 0 receiver

* FIRST CELLS OF THE LOGIC
xclk clk 0 0 vout vout clkx sky130_fd_sc_hd__clkbuf_1
xrxd rxd 0 0 vout vout rxdx sky130_fd_sc_hd__buf_1
xcarrier carrier 0 0 vout vout carrierx sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set filetype=binary

* A largest step of 100 ps, 25 points a carrier cycle, so a sampled peak lies within 1 - cos(pi/25),
* 0.8 %, of the swing's true peak.
tran 1n 43u 39u 100p
write rx_stress.raw
listing e > rx_stress.listing
.endc
.end
