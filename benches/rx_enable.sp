* Cumora receiver enabled with the chip running (event 0), and the chip powered up with RXEN high (event 1)
.include cells/cumora.spice
.include cells/receiver.spice
.include benches/link.spice
.include benches/logic.spice
.include benches/board.spice

.param event=0 iload=0.002
.param vddr0={event > 0.5 ? 0 : 2.95}

* LINK, RESERVOIRS AND LOAD
xlink rfp rfn link amp=4.93 ton=1u toff=1
cres vddr 0 220n
cout vout 0 100n
rload vout 0 {1.8/max(iload, 1n)}

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

* RXEN
* Event 0 raises the pin at 60 us with a 1 us edge. Event 1 ties it to VOUT from the start.
vrxen rxens 0 pwl(0 0 60u 0 61u {vdd})
rdrive rxens rxen {event > 0.5 ? 1e12 : 10k}
rtie vout rxen {event > 0.5 ? 10k : 1e12}

* RECEIVER AND PACKET LOGIC
* No RF reaches RXIN, which sees the board match with its source quiet.
venv env 0 0
xboard rxin env board pin_dbm=-200 drive=0
xrx vout rxin rfp rxen thr3 thr2 thr1 thr0 settle1 settle2 rxd clk carrier 0 receiver
xlogic clk rxd carrier pgood rxen thr3 thr2 thr1 thr0 settle1 settle2 wake error
+ div7 div6 div5 div4 div3 div2 div1 div0 vout 0 logic

* Event 0 starts near the settled reservoirs, event 1 from discharged ones. The limiter tap is set
* too, because the xhigh_po divider can overflow in Newton steps that start far from it.
.ic v(vddr)={vddr0} v(vout)={vddr0 > 0 ? 1.8 : 0} v(xdut.limfb)={vddr0*0.325}

.save v(vout) v(pgood) v(rxd) v(wake) v(error) v(settle2)
.control
set num_threads=1

* XSPICE lowers trtol from 7 to 1 for the whole circuit once a code model is present, which more than
* doubles the power path's steps. The default is kept, as in the power path's own benches.
set xtrtol=7
tran 20n 470u 0 10n

* PULSES
* WAKE and ERROR each last one 1 us clock, so a pulse adds 1 us times VOUT to their integrals.
* The run ends at least 240 us after the framing opens, more than two bytes, so a false start bit
* would have ended in ERROR.
meas tran wake_area integ v(wake) from=0 to=470u
meas tran error_area integ v(error) from=0 to=470u
meas tran vout_end avg v(vout) from=450u to=470u
let pulses = floor((wake_area + error_area) / (vout_end * 1u) + 0.5)
meas tran t_open when v(settle2)=0.9 fall=1
let t_open_us = t_open * 1e6
echo "t_open_us = $&t_open_us"
echo "pulses = $&pulses"
.endc
.end
