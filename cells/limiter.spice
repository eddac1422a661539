.subckt limiter VDDR FB VREF IBIAS VSS

* BIAS
* Long devices for matching. Tail 0.5 uA, detector tail 0.12 uA, pre-bias 0.06 uA
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDT dtail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPK pbias IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
* FB drives the diode side, so a rising FB raises the shunt gate.
* L = 2 and 4 keep the drain-induced offset near 4 mV at the threshold.
XM1 mir FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 gate VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP1 mir mir VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 gate mir VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SLEW BOOST
* The detector pair is skewed (16 against 12 um) and its mirror copies under a fifth of the FB side,
* so the boost node rises only once FB leads VREF by about 20 mV and stays low in regulation.
* It then switches about 55 uA into the OTA tail.
XM5 sense FB dtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 boost VREF dtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP7 sense sense VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP8 boost sense VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4 ad=0.41 as=0.41 pd=3.38 ps=3.38
* Switch, then a 1:150 copy of the bias diode that caps the boost
XMBS tail boost bsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBL bsrc IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=4 nf=10 ad=87 as=87 pd=305.8 ps=305.8

* GATE PRE-BIAS
* One shunt finger (XMR1) carries the replica current. The clamp XMCL runs far denser than its twin XMR2,
* so the idle gate rests about 0.2 V below the replica, where the shunt draws under 0.1 uA at 3.3 V.
* Pre-bias current source from VDDR
XMPP1 pbias pbias VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP2 clamp pbias VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 clamp clamp replica VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCL VDDR clamp gate VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SHUNT
* 10 fingers of 16 um, 15 mA near 1 V of overdrive
XMSH VDDR gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=10 ad=46.4 as=46.4 pd=165.8 ps=165.8

* COMPENSATION
* 1.8 MOhm and 40 pF put the zero near 2.2 kHz, under the 3.8 kHz crossover at 100 uA
XRC gate comp VSS sky130_fd_pr__res_high_po w=0.35 l=1800
XCC comp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
.ends limiter
