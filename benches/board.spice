.subckt board RXIN ENV pin_dbm=-50 drive=0

* PROGRAMMER
* EMF of 2 sqrt(2 R P) peak behind 50 Ohm, keyed by ENV (0 to 1), at the centre of the band (403.5 MHz).
* drive is the AC magnitude of a 0 V source in series, for benches that measure the match with .ac.
.param emf = {2*sqrt(100*10**((pin_dbm - 30)/10))}
bsrc src 0 v = {emf}*v(ENV)*sin(2.535265e9*time)
vac src test dc 0 ac {drive}
rsrc test a 50

* MATCH
* Tuned at tt with cells/envdet.spice on RXIN: a grid and then a Nelder-Mead search of .ac at 403.5 MHz
* over lm and csh for the largest v(RXIN). With the detector's 100 kOhm gate bias RXIN sits 28.3 dB
* above the matched-load voltage (rx_noise's match_db), within 0.1 dB of the best of a grid over lm
* from 483 to 505 nH and csh from 0.5 to 6.2 pF, since the resistor lowers the tank's Q; the values
* stand. The same values serve every corner. The inductor's Q of 40 is its series resistor.
csh a 0 5.78p
lm a loss 485.5n
rloss loss b 30.77
cblk b RXIN 22p $ DC block; with the on-chip 100 kOhm it sets the gate bias time constant, 2.2 us
cpad RXIN 0 0.3p $ pad and ESD
.ends board
