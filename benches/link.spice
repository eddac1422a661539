.subckt link P N amp=4 ton=1n toff=1

* CARRIER
* The envelope rises at ton and falls at toff, each edge 1 us long.
venv env 0 pwl(0 0 {ton} 0 {ton+1u} 1 {toff} 1 {toff+1u} 0)
bsrc src N v = {amp}*v(env)*sin(6.283185307e6*time)

* SOURCE, COIL (Q 5.5 AT 1 MHZ) AND SERIES TUNING
rsrc src coil 100
lcoil coil loss 10u
rloss loss tune 11.4
ctune tune P 2.533n
.ends link
