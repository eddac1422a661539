.subckt ldo VDDR VREF FB VOUT IOTA IFOL VSS

* SOFT START
* VREF reaches the OTA through 4 MOhm and 7 pF (about 30 us), so VOUT ramps once the OTA wakes up.
* hold follows VDDR through xch while the bias is off and keeps ref discharged until ILDO arrives.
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
xch VDDR hold sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, well above the xrst gate
xhd hold IOTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA once the bias runs

* OTA
xtd IOTA IOTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA from the bias
xt tail IOTA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1 mir FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L 1 against DIBL offset
xm2 ota ref tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 mir mir VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 ota mir VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPENSATION
* The OTA output pole sits near 4 kHz and the zero near 50 kHz, so above the zero the OTA gain is
* gm times 1.8 MOhm (about 13). That keeps the 2 mA crossover near 100 kHz, well below the pass-gate pole.
xrz1 ota rz1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz2 rz1 rz2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz3 rz2 rz3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz4 rz3 rz4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz5 rz4 rz5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz6 rz5 rz6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz7 rz6 rz7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz8 rz7 rz8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrz9 rz8 cz VSS sky130_fd_pr__res_high_po w=0.35 l=200
xcc cz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* FOLLOWER
xfd IFOL IFOL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA from the bias
xfm fsrc IFOL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.25 uA
xfp fsrc fsrc VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfs pg fsrc VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA into the pass gate
* xrf is a 1:400 replica of the pass device. It adds 5 uA to the follower at 2 mA and nothing at no load,
* and it holds the pass gate near VDDR while the bias is off.
xrf pg pg VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xf VSS ota pg pg sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ own well tied to its source

* DROPOUT PULL-DOWN
* xdet sinks the whole 0.2 uA while the OTA output is above about 0.6 V. Near dropout the current
* turns to xdd and is mirrored 80 times onto the pass gate.
xds det fsrc VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 uA
xdet det ota VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small gate on the OTA output
xdd det det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short, keeps the det pole fast
xpd pg det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16 uA at most

* PASS DEVICE
xpa VOUT pg VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 ad=261 as=261 pd=1801 ps=1801 $ 1.8 mm in two halves
xpb VOUT pg VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 ad=261 as=261 pd=1801 ps=1801

* WIRE ESTIMATES
Cwota ota VSS 10f
Cwpg pg VSS 50f
Cwtail tail VSS 10f
Cwref ref VSS 10f
.ends ldo
