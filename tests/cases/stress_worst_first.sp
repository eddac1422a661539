* Stress fixture with the worst device first
.subckt trio a b c
r1 a b 1k
r2 a 0 1k
r3 c 0 1k
.ends trio

* DRIVE
* At 1 ms a is 3 V and b is -2 V, so r1 sees 5 V, r2 3 V and r3 1 V.
va a 0 pwl(0 0 1m 3 2m 0)
vb b 0 pwl(0 0 1m -2 2m 0)
vc c 0 pwl(0 0 1m 1 2m 0)
xdut a b c trio

* OUTSIDE THE INSTANCE
vd d 0 pwl(0 0 1m 8 2m 0)
rd d 0 1k

.control
set filetype=binary
tran 10u 2m
write stress.raw
listing e > stress.listing
.endc
.end
