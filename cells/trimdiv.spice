.subckt trimdiv VDDR FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS

* UPPER STRING
* 2.40 MOhm, 29 units of 26.21 um, 1.05 uA at 3.7 V. One instance per string keeps the slow xhigh_po
* model to seven devices, and its mismatch equals that of the same length in units.
XRT VDDR FB VSS sky130_fd_pr__res_xhigh_po w=0.69 l=760.09

* FIXED LOWER STRING
* 12 units of 26.21 um, so that code 31 sets 4.09 V
XRB FB s4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=314.52

* TRIM SEGMENTS
* LSB 10.5 kOhm, code 0 at 3.38 V and code 16 at 3.70 V. The heads and the length offset of this
* model cancel, so each length is the LSB length times the bit weight.
XR4 s4 s3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=53.38
XR3 s3 s2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=26.69
XR2 s2 s1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=13.34
XR1 s1 s0 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=6.672
XR0 s0 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=3.336

* SEGMENT SWITCHES
* Each on-resistance is under 5 % of its segment at a 1.8 V gate
XMS4 s4 TRIM4 s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 s3 TRIM3 s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2 s2 TRIM2 s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS1 s1 TRIM1 s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS0 s0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends trimdiv
