Design failures
===============

Each entry is a first attempt that did not work, why, and what the design does instead. Figures
were taken at the typical corner on the circuit of the time, unless a corner is named, from the
bench named in the entry or otherwise from block-level ngspice decks that are not kept in the
repository.

Rectifier and limiter
---------------------

Idle shunt current too high
  With the pre-bias clamp and its replica of equal size, the idle shunt gate sat at 0.47 V and the
  shunt drew 0.6 uA at VDDR = 3.3 V. The replica has almost no drain voltage while the shunt has
  3.3 V, and at L = 0.5 um that lowers the shunt's threshold by about 70 mV. A clamp device about
  ten times denser now holds the gate near 0.35 V, and the idle shunt draws about 60 nA.

Slew boost on before balance
  The first slew boost turned on 10 mV before the loop's balance point, because the output device
  of an L = 1 um mirror sees 3 V of drain voltage against 0.9 V on its diode. Longer mirrors moved
  the trip, but the main OTA then settled 14 mV low for the same reason, which left 37 mV between
  regulation and boost and delayed the shunt's 10 mA point to 5 us. Input pair at L = 2 um, mirrors
  at L = 4 um and a skewed detector pair (16 against 12 um) put the trip at +19.5 mV with the main
  offset at -4 mV, and the 10 mA point at 2.8 us.

Half-wave rectification in a private deck
  A link whose sine source returned to ground instead of RFN made the rectifier half-wave. The
  testbench link returns to RFN.

LDO
---

Dropout pull-down sourced from VOUT
  The first pull-down took its current from VOUT and closed a positive loop (VOUT, pull-down, pass
  gate, VOUT) that a break above the divider cannot see. The loop gain changed sign at 2.2 V.
  A detector on the OTA output with its own current source now drives the pull-down.

Adaptive OTA tail from a pass replica
  Extra tail current moved the OTA output, because a five-transistor OTA balances one mirror
  gate-source voltage below VDDR, and that voltage grows with the tail current. The pass gate
  then moved, and the path through the replica had a loop gain near 1 even at a ratio of 1:1800. Feeding the replica
  current into both mirror legs starved one leg through channel-length modulation, and scaling the
  tail and the follower by the same ratio still left +0.95 of inner loop gain, because the replica
  diode on the pass gate cut the follower's gain to 0.31. The OTA now runs from a fixed 2 uA tail.

Lag compensation at the OTA output
  A series RC (1.8 MOhm, 1.8 pF) from the OTA output to VSS kept the DC gain and met the margin
  at no load and 2 mA, but the crossover moves with the pass device's gm. At 20 uA it fell between
  the lag pole and zero, and the margin was -42 degrees at 2.2 V. The OTA's gain is now set by a
  2.8 MOhm resistor from its output to the mirror diode (gain about 40, output pole above 3 MHz),
  and the follower current tracks the load through a 1:800 replica.

Dropout pull-down at light load
  With the follower driven straight from the OTA, the OTA output sat inside the detector's range at
  every load at 2.2 V, so the pull-down drove a pass gate with almost no conductance and the loop
  oscillated at light load. An NMOS level shift before the follower lets the follower cover the
  whole range at typical, and the pull-down acts only at the slow corner with full load.

Level shift with its body on VSS
  Near 4 V the body effect pushed the OTA output needed by the level shift out of the mirror's
  range, and VOUT rose to 2.13 V at no load. The level-shift NMOS has its body tied to its source
  in its own p-well.

Undegenerated detector
  The detector's exponential gain raised the crossover at ss, -20 C, 2.2 V and 2 mA, and the margin
  fell to 31 degrees. A 200 kOhm source resistor on the detector gives 66 degrees.

Output high across mismatch at ff
  At 85 C the highest of 30 samples reached 1.8553 V, from a systematic offset with the OTA
  output above the mirror node at no load. A wider mirror and level shift moved the balance point
  and cut the spread.

Soft-start release pulled up through a PMOS chain
  Two long PMOS in series drew about 1 uA at 4 V, more than the 0.1 uA device that should release
  the soft start, so VOUT stayed at 0 V. The release node is now coupled to VDDR through 0.2 pF
  and has no DC pull-up.

