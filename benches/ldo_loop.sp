LDO loop gain, broken at the top of the divider

.param iload=0

* SUPPLY AND REFERENCE
vdd vddr 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10k

* BLOCKS
xbias vddr ilim ildo ifol ipg 0 bias
xldo vddr vref fb vout ildo ifol 0 ldo
xdiv top fb pgfb 0 ldodiv
xpg vddr vout pgfb vref ipg pgood 0 pgood

* LOOP BREAK
* The break sits above the divider, so the pole at FB stays inside the measured loop.
lbreak vout top 1e12
cinject top inject 1
vinject inject 0 dc 0 ac 1

* LOADS
rlim ilim 0 1.4meg
cout vout esr 100n
resr esr 0 10m $ ceramic
rload vout 0 {iload > 0 ? 1.8/iload : 1e12}
cpgood pgood 0 20f

.control
set num_threads=1
op
ac dec 40 1 1e9
let loop = -v(vout)/v(top)
let gain = db(loop)
let phase = 180/pi*cph(loop)
let index = 0
let points = length(gain)
while index < points
  if gain[index] < 0
    break
  end
  let index = index + 1
end
let pm = 180 + phase[index]
echo "pm_deg = $&pm"
.endc
.end
