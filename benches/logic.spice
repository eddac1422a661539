.subckt logic CLK RXD CARRIER PGOOD RXEN THR3 THR2 THR1 THR0 SETTLE1 SETTLE2 WAKE ERROR
+ DIV7 DIV6 DIV5 DIV4 DIV3 DIV2 DIV1 DIV0 VPWR VGND

* FIRST CELLS
* Each input port enters the synthesised netlist through a buffer, and CLK through the root of its
* tree. Their transistor netlists load the analog outputs, and the bridges take their delays.
xclk CLK VGND VGND VPWR VPWR clkx sky130_fd_sc_hd__clkbuf_1
xrxd RXD VGND VGND VPWR VPWR rxdx sky130_fd_sc_hd__buf_1
xcarrier CARRIER VGND VGND VPWR VPWR carrierx sky130_fd_sc_hd__buf_1
xpgood PGOOD VGND VGND VPWR VPWR pgoodx sky130_fd_sc_hd__buf_1
xrxen RXEN VGND VGND VPWR VPWR rxenx sky130_fd_sc_hd__buf_1
Cclkx clkx VGND 2f
Crxdx rxdx VGND 2f
Ccarrierx carrierx VGND 2f
Cpgoodx pgoodx VGND 2f
Crxenx rxenx VGND 2f

* BRIDGES INTO THE LOGIC
* A single threshold, because an input between two thresholds reaches Icarus as x, and Icarus
* takes 0 to x and x to 1 as two rising edges. Delays are the buffers' at tt with 2 fF.
ain [CLK RXD CARRIER PGOOD RXEN] [dclk drxd dcarrier dpgood drxen] inbridge
.model inbridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=60p fall_delay=69p

* PACKET LOGIC
* The wrapper takes {clk, rxd, carrier, pgood, rxen} and gives {divider, repetition, duration,
* wake, error, thr, settle1, settle2}, most significant bit first.
adut [dclk drxd dcarrier dpgood drxen]
+ [d7 d6 d5 d4 d3 d2 d1 d0 r7 r6 r5 r4 r3 r2 r1 r0 u7 u6 u5 u4 u3 u2 u1 u0
+  dwake derror dthr3 dthr2 dthr1 dthr0 dsettle1 dsettle2] packet
.model packet d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/packet.vvp"]

* BRIDGES OUT
* Edges of a register's output (sky130_fd_sc_hd__dfrtp_1 at tt with 2 fF)
aout [dthr3 dthr2 dthr1 dthr0 dsettle1 dsettle2 dwake derror d7 d6 d5 d4 d3 d2 d1 d0]
+ [THR3 THR2 THR1 THR0 SETTLE1 SETTLE2 WAKE ERROR DIV7 DIV6 DIV5 DIV4 DIV3 DIV2 DIV1 DIV0] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd} t_rise=35p t_fall=33p
.ends logic
