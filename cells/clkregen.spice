.subckt clkregen VOUT RFP RXEN CLK CARRIER ICLK VSS

* INPUT
* RFP drives only the gate of the thick-oxide device, and its drain x swings between VSS and VOUT.
xin x RFP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Weak pull-up, about 0.15 uA, flowing only while RFP is high
xpu1 pu1 VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu2 pu2 VSS pu1 VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu3 pu3 VSS pu2 VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpu4 x VSS pu3 VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SCHMITT TRIGGER
* Short devices keep x light, and the long devices at either end limit the crowbar current.
xsps st VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp1 sp x st VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 s x sp VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 sp s VSS VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 s x sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 sn x sb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 sn s VOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsns sb VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RING FILTER
* RFP rings for up to 30 ns as it rises, and x and s follow it. r falls at once when s rises but
* takes 40 to 70 ns through the resistor to reach the sharpener's threshold, so a ring back never
* gets through, and CLK stays high that much longer. A long device in place of the resistor would
* dump its channel charge onto r.
xfp fa s VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfr fa r VSS sky130_fd_pr__res_xhigh_po w=0.35 l=470 $ about 3.5 MOhm
xfn r s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr r VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* SHARPENER
* A second starved Schmitt trigger turns the slow edge of r into a fast one for the buffer.
xqps qt VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqp1 qp r qt VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp2 q r qp VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp3 qp q VSS VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 q r qn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn1 qn r qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn3 qn q VOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqns qb VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BUFFER
xbp1 clkb q VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 clkb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 CLK clkb VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 CLK clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EDGE DELAYS
* Two inverters starved at both ends and loaded by MIM capacitors delay CLK and its complement by
* 3 to 7 ns. The long devices sit away from the outputs, because their gate-drain capacitance
* would kick the delayed nodes past the rails on every CLK edge.
xdps1 dt1 VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1 dlyb CLK dt1 VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1 dlyb CLK db1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdns1 db1 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd1 dlyb VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdps2 dt2 VSS VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 dly clkb dt2 VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2 dly clkb db2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdns2 db2 VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2 dly VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* TIMER RESET
* Each pair conducts for the edge delay after one CLK edge, so the timer is refilled on both edges.
* The device that turns off on the edge sits next to the timer, so the middle node floats from the
* timer's level and its gate kick cannot lift it far above VOUT.
xrp1 rr dly VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 timer clkb rr VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp1 rf dlyb VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp2 timer CLK rf VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TIMER
xid ICLK ICLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two devices of the diode's width in series track it across corners better than one narrow device.
xis1 timer ICLK sk VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about an eighth of ICLK
xis2 sk ICLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct timer VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 5 us from VOUT to the NAND threshold

* CARRIER
xcp1 nc timer VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2 nc RXEN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1 nc timer cn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2 cn RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop CARRIER nc VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon CARRIER nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
Cwx x VSS 3f
Cwpu1 pu1 VSS 0.5f
Cwpu2 pu2 VSS 0.5f
Cwpu3 pu3 VSS 0.5f
Cwst st VSS 0.5f
Cwsp sp VSS 0.5f
Cws s VSS 2f
Cwsn sn VSS 0.5f
Cwsb sb VSS 0.5f
Cwfa fa VSS 0.5f
Cwr r VSS 2f
Cwqt qt VSS 0.5f
Cwqp qp VSS 0.5f
Cwq q VSS 2f
Cwqn qn VSS 0.5f
Cwqb qb VSS 0.5f
Cwclkb clkb VSS 2f
Cwdt1 dt1 VSS 0.5f
Cwdb1 db1 VSS 0.5f
Cwdlyb dlyb VSS 2f
Cwdt2 dt2 VSS 0.5f
Cwdb2 db2 VSS 0.5f
Cwdly dly VSS 2f
Cwrr rr VSS 1f
Cwrf rf VSS 1f
Cwtimer timer VSS 5f
Cwsk sk VSS 0.5f
Cwnc nc VSS 2f
Cwcn cn VSS 0.5f
Cwiclk ICLK VSS 5f
.ends clkregen
