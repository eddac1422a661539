.subckt slicer VOUT AMPP AMPN THR3 THR2 THR1 THR0 RXEN RXD IBIAS VSS

* BIAS
xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=16 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 0.25 uA from ISLC
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 0.12 uA

* INPUT PAIR AND MIRROR
* The pair runs in weak inversion, so the threshold, set by the DAC's share of the tail, scales with Ut
* as the detector's noise does.
xip d1 AMPP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80 um2, 0.6 mV of offset
xin a AMPN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Each side is three W 1 L 20 devices in series, 60 um long, so the mirror runs in strong inversion and
* adds under 1 mV of offset. lvt keeps the pair's drains in saturation at ss_cold.
xmd1 d1 d1 md1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 md1 d1 md2 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 md2 d1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1 a d1 mo1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 mo1 d1 mo2 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3 mo2 d1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD DAC
* Sinks at node a take current from the AMPP side, so AMPP - AMPN must exceed a positive offset to trip.
xd0 a IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.9 l=16 ad=1.421 as=1.421 pd=10.38 ps=10.38 $ code 0, about 4 sigma of noise
xs0 a THR0 u0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu0 u0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=16 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ one step, 5 nA
xs1 a THR1 u1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1a u1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=16 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xu1b u1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=16 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xs2 a THR2 u2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2 u2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
xs3 a THR3 u3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3 u3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=16 ad=1.276 as=1.276 pd=9.38 ps=9.38

* HYSTERESIS
* A further 2 nA of sink while RXD is high, so a trip holds until the input falls about 12 mV below
* the threshold at code 8.
xsh a RXD h1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1 h1 IBIAS h2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2 h2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
* Node a sits near the tail voltage while idle, so a PMOS stage with a 10 nA sink restores a logic level
* ahead of the gates.
xcs b a VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp c b VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn c b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp RXD c VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq RXD RXEN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn RXD c nn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr nn RXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
Cwa a VSS 5f
Cwb b VSS 2f
Cwd1 d1 VSS 2f
.ends slicer
