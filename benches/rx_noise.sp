* Receiver noise at the slicer, false-frame rate and sensitivity estimate
.include benches/board.spice
.include benches/packets/n_00.spice

* packet = 1 adds the sensitivity run. hold, ramp, pstart, eq and swing are changed between analyses.
.param packet=0
.param hold=0 ramp=0 pstart=1 eq=0 swing=0
.option reltol=1e-4 trtol=5

* RAIL
* 2 Ohm and 100 nF, like the LDO's output and its reservoir
vsup sup 0 {vdd}
rsup sup vout 2
cout vout 0 100n

* LOGIC INPUTS
* RXEN high and THR at code 8, through the resistance of a logic output. With hold = 1 the stages start
* reset and SETTLE1 and SETTLE2 open 10 us apart with 1 ns edges.
vrxen rxens 0 {vdd}
rrxen rxens rxen 1k
rt3 vout thr3 10k
rt2 thr2 0 10k
rt1 thr1 0 10k
rt0 thr0 0 10k
vs1 s1s 0 pwl(0 {hold*vdd} 2u {hold*vdd} 2.001u 0)
rs1 s1s settle1 1k
vs2 s2s 0 pwl(0 {hold*vdd} 12u {hold*vdd} 12.001u 0)
rs2 s2s settle2 1k

* RECEIVER
* vtrip is 0 V except in the trip run, where it raises the slicer's input by 150 mV over 1 ms.
xbias vout rxen idet iamp islc iclk 0 rxbias
xlclk iclk iclk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clkregen's input diode
xenv vout rxin envp envn idet 0 envdet
xamp vout envp envn ampp ampn settle1 settle2 iamp 0 bbamp
vtrip ampn ampn_s pwl(0 0 20u 0 1.02m {0.15*ramp})
xslc vout ampp ampn_s thr3 thr2 thr1 thr0 rxen rxd islc 0 slicer
xff rxdclk rxd vout 0 0 vout vout q sky130_fd_sc_hd__dfrtp_1
rclk rxdclk 0 1k

* PROGRAMMER AND BOARD
* The board's source is quiet here; it serves the noise and the match's .ac. With eq = 1 the board is
* cut off RXIN and the packet comes from an equivalent source behind the same 22 pF, as in rx_packet:
* the board's tank, loaded Q near 10, is detuned by the trapezoidal rule at the steps that a packet
* run can afford. cstep makes the carrier a large charge, so the truncation error bounds the step
* while the carrier is on and nowhere else.
xpkt env packet_n_00 start={pstart}
xboard brd env board pin_dbm=-200 drive=0
rbrd brd rxin {eq > 0 ? 1e12 : 1m}
bcarrier drv 0 v = {swing}*v(env)*sin(2.535265e9*time)
vdrv drv drive dc 0 ac 0
cstep drive 0 100n
cblock drive rxin {eq > 0 ? 22p : 1e-18}
cpadeq rxin 0 {eq > 0 ? 0.3p : 1e-18} $ the board's pad and ESD, cut off with it

* NOISE OF THE GATE BIAS RESISTORS
* ngspice gives res_xhigh_po no thermal noise. Each source is opened in turn in an AC run, and the
* transfer to the slicer input weights 4kT/R.
iinjb idet rxin dc 0 ac 0
iinjr idet xenv.vr dc 0 ac 0
btemp tempc 0 v = temper
vpacket packetnode 0 {packet}
rpacket packetnode 0 1k

.control
set num_threads=1

* IDLE OPERATING POINT
op
let idle = (v(ampp) - v(ampn)) * 1e3
let half = v(vout) / 2
let kt = 1.380649e-23 * (v(tempc) + 273.15)
let gate = v(rxin)
let replica = v(xenv.vr)
let dopacket = v(packetnode)
set idle_mv = "$&idle"
set half = "$&half"
set kt = "$&kt"
set dopacket = "$&dopacket"
echo "gate bias $&gate V, replica gate $&replica V"
* res_xhigh_po can settle on a false operating point; the two gates must agree.
if abs(gate - replica) > 0.01
  echo "false operating point at the detector's gates"
  quit
end

* NOISE
* ngspice's devices make no noise in a transient, so every noise figure here is an estimate from .noise
* at this operating point. The band is 0.01 Hz to 10 MHz, which holds all that the two high-pass stages
* and the two low-pass poles pass.
noise v(ampp,ampn) iinjb dec 20 0.01 10meg
setplot previous
set spectrum = $curplot

* GATE RESISTOR TRANSFERS
* R is read at 0.01 Hz, where the capacitors are open.
alter iinjb acmag=1
ac dec 20 0.01 10meg
let hb = mag(v(ampp) - v(ampn))
let rb = mag(v(idet) - v(rxin))
let gain = mag(v(ampp) - v(ampn)) / mag(v(envp) - v(envn))
let through = mag(v(ampp) - v(ampn)) / mag(v(rxin) - v(idet))
set transfer = $curplot
alter iinjb acmag=0
alter iinjr acmag=1
ac dec 20 0.01 10meg
alter iinjr acmag=0

