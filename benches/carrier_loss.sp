* Cumora power-good after the carrier is removed
.include cells/cumora.spice
.include benches/link.spice

.param iload=0

* LINK AND RESERVOIRS
* the carrier runs 60 us from near the steady state, then stops
xlink rfp rfn link amp=4.93 toff=60u
cres vddr 0 220n
cout vout 0 100n
rload vout 0 {1.8/max(iload, 1n)}
visense isense 0 {iload}
risense isense 0 1k

* REFERENCE, TRIM CODE 16 AND MACRO
.include benches/macro.spice

* The limiter tap is set too, because the xhigh_po divider can overflow in Newton steps that start far from it.
.ic v(vddr)=3.0 v(vout)=1.8 v(xdut.limfb)=0.97
.save v(vddr) v(vout) v(pgood) v(isense)
.control
set num_threads=1

* At no load only the quiescent current discharges 220 nF, which takes tens of milliseconds.
op
let il = v(isense)
if il > 0
  tran 20n 1m 0 1u
else
  tran 20n 80m 0 20u
end
* PGOOD just before the carrier stops, and v(vout) where v(pgood) first falls through 0.9 V after it
meas tran pg_on find v(pgood) at=59u
meas tran vout_fall find v(vout) when v(pgood)=0.9 fall=1 td=60u
echo "PGOOD before removal: $&pg_on V"
echo "vout_fall = $&vout_fall"
.endc
.end
