* Trim fixture without a limiter, so ngspice stops on the unknown subcircuit
.subckt trimdiv VDDR FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
rtop VDDR FB 2.4Meg
rbottom FB VSS 1Meg
.ends trimdiv

.subckt bias VDDR ILIM ILDO IFOL IPG VSS
ilim VDDR ILIM 0.5u
ildo VDDR ILDO 0.5u
ifol VDDR IFOL 0.5u
ipg VDDR IPG 0.5u
.ends bias
