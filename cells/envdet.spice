.subckt envdet VOUT RXIN ENVP ENVN IBIAS VSS

* GATE BIAS STACK
* IDET flows through a copy of the followers (xa) and the tail reference (xb), so the followers' sources
* sit at xb's gate voltage and the tails stay saturated. The top of the stack (IBIAS) is the gate bias.
* xa and the followers sit in deep n-wells with their p-wells tied to their sources.
* The stack is twelve units for the 3 uA of IDET, each at the followers' current density. The
* replica's capacitor follows the process and the board's DC block does not, so while the gate bias
* charges, the two gates differ by the charging current times 100 kOhm times that share (14 mV at
* ss_cold); 3 uA ends the charging within about 50 us of RXEN, before SETTLE1 releases the amplifier.
* m shares one mismatch draw, which is common to both gates.
xa IBIAS IBIAS nb nb sky130_fd_pr__nfet_01v8_lvt w=1.14 l=1 ad=0.331 as=0.331 pd=2.86 ps=2.86 m=12 $ the followers' current density at 0.25 uA a unit
xb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12

* GATE BIAS RESISTORS
* Each gate reaches the stack through 100 kOhm into about 22.3 pF: the board's DC-blocking capacitor and
* the pin at RXIN, and xcr at the replica. Both gates then carry the stack's noise alike, so it cancels
* in ENVP - ENVN. The carrier shifts the detector gate's mean by about 1.6 mV over a 20 us burst at
* -50 dBm, and the 2.2 us time constant lets that shift die within a bit. With 1 MOhm it decayed over
* 22 us into the following bits and held RXD low through them.
* xcr is a MIM capacitor because a MOS capacitor loses most of its value below threshold and would lead
* the detector's gate during start-up. res_xhigh_po is noiseless in ngspice, so benches add the noise
* of xrb and xrr themselves.
xrb IBIAS RXIN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.5
xrr IBIAS vr VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.5
xcr vr VSS sky130_fd_pr__cap_mim_m3_1 w=105.5 l=105.5 $ 22.3 pF, the board's 22 pF and the pin

* DETECTOR AND REPLICA
* With the p-well on the source, the gate faces only the source and VOUT. At -20 dBm the gate swings
* about 0.8 V peak through the board match at tt (rx_stress). No body effect also raises the detector's
* gain by n.
xdp VOUT RXIN ENVP ENVP sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 17 fF of gate; lvt for its low flicker noise
xdn VOUT vr ENVN ENVN sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp ENVP nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.85 l=4 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ 0.875 uA with the stack's drain voltage
xtn ENVN nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.85 l=4 ad=0.827 as=0.827 pd=6.28 ps=6.28
xcp ENVP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, RF filter
xcn ENVN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE ESTIMATES
Cwrxin RXIN VSS 10f
Cwnb nb VSS 5f
.ends envdet
