* Cumora limiter at full shunt current, 15 mA forced into VDDR
.param ishunt=15m

* SUPPLY FEED
* VDDR starts from 3.3 V, below the lowest threshold, and the feed rises to 15 mA in 1 us,
* so the limiter catches VDDR near its threshold instead of after a 55 us charge from zero.
ifeed 0 vddr pwl(0 0 2u 0 3u {ishunt})
cres vddr 0 220n
.ic v(vddr)=3.3

* REFERENCE AND TRIM CODE 16
vrefsrc vrefs 0 {vref}
rref vrefs vref 10k
vlogic logic 0 1.8
rt4 logic trim4 10k
rt3 trim3 0 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k

* BLOCKS
xtrim vddr limfb trim4 trim3 trim2 trim1 trim0 0 trimdiv
xlim vddr limfb vref ilim 0 limiter
xbias vddr ilim ildo ifol ipg 0 bias

* The xhigh_po divider has a false operating point with its tap near -2 kV, so the
* initial operating point starts from the tap near its level at 3.3 V.
.nodeset v(limfb)=1.07

* BIAS LOADS
xldo ildo ildo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfol ifol ifol 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpg ipg ipg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
Cwvddr vddr 0 2p
Cwlimfb limfb 0 20f
Cwilim ilim 0 30f
Cwildo ildo 0 30f
Cwifol ifol 0 30f
Cwipg ipg 0 30f

.save v(vddr)
.control
set num_threads=1
tran 50n 500u 0 200n

* SETTLED VDDR
* Highest VDDR from 450 to 500 us. The step leaves the loop ringing for about 150 us while the
* slew boost toggles, and the compensation capacitor then settles over a further 200 us.
meas tran vddr_settled max v(vddr) from=450u to=500u
echo "vddr = $&vddr_settled"
.endc
.end
