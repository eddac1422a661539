* Baseband amplifier, loop gain and phase margin of each stage
.include benches/board.spice

* RAIL
vsup sup 0 {vdd}
rsup sup vout 2
cout vout 0 100n

* LOGIC INPUTS
* RXEN high, THR at code 8, SETTLE1 and SETTLE2 low, each through the resistance of a logic output
vrxen rxens 0 {vdd}
rrxen rxens rxen 1k
rt3 vout thr3 10k
rt2 thr2 0 10k
rt1 thr1 0 10k
rt0 thr0 0 10k
rs1 settle1 0 1k
rs2 settle2 0 1k

* RECEIVER
* The detector drives the amplifier with its own output impedance, and the slicer loads it.
xbias vout rxen idet iamp islc iclk 0 rxbias
xlclk iclk iclk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clkregen's input diode
xenv vout rxin envp envn idet 0 envdet
xamp vout envp envn ampp ampn settle1 settle2 iamp 0 bbamp
xslc vout ampp ampn thr3 thr2 thr1 thr0 rxen rxd islc 0 slicer
xff rxdclk rxd vout 0 0 vout vout q sky130_fd_sc_hd__dfrtp_1
rclk rxdclk 0 1k
venv env 0 0
xboard rxin env board drive=0

* TEST CURRENTS
* Differential AC currents into the detector's outputs, the first stage's outputs and the second
* stage's outputs, each pair switched on in its own run. Nothing is cut, so every node keeps its loads.
iep 0 envp dc 0 ac 0
ien envn 0 dc 0 ac 0
io1p 0 xamp.o1p dc 0 ac 0
io1n xamp.o1n 0 dc 0 ac 0
io2p 0 ampp dc 0 ac 0
io2n ampn 0 dc 0 ac 0

.control
set num_threads=1
op

* RUN 1: DRIVE AT THE DETECTOR
alter iep acmag=1
alter ien acmag=1
ac dec 20 0.1 100meg
let detector = v(envp) - v(envn)
let out1 = v(xamp.o1p) - v(xamp.o1n)
let out2 = v(ampp) - v(ampn)
let amp1 = out1 / (v(xamp.x1p) - v(xamp.x1n))
let gain = db(out2 / detector)
let gain1 = db(out1 / detector)
let gain2 = db(out2 / out1)
set first = $curplot
alter iep acmag=0
alter ien acmag=0

* RUN 2: DRIVE AT THE FIRST STAGE'S OUTPUTS
alter io1p acmag=1
alter io1n acmag=1
ac dec 20 0.1 100meg
let beta1 = -(v(xamp.x1p) - v(xamp.x1n)) / (v(xamp.o1p) - v(xamp.o1n))
let amp2 = (v(ampp) - v(ampn)) / (v(xamp.x2p) - v(xamp.x2n))
set second = $curplot
alter io1p acmag=0
alter io1n acmag=0

* RUN 3: DRIVE AT THE SECOND STAGE'S OUTPUTS
alter io2p acmag=1
alter io2n acmag=1
ac dec 20 0.1 100meg
let beta2 = -(v(xamp.x2p) - v(xamp.x2n)) / (v(ampp) - v(ampn))
alter io2p acmag=0
alter io2n acmag=0

* RETURN RATIOS
* Each stage's input node is driven only through its feedback network, so beta is the network's
* transfer with the input pair's gates as its load. The amplifier's transfer is read from its gates to
* its outputs with the network on its outputs. Their product is the return ratio at the gates, short of
* the feed-forward through the 53 fF feedback capacitor, whose zero lies near gm/Cf (about 60 MHz).
let freq = real(frequency)
let ret1 = {$first}.amp1 * {$second}.beta1
let ret2 = {$second}.amp2 * beta2
let mag1 = db(ret1)
let mag2 = db(ret2)
let ph1 = 180/pi * cph(ret1)
let ph2 = 180/pi * cph(ret2)
let ph1 = ph1 - 360 * floor((ph1[0] + 180) / 360)
let ph2 = ph2 - 360 * floor((ph2[0] + 180) / 360)

* PHASE MARGIN
* The first frequency at which each return ratio falls below 0 dB, with its phase counted from 0 at
* 0.1 Hz. No figure is printed for a loop that never crosses 0 dB.
let points = length(freq)
let cross1 = 0
while cross1 < points
  if mag1[cross1] < 0
    break
  end
  let cross1 = cross1 + 1
end
let cross2 = 0
while cross2 < points
  if mag2[cross2] < 0
    break
  end
  let cross2 = cross2 + 1
end
if cross1 < points
  if cross2 < points
    let pm1_deg = 180 + ph1[cross1]
    let pm2_deg = 180 + ph2[cross2]
    let pm_deg = pm1_deg
    if pm2_deg < pm1_deg
      let pm_deg = pm2_deg
    end
    let fc1 = freq[cross1] / 1e3
    let fc2 = freq[cross2] / 1e3
    echo "pm_deg = $&pm_deg"
    echo "pm1_deg = $&pm1_deg"
    echo "pm2_deg = $&pm2_deg"
    echo "crossing at $&fc1 kHz and $&fc2 kHz"
  end
end

* CORNERS AND GAIN
setplot $first
let gain_db = vecmax(gain)
let edge = gain_db - 3
meas ac lp_hz when gain=edge fall=1
let edge1 = vecmax(gain1) - 3
meas ac hp1_hz when gain1=edge1 rise=1
let edge2 = vecmax(gain2) - 3
meas ac hp2_hz when gain2=edge2 rise=1
meas ac at_1meg find gain at=1e6
let lp_khz = lp_hz / 1e3
let att_1meg_db = gain_db - at_1meg
echo "gain_db = $&gain_db"
echo "lp_khz = $&lp_khz"
echo "att_1meg_db = $&att_1meg_db"
.endc
.end
