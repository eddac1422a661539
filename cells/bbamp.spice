.subckt bbamp VOUT ENVP ENVN AMPP AMPN SETTLE1 SETTLE2 IBIAS VSS

* BIAS AND COMMON-MODE REFERENCE
* IAMP flows through two diodes; the top (IBIAS, about 0.93 V) is the output common-mode reference.
xvc IBIAS IBIAS nbias VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETTLE INVERTERS
xs1p settle1b SETTLE1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n settle1b SETTLE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p settle2b SETTLE2 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n settle2b SETTLE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STAGE 1
xc1p ENVP x1n sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.17 pF
xc1n ENVN x1p sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xf1p o1p x1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF
xf1n o1n x1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xt1 t1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=21.2 l=4 ad=6.148 as=6.148 pd=42.98 ps=42.98 $ 1.6 uA, most of the budget, for noise
xi1p o1n x1p t1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 against flicker noise
xi1n o1p x1n t1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl1p o1p cm1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so its noise current is small
xl1n o1n cm1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1p o1p VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ with the next stage, sets the pole
xo1n o1n VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* STAGE 1 PSEUDO-RESISTORS AND RESET
* Four diode-connected PMOS in series, each well tied to its source, so no junction is reverse biased
* and the corner stays at 12 Hz at ff_hot. A biased well would leak into the input through GMIN.
xr1pa m1pa m1pa o1p o1p sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1pb m1p m1p m1pa m1pa sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1pc m1p m1p m1pb m1pb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1pd m1pb m1pb x1n x1n sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1na m1na m1na o1n o1n sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1nb m1n m1n m1na m1na sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1nc m1n m1n m1nb m1nb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1nd m1nb m1nb x1p x1p sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1p o1p settle1b x1n x1n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1n o1n settle1b x1p x1p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STAGE 1 COMMON-MODE FEEDBACK
* The reference-side currents set the load gate, so a rising output common mode turns the loads down.
xct1a c1a nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct1b c1b nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs1a VOUT o1p c1a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1a cm1 IBIAS c1a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1b VOUT o1n c1b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1b cm1 IBIAS c1b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd1 cm1 cm1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The loads' gates make cm1 a slow node. These capacitors carry the output common mode straight to
* it, which damps the common-mode loop; differential currents cancel at cm1.
xk1p o1p cm1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xk1n o1n cm1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* STAGE 2
xc2p o1p x2n sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 $ 0.7 pF
xc2n o1n x2p sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xf2p AMPP x2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xf2n AMPN x2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xt2 t2 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5 l=4 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ 0.6 uA
xi2p AMPN x2p t2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 for offset; its offset reaches the slicer at unity gain
xi2n AMPP x2n t2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2p AMPP cm2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, small offset against the pair
xl2n AMPN cm2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STAGE 2 PSEUDO-RESISTORS AND RESET
xr2pa m2pa m2pa AMPP AMPP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2pb m2p m2p m2pa m2pa sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2pc m2p m2p m2pb m2pb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2pd m2pb m2pb x2n x2n sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2na m2na m2na AMPN AMPN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2nb m2n m2n m2na m2na sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2nc m2n m2n m2nb m2nb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2nd m2nb m2nb x2p x2p sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2p AMPP settle2b x2n x2n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2n AMPN settle2b x2p x2p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STAGE 2 COMMON-MODE FEEDBACK
xct2a c2a nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct2b c2b nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs2a VOUT AMPP c2a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr2a cm2 IBIAS c2a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2b VOUT AMPN c2b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr2b cm2 IBIAS c2b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2 cm2 cm2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk2p AMPP cm2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xk2n AMPN cm2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* WIRE ESTIMATES
Cwx1p x1p VSS 5f
Cwx1n x1n VSS 5f
Cwx2p x2p VSS 5f
Cwx2n x2n VSS 5f
Cwcm1 cm1 VSS 5f
Cwcm2 cm2 VSS 5f
.ends bbamp
