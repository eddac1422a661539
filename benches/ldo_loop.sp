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

* PHASE MARGIN
* No figure is printed for a loop below 0 dB at 1 Hz (dropout), a loop with the wrong sign at
* 1 Hz, or one that never crosses 0 dB, so the row fails instead of reading a wrapped phase.
let turns = floor((phase[0] + 180)/360)
let phase = phase - 360*turns
let index = 0
let points = length(gain)
while index < points
  if gain[index] < 0
    break
  end
  let index = index + 1
end
if gain[0] le 0
  echo "loop gain below 0 dB at 1 Hz"
else
  if abs(phase[0]) gt 90
    echo "loop gain of the wrong sign at 1 Hz"
  else
    if index ge points
      echo "loop gain never falls to 0 dB"
    else
      let pm = 180 - abs(phase[index])
      echo "pm_deg = $&pm"
    end
  end
end
.endc
.end
