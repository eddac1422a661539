.subckt board RXIN ENV pin_dbm=-50 drive=0

* PROGRAMMER
* EMF of 2 sqrt(2 R P) peak behind 50 Ohm, keyed by ENV (0 to 1), at the centre of the band (403.5 MHz).
* drive is the AC magnitude of a 0 V source in series, for benches that measure the match with .ac.
.param emf = {2*sqrt(100*10**((pin_dbm - 30)/10))}
bsrc src 0 v = {emf}*v(ENV)*sin(2.535265e9*time)
vac src test dc 0 ac {drive}
rsrc test a 50

* MATCH
* Tuned at tt with cells/envdet.spice on RXIN, by a grid of .ac at 403.5 MHz over lm from 470 to
* 505 nH and csh from 0.01 to 6.5 pF for the largest v(RXIN): 28.1 dB above the matched-load voltage.
* The peak is flat in csh, within 0.2 dB from 0.01 to 6 pF once lm is retuned. The same values serve
* every corner. The inductor's Q of 40 is its series resistor, 2 pi 403.5 MHz lm / 40.
csh a 0 0.5p
lm a loss 480n
rloss loss b 30.42
cblk b RXIN 22p $ DC block; with the on-chip 100 kOhm it sets the gate bias time constant, 2.2 us
cpad RXIN 0 0.3p $ pad and ESD
.ends board