Soft-start reset racing the bias
  VREF charges the soft-start node before VDDR is high enough for the reset device, which then
  discharges it until the bias starts. On the schematic the bias won the race early and the soft
  start began from 0.73 V, while with the extracted bias (more capacitance from vp to VDDR) the
  reset ran 1 to 2 us longer and it began from 0.22 V. The ready time at tt with 2 mA grew from
  108.5 to 130.5 us (powerup bench with each netlist, debug decks with the soft-start node saved).
  The longer figure is the intended full soft start, which stays within the 200 us of the ready
  row, so the design is unchanged.

Short-channel OTA
  An OTA at L = 0.5 um gave enough offset from drain-induced barrier lowering to pull VOUT to
  1.715 V. The OTA is at L = 1 and 2 um.

Bias
----

Start-up pull-up
  A single long PMOS as the start-up pull-up passed microamps at 4 V, and diode stacks did not
  start the core at 1.6 V. One diode and ten long devices in series, with a ramp capacitor on the
  start-up node, start it over the whole range.

Power-good
----------

PGOOD glitch at power-up
  The first output stage pulled toward not-good with an NMOS gated by VOUT. While VDDR rose, the
  output mirror's leakage lifted the output node before VOUT could turn that NMOS on, and PGOOD
  went high at VOUT near 0.9 V. The output node is now high for not-good, with an always-on PMOS
  pull-up from VDDR and a bias-mirrored pull-down.

Late fall after carrier loss
  At 2 mA, VOUT falls at about 4.7 mV/us once the LDO drops out, and PGOOD fell only at
  VOUT = 1.651 V. The latch's decision device had a 128 um2 gate on a node driven by 0.25 uA,
  about 4 us of delay. A short decision device, a 1 uA tail and the tap null moved from 1.6875 to
  1.70 V (PGFB = 36/51 of VOUT) put the fall above 1.665 V. The rising trip over 30 samples stays
  well below 1.746 V, because its spread is about 5 mV (sigma, pgood_trip over 30 samples).

Layout
------

Latch-up reach in the rectifier wells
  With one ring around each floating well, the middle of a 30 um PMOS finger sat about 15.6 um from
  the nearest well tap, past Magic's 15 um rule. Each PMOS is split into four groups of 25 fingers
  with n+ tap strips between them, all on that well's own resistor node.

Ring implant cut out of the devices
  The first ring helper in the rectifier script cut the ring's inner hole out of the whole p+
  implant layer, which would have removed the PMOS implant inside the VSS ring. The ring implant
  is drawn as a frame of its own. The script was corrected before its first DRC run.

Implant gap and ring corners in the trim divider
  The resistor array's p+ implant stopped 0.245 um short of the ring's implant (psdm.1), and the
  end contacts of the ring's top and bottom rows sat 0.06 um from its corners (licon.7, li.5).
  The ring interior is filled with implant and those rows stop 0.2 um short of the corners.

Wire estimates in drawn cells
  LVS refuses ideal elements, so the wire-estimate capacitors of the rectifier, limiter and trim
  divider cannot stay in their schematics. They were removed, and the extraction gives those loads.

Raw extraction too slow for the macro benches
  Magic extracts every finger as its own transistor, so the rectifier came out as 280 devices
  instead of 4. The rectifier bench ran 25 times slower and one 150 us run of the whole macro
  went from 65 to 165 s. The simulated netlist of each drawn block is Magic's with its parallel
  fingers merged (cumora/extracted.py), which gives the same figures to four digits.

Extraction step that needs its own output
  Once a configuration points signoff at the merged netlist, ``signoff extract`` hands that netlist
  back instead of extracting, so a clean build failed with no file to merge. The Makefile extracts
  with the configuration's ``merged`` variable set empty.

Substrate PNP scaled from unshared strips
  The PNP estimates used m = 75, from 870 um2 of p+ source per diode with every strip counted
  alone. The drawn diodes share their strips and have 452 um2 on each RF pin, so the estimates
  use m = 39 and the schematic's junction areas are the drawn ones.

Trim divider and trim procedure
-------------------------------

Merged strings read their substrate bias at one end
  The kit's res_xhigh_po model takes its substrate voltage coefficient from its r1 terminal only,
  so the direction of an instance moves its value. The merged upper string runs from FB to VDDR,
  the schematic's from VDDR to FB, and the span differs by 2.5 mV (321.2 against 318.7 mV at tt,
  span bench). The merged ends are written in name order so that the result does not depend on
  Magic's device order.

