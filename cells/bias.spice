.subckt bias VDDR ILIM ILDO IFOL IPG VSS

* CORE
xp1 vp vp VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 10 keeps the core alive near 1.6 V, L 4 for supply rejection
xp2 vn vp VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn1 vn vn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ weak inversion at 0.5 uA
xn2 vp vn vr VSS sky130_fd_pr__nfet_g5v0d10v5 w=640 l=2 ad=185.6 as=185.6 pd=1281 ps=1281 $ 8 times xn1, one device for one mismatch draw
xr vr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=175 $ sets 0.5 uA, Ut ln 8 plus the body effect

* START-UP
* The stack holds y high while the core is off and passes only a few nA once xs3 pulls y down.
* The stack is too weak below about 2.2 V, so the capacitor lifts y during a supply ramp.
xs2 vp y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the mirror gate down
xs3 y vn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sinks a quarter of the core current
xcs VDDR y sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 5 times the y node
xu0 u0 u0 VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1 u1 VSS u0 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2 u2 VSS u1 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3 u3 VSS u2 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4 u4 VSS u3 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5 u5 VSS u4 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu6 u6 VSS u5 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu7 u7 VSS u6 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu8 u8 VSS u7 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu9 u9 VSS u8 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu10 y VSS u9 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
xol ILIM vp VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xoo ILDO vp VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xof IFOL vp VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xog IPG vp VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends bias
