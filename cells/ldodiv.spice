.subckt ldodiv VOUT FB PGFB VSS

* UPPER STRING
* 51 equal units of about 35.8 kOhm (1.82 MOhm, 1.0 uA at 1.8 V); equal units keep the head resistance out of the ratios
XRA1 VOUT a1 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA2 a1 a2 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA3 a2 a3 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA4 a3 a4 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA5 a4 a5 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA6 a5 a6 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA7 a6 a7 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA8 a7 a8 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA9 a8 a9 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA10 a9 a10 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA11 a10 a11 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA12 a11 a12 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA13 a12 a13 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA14 a13 a14 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRA15 a14 PGFB VSS sky130_fd_pr__res_high_po w=0.35 l=35

* POWER-GOOD STEP
* PGFB at 36/51 of VOUT, so the tap equals VREF at VOUT = 1.70 V
XRB1 PGFB b1 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRB2 b1 FB VSS sky130_fd_pr__res_high_po w=0.35 l=35

* LOWER STRING
* FB at 34/51 of VOUT, 1.2 V at 1.8 V
XRC1 FB c1 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC2 c1 c2 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC3 c2 c3 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC4 c3 c4 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC5 c4 c5 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC6 c5 c6 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC7 c6 c7 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC8 c7 c8 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC9 c8 c9 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC10 c9 c10 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC11 c10 c11 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC12 c11 c12 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC13 c12 c13 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC14 c13 c14 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC15 c14 c15 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC16 c15 c16 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC17 c16 c17 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC18 c17 c18 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC19 c18 c19 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC20 c19 c20 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC21 c20 c21 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC22 c21 c22 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC23 c22 c23 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC24 c23 c24 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC25 c24 c25 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC26 c25 c26 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC27 c26 c27 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC28 c27 c28 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC29 c28 c29 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC30 c29 c30 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC31 c30 c31 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC32 c31 c32 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC33 c32 c33 VSS sky130_fd_pr__res_high_po w=0.35 l=35
XRC34 c33 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35

* WIRE ESTIMATES
Cwfb FB VSS 10f
Cwpg PGFB VSS 10f
.ends ldodiv