Trim range short on the low side
  The first divider set its fixed string for 4.0 V at code 31 and its LSB for mid-code at 3.7 V,
  so code 0 sat at 3.444 V, 256 mV below 3.7 V against the specification's 300 mV. The span bench
  now measures both ends. The strings are 29 and 12 equal units and the LSB grew from 8.8 to
  10.5 kOhm, which puts code 0 at 3.381 V and code 31 at 4.09 V at tt, ss_cold and ff_hot.

Slow and false operating points in res_xhigh_po
  The res_xhigh_po body is a voltage-dependent expression that overflows in Newton steps far from
  the solution. With 43 unit resistors a trim search took 95 to 300 s a sample, and 5 of 30
  samples landed in a false state (FB near 1400 V). Each string is now one long instance, which
  has the same mismatch as its units and brings a nominal search from 75 s to 18 s. The procedure
  takes each operating point with VDDR held, then releases it smoothly into the forced current.
  Two of 30 samples still found a state with FB near -2 kV at -20 C, and the ratio bench at ss
  and -20 C stopped on an overflow in the same model. Every operating point that starts from a
  high VDDR now starts with the divider tap near its real level (``.nodeset`` in the trim deck and
  the limiter loop, ``.ic`` in the ratio and carrier-loss benches).

Top level
---------

Substrate PNP not scaled
  The vertical PNP estimates were first written with ``mult=75``. The kit's pnp_05v5 subcircuit
  uses that parameter only in its mismatch terms, so a check on one instance at 0.7 V gave the
  current of a single 11.56 um2 device (2.2 uA instead of 163 uA). The instances use ``m``,
  which scales the device (m = 39 since the layout, see above), and ``@q...[ic]`` reports the
  scaled current.

Envelope model
--------------

Figures in this section come from the model bench's own runs at tt (``python3 -m cumora.model`` on
the extracted rectifier, limiter, trim divider and bias), unless a corner is named.

Rectifier fitted as a straight line
  The first rectifier equation took the charging current as linear in the source amplitude and
  VDDR. Over the 40-point grid the misfit was 0.45 mA rms, about 4.5 % of VDDR at 4.0 V and 2 mA,
  because the drop of the diode-connected PMOS grows with the current. The equation now has a drop
  of v_drop plus k_drop times the square root of the current, which it solves as a quadratic, and
  the misfit is 0.07 mA rms.

Limiter curve from forced VDDR
  A voltage source on VDDR opens the limiter's loop, so the shunt drew 52 mA at 3.70 V. Fed
  through 100 Ohm instead, DC sweeps of the macro needed gmin stepping at every point (57 s for 182
  points) and landed on false operating points of the xhigh_po divider (2.50 V on VDDR for a
  3.0 V feed). A transient ramp upward overshot the threshold by 150 mV when the shunt first
  turned on and read 46 mV high at 22 mA. The feed now steps down from 22 mA to 100 uA, 250 us a
  step, with the shunt already regulating, and the curve is read at the end of each step.

Shunt knee that the data did not show
  A soft-plus shunt (exponential below a knee, resistive above it) fitted its knee above every
  point and its conductance at 1750 S, because the closed-loop curve stays exponential from 100 uA
  to 20 mA (about 5 mV a decade). The model takes the shunt as exponential about the threshold at
  100 uA, with two parameters that a straight-line fit finds.

Clamp reference started above the threshold
  The first transistor run at 8 V started with VDDR at 3.75 V. The operating point with VDDR held
  above the threshold turns the shunt fully on, so VDDR fell to 3.08 V within 20 us and was still
  rising at 300 us. The run now starts 30 mV below the fitted threshold, lasts 600 us and must
  drift less than 2 mV over its last 50 us.

Ratio bench read before VDDR settles
  The ratio bench averages VDDR from 130 to 150 us after starting it at 2.95 V. At tt VDDR is then
  3.048 V, against 3.064 V at 450 us, so the ratio reads about 0.5 % low, on the safe side. The
  model bench does not reuse it. Its transistor run starts where the fitted model puts VDDR and is
  repeated until VDDR drifts less than 2 mV over the last 50 us.

Raw file read one trace at a time
  Read through spicelib's RawRead trace by trace, the clamp bench's 65 MB raw file (649 vectors)
  took 24 GB of memory, because each trace kept its own copy of the whole binary section, and the
  stress script was killed in the whole-macro run. The reader now asks RawRead for every trace at
  once, which takes 0.8 s and 160 MB.

