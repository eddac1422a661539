* Trim fixture: binary segments above the tap, so a set bit lowers the threshold
.subckt trimdiv VDDR FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
rtop VDDR s4 1.87Meg
r4 s4 s3 160k
r3 s3 s2 80k
r2 s2 s1 40k
r1 s1 s0 20k
r0 s0 FB 10k
rbottom FB VSS 1Meg
s4 s4 s3 TRIM4 VSS segment
s3 s3 s2 TRIM3 VSS segment
s2 s2 s1 TRIM2 VSS segment
s1 s1 s0 TRIM1 VSS segment
s0 s0 FB TRIM0 VSS segment
.model segment sw vt=0.9 vh=0.1 ron=1m roff=1e12
.ends trimdiv

.subckt limiter VDDR FB VREF IBIAS VSS
rbias IBIAS VSS 1Meg
* 100 uA flows 5.49 mV below the null (5 mV times atanh(0.8))
bshunt VDDR VSS i = 0.5m*(1 + tanh((v(FB) - v(VREF))/5m))
.ends limiter

.subckt bias VDDR ILIM ILDO IFOL IPG VSS
ilim VDDR ILIM 0.5u
ildo VDDR ILDO 0.5u
ifol VDDR IFOL 0.5u
ipg VDDR IPG 0.5u
.ends bias
