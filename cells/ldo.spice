.subckt ldo VDDR VREF FB VOUT IOTA IFOL VSS

* SOFT START
* VREF reaches the OTA through 4 MOhm and 7 pF (about 30 us), so VOUT ramps once the OTA wakes up.
* hold follows VDDR through xch while the bias is off. It keeps ref discharged, the OTA output high and the
* follower source fully on, so the pass device stays off until ILDO arrives.
xrs1 VREF rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs8 rs7 rs8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs9 rs8 rs9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs10 rs9 rs10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs12 rs11 rs12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs13 rs12 rs13 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs14 rs13 rs14 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs15 rs14 rs15 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs16 rs15 rs16 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs17 rs16 rs17 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs18 rs17 rs18 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs19 rs18 rs19 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrs20 rs19 ref VSS sky130_fd_pr__res_high_po w=0.35 l=200
xcs ref VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrst ref hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch VDDR hold sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, well above the gates on hold
xhd hold IOTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA once the bias runs
xhf fsrc hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate to VDDR
xhm mir hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OTA output to VDDR

* OTA
xtd IOTA IOTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA from the bias
xt tail IOTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA, sets gm for the gain of 40
xm1 mir FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, L 1 against DIBL offset
xm2 ota ref tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 mir mir VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ area against offset
xm4 ota mir VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LOAD RESISTOR
* 14 units (about 2.8 MOhm) set the gain near 40 and keep the output pole above 3 MHz.
* Both ends sit at the same voltage at balance, so the resistor adds no offset.
xrl1 ota rl1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl2 rl1 rl2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl3 rl2 rl3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl4 rl3 rl4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl5 rl4 rl5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl6 rl5 rl6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl7 rl6 rl7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl8 rl7 rl8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl9 rl8 rl9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl10 rl9 rl10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl11 rl10 rl11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl12 rl11 rl12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl13 rl12 rl13 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrl14 rl13 mir VSS sky130_fd_pr__res_high_po w=0.35 l=200

* FOLLOWER
xfd IFOL IFOL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA from the bias
xfm fsrc IFOL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA at no load
xfp fsrc fsrc VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfs pg fsrc VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* xls drops the OTA output by one NMOS gate voltage, so the follower can take the pass gate lower.
* Its body is tied to its source in a deep n-well to avoid the body effect near 4 V.
xls VDDR ota shift shift sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ level shift, own p-well
xlm shift IFOL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA
xf VSS shift pg pg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ own n-well tied to its source

* LOAD TRACKING
* The replica current is added to fsrc, so the follower current grows with the load and its pole
* stays above the crossover. The pass gate sees no diode.
xrf rep pg VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 1:800 of the pass device, 2.5 uA at 2 mA
xrd rep rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrm fsrc rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DROPOUT PULL-DOWN
* The follower takes the pass gate down to about 1 V at ss and -20 C. Below that, as at ss and 2.2 V with full load,
* xdet releases part of its 1 uA to xdd and xpd pulls the gate down. The source resistors set the
* detector gain and the 10:1 mirror ratio.
xdb dbias IFOL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp dbias dbias VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xds det dbias VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA
xdet det ota dets VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate on the OTA output
xrdet dets VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kOhm
xdd det det dds VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for matching
xrdd dds VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
xpd pg det pds VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA at most
xrpd pds VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ a tenth of xrdd

* PASS DEVICE
xpa VOUT pg VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 ad=261 as=261 pd=1800.58 ps=1800.58 $ 1.8 mm in two halves
xpb VOUT pg VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 ad=261 as=261 pd=1800.58 ps=1800.58

* WIRE ESTIMATES
Cwota ota VSS 10f
Cwshift shift VSS 10f
Cwpg pg VSS 50f
Cwtail tail VSS 10f
Cwref ref VSS 10f
.ends ldo