* SIGMA AND RICE RATE
let freq = real(frequency)
let hr = mag(v(ampp) - v(ampn))
let rr = mag(v(idet) - v(xenv.vr))
let spec = {$spectrum}.onoise_spectrum^2 + 4*$kt*({$transfer}.hb^2/{$transfer}.rb[0] + hr^2/rr[0])
let area = integ(spec)
let area_f2 = integ(spec * freq^2)
let last = length(freq) - 1
let sigma = sqrt(area[last])
let f_rice = sqrt(area_f2[last] / area[last])
let mid = 0
while freq[mid] < 10e3
  let mid = mid + 1
end
let sigma_uv = sigma * 1e6
let sigma_det_uv = sigma_uv / {$transfer}.gain[mid]
let through_mid = {$transfer}.through[mid]
set through = "$&through_mid"
let f_rice_khz = f_rice / 1e3
set sigma_v = "$&sigma"
set f_rice = "$&f_rice"
echo "sigma_uv = $&sigma_uv"
echo "sigma_det_uv = $&sigma_det_uv"
echo "f_rice_khz = $&f_rice_khz"

* BOARD MATCH
* Gain from the matched-load voltage, half the EMF, to the detector's gate at 403.5 MHz
alter v.xboard.vac acmag=1
ac lin 1 403.5meg 403.5meg
let match_db = db(mag(v(rxin)) / 0.5)
echo "match_db = $&match_db"
set match_db = "$&match_db"
alter v.xboard.vac acmag=0

* SLICER TRIP
* vtrip raises the slicer's input from its idle value by 0.15 mV a us, against about 1 us of delay.
alterparam ramp=1
reset
save v(ampp) v(ampn_s) v(rxd)
tran 1u 1.02m 0 1u
let slicer_in = v(ampp) - v(ampn_s)
meas tran trip find slicer_in when v(rxd)=$half fall=1
let vth_mv = trip * 1e3 - $idle_mv
let threshold_sigma = vth_mv / ($sigma_v * 1e3)
let idle_mv = $idle_mv
echo "idle_mv = $&idle_mv"
echo "vth_mv = $&vth_mv"
echo "threshold_sigma = $&threshold_sigma"

* FALSE FRAMES
* Rice's rate of upward crossings of the threshold by Gaussian noise with this spectrum, each counted
* as a false frame. Confirming the start bit at its centre only lowers the real rate.
let false_per_hour = $f_rice * exp(-threshold_sigma^2 / 2) * 3600
echo "false_per_hour = $&false_per_hour"
set need = "$&vth_mv"

* SENSITIVITY
* The 0x00 packet runs up to the end of its value byte's last carrier-on bit, where the two high-pass
* stages have drooped most, and the swing is read there against the level before the packet. The
* swing needed is the threshold plus 3.1 sigma, a bit error rate of 1e-3. This too is an estimate,
* since the threshold and sigma come from the analyses above and the swing from one level, -60 dBm,
* carried to others by the square law of the detector (its gate swing there is near 8 mV, far below
* the 40 mV of its subthreshold slope).
* The equivalent source is set from the board's gain at this corner: the .ac above gives match_db
* from the matched-load voltage to RXIN, and an .ac of the equivalent network the share of the
* source's swing that reaches RXIN.
if $dopacket > 0
  let needed = $need + 3.1 * $sigma_v * 1e3
  set need = "$&needed"
  alterparam ramp=0
  alterparam eq=1
  reset
  alter vdrv acmag=1
  ac lin 1 403.5meg 403.5meg
  let share = mag(v(rxin))
  let level = sqrt(100 * 10^((-60 - 30) / 10)) * 10^($match_db / 20) / share
  echo "share of the equivalent source at RXIN $&share"
  set level = "$&level"
  alter vdrv acmag=0
  alterparam swing=$level
  alterparam hold=1
  alterparam pstart=20u
  reset
  * The packet runs at ngspice's default reltol and trtol 7, as rx_packet does: 8 points a carrier
  * cycle in place of 25, and over a 20 us burst the swing read 3.9 % lower than at reltol 1e-4 and
  * trtol 5, which errs towards a worse sensitivity by 0.17 dB.
  option reltol=1e-3 trtol=7
  save v(ampp) v(ampn) v(rxin)
  tran 20n 210u
  let diff = v(ampp) - v(ampn)
  meas tran base avg diff from=16u to=20u
  meas tran top avg diff from=208.5u to=209.5u
  meas tran rxin_pp pp v(rxin) from=208.5u to=209.5u
  let swing_60_mv = (top - base) * 1e3
  let rxin_pk_mv = rxin_pp * 500
  echo "rxin_pk_mv = $&rxin_pk_mv"
  echo "swing_60_mv = $&swing_60_mv"
  let sensitivity_dbm = -60 + 10 * log10($need / swing_60_mv)
  echo "sensitivity_dbm = $&sensitivity_dbm"
  rusage totcputime
end
.endc
.end
