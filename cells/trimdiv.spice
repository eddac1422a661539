.subckt trimdiv VDDR FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS

* UPPER STRING
* 21 units of 116 kOhm, 1.05 uA at 3.7 V
XRT1 VDDR t1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT2 t1 t2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT3 t2 t3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT4 t3 t4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT5 t4 t5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT6 t5 t6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT7 t6 t7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT8 t7 t8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT9 t8 t9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT10 t9 t10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT11 t10 t11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT12 t11 t12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT13 t12 t13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT14 t13 t14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT15 t14 t15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT16 t15 t16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT17 t16 t17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT18 t17 t18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT19 t18 t19 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT20 t19 t20 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20
XRT21 t20 FB VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.20

* FIXED LOWER STRING
* 9 units, 7/3 of it above FB sets 4.0 V with every segment shorted
XRB1 FB b1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB2 b1 b2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB3 b2 b3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB4 b3 b4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB5 b4 b5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB6 b5 b6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB7 b6 b7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB8 b7 b8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57
XRB9 b8 s4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=35.57

* TRIM SEGMENTS
* LSB unit 8.9 kOhm. Bits 3 and 4 use 4-unit resistors, with the head resistance taken out of the length.
XR4A s4 s4a VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.21
XR4B s4a s4b VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.21
XR4C s4b s4c VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.21
XR4D s4c s3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.21
XR3A s3 s3a VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.21
XR3B s3a s2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.21
XR2A s2 s2a VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.82
XR2B s2a s2b VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.82
XR2C s2b s2c VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.82
XR2D s2c s1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.82
XR1A s1 s1a VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.82
XR1B s1a s0 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.82
XR0A s0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2.82

* SEGMENT SWITCHES
* Each on-resistance is under 5 % of its segment at a 1.8 V gate
XMS4 s4 TRIM4 s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 s3 TRIM3 s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2 s2 TRIM2 s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1 s1 TRIM1 s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS0 s0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE ESTIMATES
Cwfb FB VSS 15f
.ends trimdiv
