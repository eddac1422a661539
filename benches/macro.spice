* REFERENCE AND TRIM CODE 16
vrefsrc vrefs 0 {vref}
rref vrefs vref 10k
rt4 vout trim4 10k
rt3 trim3 0 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k

* MACRO
xdut rfp rfn vddr vout vref trim4 trim3 trim2 trim1 trim0 pgood 0 cumora
cpgin pgood 0 10f