Ringing in the burst record
  With 20 us time steps the model's LDO loop, whose time constant is about 2 us, rang under
  trapezoidal integration, and VOUT read 1.904 V at the end of a burst. The record uses Gear
  integration with steps of at most 2 us, and VOUT stays between 1.796 and 1.819 V.

Testbenches
-----------

Shunt figure read while the loop rang
  The first shunt bench read VDDR from 100 to 120 us after the 15 mA step and gave 3.78 V. At
  15 mA FB sits 10 to 20 mV above VREF, where the slew boost trips, so the loop rings at about
  170 kHz for 150 us and the compensation capacitor settles over a further 200 us. The figure is
  taken from 450 to 500 us, within 1 mV of the settled value at every corner.

Measure named after a node
  ``meas tran vout avg v(vout)`` in the power-up bench made a vector named vout that replaced the
  node's waveform on every later line, so the peak measured next was the average. No result in a
  bench is named after a node.

Loop-break inductor too small
  A 1e6 H break inductor was comparable with the 1.8 MOhm divider at low frequency. The benches use
  1e12 H above the LDO divider and 1e9 H above the trim divider.

Comparison read as redirection
  ``let high = v(pgood) > 0.9`` in a control script wrote a file named ``0.9`` and gave a wrong
  vector, because ngspice takes ``>`` as output redirection. The benches use ``gt``.

Hard switch in the trim fixture
  An ngspice switch with a negative hysteresis did not interpolate between its resistances, so the
  release of the held VDDR jumped and landed in false states. The trim deck releases VDDR through a
  smooth conductance and retries once with a finer sweep.

Wrapped phase read as margin
  At ss and -20 C the LDO loop at 2.2 V and 2 mA never reached 0 dB (dropout) and the no-load loop
  wrapped its phase, yet the bench printed 180 and 211 degrees, which met the row. The loop benches
  now print no margin for a loop under 0 dB at 1 Hz, of the wrong sign, or without a crossing, and
  take the margin as 180 minus the magnitude of the phase at the crossing.

Operating point lost in a saved-vector deck
  The carrier-loss bench read a node after ``op`` that its ``.save`` list did not hold, so the run
  failed. Every node that the control script reads is now saved.

Wake-up receiver
----------------

Receiver current with RXEN low
  In rx_current at tt the receiver still drew 0.25 uA from VOUT 200 us after RXEN fell with the
  carrier off. rxbias had stopped, but the detector's gates sat on their gate-bias capacitors
  (about 47 pF behind 2 MOhm at the time) and the followers stayed on for milliseconds. rxbias now
  clamps each output to VSS while RXEN is low, so the gate bias drains within about 0.1 ms, and the
  bench reads the current 1.5 ms after RXEN falls (0.6 nA at tt).

