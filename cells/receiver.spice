.subckt receiver VOUT RXIN RFP RXEN THR3 THR2 THR1 THR0 SETTLE1 SETTLE2 RXD CLK CARRIER VSS

* BLOCKS
xbias VOUT RXEN idet iamp islc iclk VSS rxbias
xdet VOUT RXIN envp envn idet VSS envdet
xamp VOUT envp envn ampp ampn SETTLE1 SETTLE2 iamp VSS bbamp
xslc VOUT ampp ampn THR3 THR2 THR1 THR0 RXEN RXD islc VSS slicer
xclk VOUT RFP RXEN CLK CARRIER iclk VSS clkregen

* WIRE ESTIMATES
* The detector outputs and the amplifier outputs run as matched pairs.
Cwenvp envp VSS 10f
Cwenvn envn VSS 10f
Cwampp ampp VSS 10f
Cwampn ampn VSS 10f
Cwidet idet VSS 30f
Cwiamp iamp VSS 30f
Cwislc islc VSS 30f
Cwiclk iclk VSS 30f
Cwrfp RFP VSS 20f
Cwrxd RXD VSS 20f
Cwclk CLK VSS 20f
Cwcarrier CARRIER VSS 20f
.ends receiver
