Trim divider span about 3.7 V

* SUPPLY, REFERENCE AND CODE
vdd vddr 0 3.7
vrefsrc vref 0 {vref}
vt4 code4 0 0
vt3 code3 0 0
vt2 code2 0 0
vt1 code1 0 0
vt0 code0 0 0
rt4 code4 trim4 10k
rt3 code3 trim3 10k
rt2 code2 trim2 10k
rt1 code1 trim1 10k
rt0 code0 trim0 10k

* DIVIDER
xtrim vddr fb trim4 trim3 trim2 trim1 trim0 0 trimdiv

* NEXT STAGE
* gates of the limiter's OTA and detector inputs
xin1 0 fb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xin5 0 fb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* The xhigh_po model has false operating points far from the real one, so the tap starts near it.
.nodeset v(fb)=1.2

.control
set num_threads=1

* CODE 0, EVERY SEGMENT IN THE STRING
dc vdd 3.0 4.4 0.002
meas dc vddr_code0 when v(fb)=v(vref)
set code0 = "$&vddr_code0"

* CODE 31, EVERY SEGMENT SHORTED
alter vt4 dc = 1.8
alter vt3 dc = 1.8
alter vt2 dc = 1.8
alter vt1 dc = 1.8
alter vt0 dc = 1.8
dc vdd 3.0 4.4 0.002
meas dc vddr_code31 when v(fb)=v(vref)

* SPAN
* the smaller distance of the two ends from 3.7 V
let below = 3.7 - $code0
let above = vddr_code31 - 3.7
let span_mv = 1000 * below
if above < below
  let span_mv = 1000 * above
end
echo "code 0 at $code0 V, code 31 at $&vddr_code31 V"
echo "span_mv = $&span_mv"
.endc
.end
