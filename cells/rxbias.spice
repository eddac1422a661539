.subckt rxbias VOUT RXEN IDET IAMP ISLC ICLK VSS

* ENABLE
xip rxenb RXEN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin rxenb RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CORE
xp1 vp vp VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vn vp VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 0.25 uA
xn2 vp vn vr VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 8 times xn1, one device for one mismatch draw
xr vr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=277 $ Ut ln 8 over 0.25 uA

* OFF STATE
xop vp RXEN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon vn rxenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* A copy of the core current lifts z, so the start-up path draws no current once the core runs.
* z is cleared while RXEN is low and has only leakage to VSS otherwise, which is enough because
* the core's zero state is unstable (loop gain 8) and only needs the first push.
xs1 z vp VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 60 nA into z
xsr z rxenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xyp1 ny z VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xyp2 y rxenb ny VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xyn1 y z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xyn2 y rxenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 vp y vn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ from the mirror diode into xn1

* OUTPUTS
* IDET is twelve times the others, 3 uA: it charges the detector's gate bias, 44.6 pF through
* 100 kOhm, within about 50 us of RXEN rising at ss_cold (0.25 uA took 450 us).
xod IDET vp VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
xoa IAMP vp VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xos ISLC vp VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoc ICLK vp VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT CLAMPS
* While RXEN is low each output is held at VSS, so a consumer's bias and the charge stored on its
* gate-bias capacitors drain away instead of keeping its devices on for milliseconds.
xkd IDET rxenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xka IAMP rxenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xks ISLC rxenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkc ICLK rxenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
Cwvp vp VSS 10f
Cwvn vn VSS 5f
Cwvr vr VSS 5f
Cwy y VSS 2f
Cwz z VSS 2f
Cwrxenb rxenb VSS 2f
.ends rxbias
