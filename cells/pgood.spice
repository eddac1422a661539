.subckt pgood VDDR VOUT PGFB VREF IBIAS PGOOD VSS

* BIAS SINK AND TAIL
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA in weak inversion
XMT tail IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA tail, for a short delay on a falling VOUT
XMS decide IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, twice the worst pull-up

* INPUT PAIR
XM1 ref VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 against offset
XM2 sense PGFB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 against offset

* HYSTERETIC LOAD
* The cross-coupled pair at 1.375 times the diodes gives about 28 mV of hysteresis at VOUT.
XM3 ref ref VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.5 uA
XM4 sense sense VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.5 uA
XM5 ref sense VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=5.5 l=4 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ hysteresis ratio
XM6 sense ref VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=5.5 l=4 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ hysteresis ratio

* DECISION NODE
XM7 decide ref VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8, beats the sink; short, so its gate does not slow the latch
* Always-on pull-up toward not-good, about 0.2 uA at 3.3 V, so PGOOD falls once the bias is gone.
XMU1 up1 VSS VDDR VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ eight of the longest binned L
XMU2 up2 VSS up1 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3 up3 VSS up2 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4 up4 VSS up3 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU5 up5 VSS up4 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU6 up6 VSS up5 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU7 up7 VSS up6 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU8 decide VSS up7 VDDR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTER ON VOUT
XN1 PGOOD decide VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 fF of routing
XP1 PGOOD decide VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 fF of routing

* WIRE ESTIMATES
Cwref ref VSS 5f
Cwsense sense VSS 5f
Cwdecide decide VSS 5f
.ends pgood
