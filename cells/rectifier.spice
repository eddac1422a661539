.subckt rectifier RFP RFN VDDR WELLP WELLN VSS

* PMOS DIODES
* Each device sits in its own floating n-well, so the well is the WELLP or WELLN pin and never VDDR.
* 100 fingers of 30 um, drop at 2 mA sets the conversion ratio. Junction areas are the drawn
* ones, with shared strips.
XMP1 VDDR VDDR RFP WELLP sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=100
+ ad=452 as=452 pd=3150 ps=3150
XMP2 VDDR VDDR RFN WELLN sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=100
+ ad=452 as=452 pd=3150 ps=3150

* CROSS-COUPLED SWITCHES
* 40 fingers of 25 um, a third of the PMOS width
XMN1 RFP RFN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=40
+ ad=152 as=145 pd=1062 ps=1012
XMN2 RFN RFP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=40
+ ad=152 as=145 pd=1062 ps=1012

* WELL TIES
* About 10 kOhm each. The well floats up toward the conducting source and lowers |Vth|,
* while the resistor keeps the body diode from carrying the charging current.
XRWP WELLP VDDR VSS sky130_fd_pr__res_high_po w=0.69 l=20
XRWN WELLN VDDR VSS sky130_fd_pr__res_high_po w=0.69 l=20
.ends rectifier
