.subckt cumora RFP RFN VDDR VOUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PGOOD VSS

* BLOCKS
xrect RFP RFN VDDR wellp welln VSS rectifier
xtrim VDDR limfb TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trimdiv
xlim VDDR limfb VREF ilim VSS limiter
xbias VDDR ilim ildo ifol ipg VSS bias
xldo VDDR VREF ldofb VOUT ildo ifol VSS ldo
xdiv VOUT ldofb pgfb VSS ldodiv
xpg VDDR VOUT pgfb VREF ipg PGOOD VSS pgood

* SUBSTRATE PNP ESTIMATES
* The p+ source, the floating well and the substrate form the kit's vertical PNP, which BSIM leaves out.
* It stays here after extraction, because extraction does not produce it.
* m = 39 scales the 11.56 um2 emitter to the 452 um2 of p+ source drawn on each RF pin
xqp VSS wellp RFP sky130_fd_pr__pnp_05v5_W3p40L3p40 m=39
xqn VSS welln RFN sky130_fd_pr__pnp_05v5_W3p40L3p40 m=39

* WIRE ESTIMATES
Cwrfp RFP VSS 1p
Cwrfn RFN VSS 1p
Cwvddr VDDR VSS 2p
Cwvout VOUT VSS 1p
Cwlimfb limfb VSS 20f
Cwldofb ldofb VSS 20f
Cwpgfb pgfb VSS 20f
Cwilim ilim VSS 30f
Cwildo ildo VSS 30f
Cwifol ifol VSS 30f
Cwipg ipg VSS 30f
Cwpgood PGOOD VSS 20f
.ends cumora