Logic never reset in the whole-chip bench
  The first whole-chip run started VOUT at 1.8 V, so PGOOD was high from the first time step. The
  packet logic's asynchronous reset never saw an edge, its registers stayed unknown, and every
  DIVIDER bit read 0.9 V (the bridges' level for an unknown). The bench now starts VOUT at 1.6 V,
  below the PGOOD trip, as a real power-up does.

XSPICE's trtol in the whole chip
  ngspice lowers trtol from 7 to 1 for the whole circuit once a code model (the bridges, d_cosim)
  is present. The first whole-chip runs then took 2.8 s of CPU for each microsecond without RF and
  44 s for each microsecond with it, and did not finish in 45 minutes. The benches with the logic
  keep the default with ``set xtrtol=7``, as the power path's own benches run.

Board tank detuned by the trapezoidal rule
  The board match and the chip's input form a tank with a loaded Q near 10. At the free step of a
  transient (8 to 15 points a carrier cycle) the trapezoidal rule shifts its resonance by several
  per cent, and the gate swing at -50 dBm read 9.0 mV against 22.7 mV with a 10 ps step (receiver
  alone, tt). Gear integration damped it to 5.1 mV. A step of 0.1 ns over the whole packet would
  cost hours with the power path, and ngspice has one maximum step for a whole run. The
  whole-chip packet therefore drives RXIN at the board's swing from a source behind the 22 pF DC
  block, with a large capacitor on that source so that the truncation error holds the step near
  8 points a carrier cycle only while the carrier is on; the detector's output then lies within
  4 % of the 10 ps run with the board. The sensitivity estimate drives RXIN the same way, its
  source set from the board's gain at that corner by .ac; the overload stress keeps the real board
  with a 25 ps step over its 4 us of carrier.

No operating point or AC run before the logic
  d_cosim's Icarus runs once per ngspice session. An ``ac`` analysis before the transient started
  it, and the transient then stopped with "This VVP simulation has already run and can not be
  reused". The benches with the logic run a single transient.

Unknown levels in the input bridges
  With different in_low and in_high, adc_bridge passes an unknown while CLK crosses between them,
  and Icarus takes 0 to x and x to 1 as two rising edges. In the first cosimulation this moved
  SETTLE2 two clocks early and gave a false ERROR. The bridges have one threshold, 0.9 V.

Tail after each carrier burst
  The first detector biased its gate through 1 MOhm, which with the board's 22 pF DC block holds a
  time constant of 22 us, two bits. Each carrier-on bit moved the gate's DC level, and it came back
  over the following bits, so the first stage saw a tail that added to the next bits. In a
  receiver-only run at tt the -50 dBm packet then failed with framing errors. The gate bias is now
  100 kOhm of res_xhigh_po, 2.2 us with the DC block, and the same run received the packet (DIVIDER
  175, WAKE 9.0 us after the stop bit). The larger current noise of the smaller resistor is in the
  sensitivity estimate. The sensitivity bench of the time subtracted the gate's drift as numerical,
  which hid this tail; it now reads the swing as it is.

Ringing read as stress in the clock regenerator
  With the trapezoidal rule, clkregen's small inner nodes rang at each RFP edge, and the stress
  figure of its bench read peaks that the circuit does not make. The clock benches integrate with
  Gear (benches/clk_duty.sp).

Slicer offset
  The first slicer's pair and mirror gave an offset sigma of 5.3 mV, against the review's target
  of about 1 mV. The pair is now 80 um2 of lvt devices in
  weak inversion and the mirror three 20 um devices in series a side, in strong inversion, for about
  1.1 mV.

Common-mode ringing in the amplifier stages
  The loads' gates made each stage's common-mode node slow, and its common-mode loop rang. Capacitors
  now carry the output common mode straight to that node (cells/bbamp.spice), and differential
  currents cancel there.

False frame while the detector's gate bias charged
  rx_enable gave one ERROR pulse at ss_cold, after RXEN rose and at power-up, and at ff_hot at
  power-up. The detector's gate bias charges the board's 22 pF DC block and the replica's 22.3 pF
  through 100 kOhm each, and the stack's 0.25 uA took 200 to 450 us to do it. The replica's MIM
  capacitor follows the process and the board's capacitor does not, so while the charging current
  flowed the two gates differed by that current times 100 kOhm times the share, 1.2 mV at ss_cold;
  the followers turned on after SETTLE1 and SETTLE2 had opened, the amplifier passed the
  difference, and the slicer held RXD low for 100 us. IDET is now 3 uA into a stack of twelve units,
  which ends the charging within about 50 us of RXEN at ss_cold, and SETTLE1 falls 62 clocks after
  the release instead of 22. In a receiver-only run at ss_cold the slicer's input then stayed within
  0.12 mV after the release. The extra 2.75 uA is in rx_current.

Lone carrier-off bit lost at ss_cold (open)
  At ss_cold the whole chip answers the -50 dBm packet with ERROR, and so does the receiver alone
  with the logic. RXD falls 4.8 us after the carrier starts but rises 11.6 us after it stops
  (8 us at tt): the detector's step of 3.3 mV drives the amplifier to about 600 mV, and after the
  carrier stops the detector returns within 2 us while the amplifier falls through its 62 kHz
  low-pass to the 49 mV threshold of ss_cold. The single carrier-off bit d6 of N (0x4E) then never
  shows on RXD and the stop bit reads low. This is open in signoff/pending; a limited swing in the
  second stage or a wider low-pass, with the threshold code moved to keep the false-frame rate,
  comes with the receiver's corners.

Time reversal in the logic's cosimulation (open)
  In CI at commit 00fb67c the whole chip with the 8 V carrier printed "time reversal
  (6.1966711e-05->6.196670803e-05) in Icarus Shim VPI" at 62 us: ngspice's d_cosim handed Icarus
  a time earlier than the one before, after ngspice rejected a step that the logic had already
  taken. signoff refuses a run whose log holds an error. The run goes on to its end, and in CI at
  de2802e it printed the same two times and then received = 1 with WAKE 8.97 us, a figure that is
  not taken because the logic could not take back the step. The row stands in signoff/pending
  until a bench keeps the logic out of such steps.
