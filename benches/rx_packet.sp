* Cumora whole chip receiving an N packet of value 0xAF
.include cells/cumora.spice
.include cells/receiver.spice
.include benches/link.spice
.include benches/logic.spice
.include benches/packets/n_af.spice

* amp gives a 4.0 V input peak at tt with 2 mA (ratio bench); 8 V has the limiter shunting
.param amp=4.93 pin_dbm=-50 iload=0.002
.param start=100u
.param clamp={amp > 6 ? 1 : 0}

* LINK, RESERVOIRS AND LOAD
xlink rfp rfn link amp={amp} toff=1
cres vddr 0 220n
cout vout 0 100n
rload vout 0 {1.8/max(iload, 1n)}

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

* PROGRAMMER AND BOARD MATCH
* The packet starts once PGOOD has released the logic and both amplifier stages are open. Its
* carrier is keyed with 1 us edges, as a transmitter shapes its keying to hold a 300 kHz channel.
xpacket env packet_n_af start={start}
vstart tstart 0 {start}

* The board match of benches/board.spice raises RXIN gain_db over the matched-load voltage at
* 403.5 MHz: 28.09 dB at tt by the .ac of rx_noise, and 28.25 and 27.88 dB at ss_cold and ff_hot, so
* the typical figure serves every corner to within 0.21 dB. Its tank has a loaded Q near 10, which the
* trapezoidal rule detunes at the step that the whole chip can afford (the gate swing reads 60 % low at
* 8 points a carrier cycle against a 10 ps step), so RXIN is driven here at that swing by a source
* behind the board's DC block. The source's swing is 1.5 % higher than the gate's, the share that the
* 0.33 pF at RXIN (0.3 pF of pad, and 30 fF of gate and wire by rx_noise's .ac) takes from 22 pF. cstep carries the carrier as a large charge, so the truncation error
* bounds the step while the carrier is on and nowhere else.
.param gain_db=28.09
.param swing={sqrt(100*10**((pin_dbm - 30)/10)) * 10**(gain_db/20) * (22.33/22)}
bcarrier drive 0 v = {swing}*v(env)*sin(2.535265e9*time)
cstep drive 0 100n
cblock drive rxin 22p
cpad rxin 0 0.3p

* RECEIVER AND PACKET LOGIC
* RXEN is a static pin, tied high here.
rrxen vout rxen 10k
xrx vout rxin rfp rxen thr3 thr2 thr1 thr0 settle1 settle2 rxd clk carrier 0 receiver
xlogic clk rxd carrier pgood rxen thr3 thr2 thr1 thr0 settle1 settle2 wake error
+ div7 div6 div5 div4 div3 div2 div1 div0 vout 0 logic

* The reservoirs start near their settled values, with VOUT below the PGOOD trip so that the logic
* is reset before PGOOD rises. The limiter tap is set too, because the xhigh_po divider can overflow
* in Newton steps that start far from it. With the 8 V carrier the limiter's gate and compensation
* nodes are set as well, because its loop settles over 200 us.
.ic v(vddr)={clamp > 0 ? 3.67 : 2.95} v(vout)=1.6 v(xdut.limfb)={clamp > 0 ? 1.19 : 0.96}
.ic v(xdut.xlim.gate)={clamp > 0 ? 1.37 : 0} v(xdut.xlim.comp)={clamp > 0 ? 1.40 : 0}

.save v(tstart) v(rxin) v(vout) v(vddr) v(pgood) v(rxd) v(wake) v(error) v(div7) v(div6) v(div5) v(div4) v(div3) v(div2) v(div1) v(div0)
.control
set num_threads=1

* XSPICE lowers trtol from 7 to 1 for the whole circuit once a code model is present, which more than
* doubles the power path's steps. The default is kept, as in the power path's own benches.
set xtrtol=7
tran 20n 420u 0 10n
rusage time totiter traniter tranpoints

* PULSES AND REGISTER
* WAKE and ERROR each last one 1 us clock, so a pulse adds 1 us times VOUT to their integrals over
* the run. DIVIDER is read at the end.
meas tran wake_area integ v(wake) from=0 to=420u
meas tran error_area integ v(error) from=0 to=420u
meas tran vout_end avg v(vout) from=400u to=420u
let wake_pulses = floor(wake_area / (vout_end * 1u) + 0.5)
let error_pulses = floor(error_area / (vout_end * 1u) + 0.5)
let divider = 0
let weight = 1
foreach bit div0 div1 div2 div3 div4 div5 div6 div7
  meas tran level find v($bit) at=419u
  if level > vout_end / 2
    let divider = divider + weight
  end
  let weight = weight * 2
end
let received = (divider eq 175) * (wake_pulses eq 1) * (error_pulses eq 0)

* TIMES
* t_pgood_us is PGOOD's first rise. t_wake_us is WAKE's first rise after the middle of the
* checksum's stop bit, bit 29 of the packet.
meas tran t_pgood when v(pgood)=0.9 rise=1
let t_pgood_us = t_pgood * 1e6
echo "t_pgood_us = $&t_pgood_us"
if wake_pulses > 0
  meas tran t_wake when v(wake)=0.9 rise=1
  meas tran t_packet find v(tstart) at=0
  let t_wake_us = (t_wake - t_packet - 295u) * 1e6
  echo "t_wake_us = $&t_wake_us"
end
echo "divider = $&divider"
echo "wake_pulses = $&wake_pulses"
echo "error_pulses = $&error_pulses"
echo "received = $&received"
.endc
.end
