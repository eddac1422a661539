* Receiver bias start-up, RXEN raised with the rail up (ramp 0) or the rail ramped with RXEN high
.param ramp=0

* RAIL
* 2 Ohm and 100 nF, like the LDO's output and its reservoir
vsup sup 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
rsup sup vout 2
cout vout 0 100n

* RXEN
* A logic edge at 5 us for ramp 0. For the ramps RXEN is tied to the rail and follows it.
ven en 0 pwl(0 0 5u 0 5.01u {vdd})
ren en rxen {ramp > 0 ? 1g : 1k}
rtie vout rxen {ramp > 0 ? 1k : 1g}

* BIAS AND ITS CONSUMERS
xdut vout rxen idet iamp islc iclk 0 rxbias
xldet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlslc islc islc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlclk iclk iclk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAMP LENGTH
* visible to .control through a node, because .param values are not
vramp rampnode 0 {ramp}
rramp rampnode 0 1k

.save v(vout) v(rxen) v(rampnode)
+ @m.xldet.msky130_fd_pr__nfet_01v8[id] @m.xlamp.msky130_fd_pr__nfet_01v8[id]
+ @m.xlslc.msky130_fd_pr__nfet_01v8[id] @m.xlclk.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
op
let ramp = v(rampnode)
let tstop = 5u + ramp + 60u
tran 10n $&tstop 0 50n

* START-UP TIME
* Counted from RXEN rising through half the rail (ramp 0), or from the rail reaching 95 % of vdd
* (ramps), to the last sample with any output more than 10 % from its final value.
let last = length(time) - 1
let vrail = v(vout)[last]
if v(rampnode)[0] > 0
  let vstart = 0.95 * vrail
  meas tran tzero when v(vout)=$&vstart rise=1
else
  let vstart = 0.5 * vrail
  meas tran tzero when v(rxen)=$&vstart rise=1
end
let cur_det = @m.xldet.msky130_fd_pr__nfet_01v8[id]
let cur_amp = @m.xlamp.msky130_fd_pr__nfet_01v8[id]
let cur_slc = @m.xlslc.msky130_fd_pr__nfet_01v8[id]
let cur_clk = @m.xlclk.msky130_fd_pr__nfet_01v8[id]
let outside = (abs(cur_det - cur_det[last]) gt 0.1 * cur_det[last]) + (abs(cur_amp - cur_amp[last]) gt 0.1 * cur_amp[last])
let outside = outside + (abs(cur_slc - cur_slc[last]) gt 0.1 * cur_slc[last]) + (abs(cur_clk - cur_clk[last]) gt 0.1 * cur_clk[last])
let tout = time * (outside gt 0)
let t_start_us = (vecmax(tout) - tzero) * 1e6
if t_start_us < 0
  let t_start_us = 0
end
echo "t_start_us = $&t_start_us"

* FINAL CURRENTS
let idet_ua = cur_det[last] * 1e6
let iamp_ua = cur_amp[last] * 1e6
let islc_ua = cur_slc[last] * 1e6
let iclk_ua = cur_clk[last] * 1e6
echo "idet_ua = $&idet_ua"
echo "iamp_ua = $&iamp_ua"
echo "islc_ua = $&islc_ua"
echo "iclk_ua = $&iclk_ua"
.endc
.end
