* Cumora limiter loop gain, VDDR fed by a forced shunt current
.include benches/link.spice
.param ishunt=1e-4
.param feed=0 draw=0 rforce=1

* The blocks' own draw is taken first with VDDR held at 3.3 V, below the lowest threshold, and is
* then added to the feed, so the shunt carries ishunt once the loop has settled.

* SUPPLY FEED
ifeed 0 vddr {feed*ishunt + draw}
cres vddr 0 220n
vforce force 0 3.3
rhold force vddr {rforce}

* LOOP BREAK
* The break sits at the top of the divider, so the divider pole into the OTA gate stays in the loop.
lbreak vddr top 1e9
cbreak inject top 1
vinject inject 0 dc 0 ac 1

* RECTIFIER AT REST
xlink rfp rfn link amp=0 ton=1u
rrfn rfn 0 100meg
xrect rfp rfn vddr wellp welln 0 rectifier

* REFERENCE AND TRIM CODE 16
vrefsrc vrefs 0 {vref}
rref vrefs vref 10k
vlogic logic 0 1.8
rt4 logic trim4 10k
rt3 trim3 0 10k
rt2 trim2 0 10k
rt1 trim1 0 10k
rt0 trim0 0 10k

* BLOCKS
xtrim top limfb trim4 trim3 trim2 trim1 trim0 0 trimdiv
xlim vddr limfb vref ilim 0 limiter
xbias vddr ilim ildo ifol ipg 0 bias

* The xhigh_po divider has a false operating point with its tap near -2 kV in some cases, so the
* operating point starts from the tap near its real level.
.nodeset v(limfb)=1.07

* BIAS LOADS
* Diode-connected NMOS, as each consumer sinks its current
xldo ildo ildo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfol ifol ifol 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpg ipg ipg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
Cwrfp rfp 0 1p
Cwrfn rfn 0 1p
Cwvddr vddr 0 2p
Cwlimfb limfb 0 20f
Cwilim ilim 0 30f
Cwildo ildo 0 30f
Cwifol ifol 0 30f
Cwipg ipg 0 30f

.control
set num_threads=1
op
let blocks = -i(vforce)
alterparam draw = $&blocks
alterparam feed = 1
alterparam rforce = 1e12
reset

ac dec 40 1 100meg
let loop = -v(vddr)/v(top)
let gain = db(loop)
let phase = 180/pi*cph(loop)

* PHASE MARGIN
* No figure is printed for a loop below 0 dB at 1 Hz, a loop with the wrong sign at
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
