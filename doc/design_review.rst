Design review
=============

The plan was reviewed before any circuit was written, by readers who had only the requirements
and the plan. A second reading of the plan later added three cases (S1 to S3), and the reviews of
the landings added seven more (L1 to L7). Each finding below
gives the failing case, its severity, the fix that the design carries, and the bench that covers it.
Every bench named here runs in ``signoff run signoff/cumora.toml`` at tt, ss_cold and ff_hot, with
the rectifier, limiter, trim divider and bias simulated from their extracted layouts and the other
blocks from their schematics, and each of those rows is met there. R4 is covered by the rectifier's
own configuration, ``signoff/rectifier.toml``.
Numbers in the failing cases are the reviewers' hand estimates, not simulations. The simulated
figures are in the README's results table and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - LDO at slow cold, VDDR 2.2 V, 2 mA. The source follower leaves the pass gate near 1.25 V,
       so VOUT settles near 1.35 V.
     - serious
     - NMOS pull-down on the pass gate, driven from the OTA through a degenerated detector and a
       10:1 mirror, plus an NMOS level shift before the follower. Pass device 1.8 mm.
     - ldo_dc (ldo_low, ldo_low_mc); powerup
   * - R2
     - LDO loop at 2 mA. A 0.5 uA OTA into the follower gate puts a pole near 100 kHz against a
       crossover of 0.4 to 4 MHz, so the loop has no phase margin.
     - serious
     - The OTA's gain is set by a resistor (about 40) with its output pole above 3 MHz, and a
       1:800 replica of the pass device adds to the follower current, nothing at no load. An
       adaptive OTA tail was tried and dropped (see the design failure notes).
     - ldo_loop (ldo_stable, and ldo_stable_light at 20 and 200 uA)
   * - R3
     - 8 V carrier start. A wide weak-inversion shunt needs about 100 pF of compensation, which
       a 1 uA OTA slews too slowly, so VDDR peaks at 4.2 to 4.5 V.
     - serious
     - Shunt sized for 15 mA at 1 V overdrive, slew boost in the OTA tail, idle gate pre-bias.
     - clamp (clamp, stress) from a cold start; limiter_loop (limiter_stable)
   * - R4
     - Rectifier layout. An n+ ring on VDDR inside a floating well shorts its resistor and
       defeats the floating body.
     - serious
     - Each floating well's n+ ring on its own resistor node, p+ ring on VSS around it, n-well
       ring on VDDR between the wells and the NMOS switches.
     - rectifier DRC and LVS; the layout fault rectifier_ring_on_vddr (the ring drawn onto VDDR),
       which LVS catches; ratio and clamp on the extracted rectifier
   * - R5
     - Every bench. BSIM returns the well-junction current to VDDR, but the vertical PNP sends
       it into the substrate.
     - moderate
     - Scaled pnp_05v5 from each RF pin to its well, collector on VSS, in the top level.
     - ratio and clamp (isub_ua)
   * - R6
     - Carrier removed. The bias stops before VOUT falls and PGOOD keeps its last high state.
     - serious
     - Weak pull toward not-good on the comparator output, overcome only by the biased comparator.
     - carrier_loss at 0 and 2 mA (pgood_loss)
   * - R7
     - Mismatch near VOUT = 1.746 V. With the tap null at 1.71 V the rising trip can pass 1.746 V.
     - moderate
     - Tap null at VOUT = 1.70 V (PGFB = 36/51 of VOUT), about 30 mV of hysteresis. The plan's
       1.6875 V left the fall after carrier loss below 1.665 V, and the measured spread of the
       rising trip (5 mV sigma over 30 samples in pgood_trip) leaves room for the higher null.
     - pgood_trip (pgood_rise, pgood_rise_mc); carrier_loss (pgood_loss)
   * - R8
     - Power-up at slow cold. VOUT starts late and ready takes 170 to 190 us.
     - moderate
     - Superseded by S1. The pass device is held off while the bias is off and VOUT ramps under a
       30 us soft start once the OTA runs, which still leaves VOUT ready well within 200 us.
     - powerup (ready, ready_noload, vout_peak)
   * - R9
     - bias_start at fast hot. A stiff 4.0 V ramp drives VDDR above the limiter threshold.
     - moderate
     - VDDR is ramped through 140 Ohm.
     - bias_start (bias_startup)
   * - R10
     - CI run time near the 120-minute limit on two cores.
     - moderate
     - One ngspice process per trim search, ratio started near steady state, faults on short
       benches, run time of each bench printed by CI.
     - CI run summary
   * - S1
     - Power-up at slow cold with no load. The bias takes control near VDDR = 2.0 V, VOUT has
       followed VDDR, and only the 1 uA divider discharges 100 nF, which takes milliseconds.
     - serious
     - The pass device is held off until the OTA is biased, and VREF reaches the OTA through a
       4 MOhm, 7 pF soft start, so VOUT rises at a limited rate and does not overshoot.
     - powerup at no load and 2 mA, typical and 8 V carrier (ready_noload, vout_peak)
   * - S2
     - Clamp bench started near its steady state. A late limiter start passes every row.
     - serious
     - The clamp bench starts with every node discharged and the trim code driven from VOUT.
       bias_start times from VDDR crossing 2.0 V, the core's minimum at the slow cold corner.
     - clamp; bias_start
   * - S3
     - Loops broken at FB. The test source drives the OTA gate, so the pole of the megaohm
       divider is missing from the phase margin.
     - serious
     - Both loops are broken at the top of their dividers (VOUT to ldodiv, VDDR to trimdiv).
     - ldo_loop; limiter_loop
   * - L1
     - powerup's vout_peak was the average of VOUT. ``meas tran vout avg v(vout)`` created a vector
       named vout that took the place of the node's waveform, so the next line, the peak, read the
       average (1.7808 V for both at tt with 2 mA, 1.8054 V at ss_cold with no load).
     - serious
     - The results are named vout_avg and vout_max, and the peak is taken on the waveform over the
       whole run. Every deck in benches/ was read for a result named after a node, and ratio's
       ``vddr`` became vddr_avg.
     - powerup (vout_peak)
   * - L2
     - The trim range missed the specification's 300 mV on the low side. The tap met VREF at
       3.444 V with code 0 and 4.052 V with code 31, so the range was -256 mV and +352 mV about
       3.7 V.
     - serious
     - The fixed lower string is 12 units and the upper string 29 units of 26.21 um, and the LSB is
       3.336 um (10.5 kOhm). Code 0 gives 3.381 V, code 16 3.698 V and code 31 4.09 V.
     - span (trimdiv configuration); trim rows
   * - L3
     - A figure must be the quantity that its name and the README say.
     - moderate
     - Where a bench computes a figure from another (a peak, a time from a crossing, a worst of
       several runs), a comment beside the measure names the waveform and the window. Every deck
       in benches/ was read for this.
     - every bench
   * - L4
     - The four layout scripts spoke three vocabularies. rectifier.py and trimdiv.py carried their
       own layer tables and cut, contact and ring helpers, while limiter.py and bias.py shared
       layout/shapes.py.
     - moderate
     - Every script draws from the one layer table and the one set of helpers in layout/shapes.py,
       in micrometres on the 5 nm grid. What stays in a block script is special to that block.
     - KLayout's XOR of the GDS before and after, flattened, on every layer of all four blocks:
       empty (21, 23, 17 and 23 layers), labels equal, and the merged extractions byte-identical;
       DRC and LVS in each block's configuration
   * - L5
     - A newcomer's ``python3 -m pytest`` in a clean clone printed "1 skipped", because the
       compiled model's test skipped when build/model/cumora.osdi was missing.
     - serious
     - The test compiles model/cumora.va with OpenVAF into its own folder first, and fails with
       OpenVAF's output, or with a message when OpenVAF is not on PATH. Nothing is skipped.
     - tests/test_model.py (test_compiled_model_draws_what_the_fit_computes)
   * - L6
     - signoff/pending listed nothing of the receiver, and the README said that the macro had no
       logic.
     - moderate
     - signoff/pending lists every unbuilt part of the receiver under a key with no colon (its
       model, drawn blocks, crossings, the logic's flow, fault, threshold control and current, and
       the datasheet), and the README describes the packet logic.
     - signoff/pending as printed by .ci/run; README
   * - L7
     - The quiescent bench averaged the supply from 300 to 400 us, while VOUT still charged its
       100 nF.
     - moderate
     - Window moved to 1.9 to 2.0 ms; the bench prints VOUT's change over it.
     - quiescent at tt (iq_settled)

Wake-up receiver
----------------

The receiver's plan was reviewed in the same way before any of its circuits were written. Its
rows are in ``signoff/receiver.toml``, whose corners put VOUT at 1.8, 1.746 and 1.854 V, and every
receiver block is a schematic with estimated wire loads. The whole-chip benches add the power path
with its drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The board's series inductor grounds RXIN at DC, so a bias fed onto RXIN leaves the detector
       without an operating point. The match gives up to 27 dB, so a drain on VOUT sees 2.15 V at
       -20 dBm and ff_hot.
     - serious
     - The board match ends in a DC-blocking capacitor, and the detector's gate is biased from the
       replica's gate through res_xhigh_po on chip: 100 kOhm, not the few MOhm of the review, since
       with the 22 pF block a larger value let each carrier burst's tail reach the next bits
       (Design failures, "Tail after each carrier burst"). The detector's p-well is tied to its
       source, so its gate faces only the source and VOUT.
     - rx_packet at -50 and -20 dBm (rx_typical, rx, rx_overload); rx_stress at -20 dBm on every
       corner (rx_overload_stress)
   * - W2
     - Two AC-coupled stages at 200 Hz droop 20 % over the nine carrier-on bits of a 0x00 byte, and
       the detector's offset step at enable keeps the slicer tripped for a millisecond.
     - serious
     - Each bbamp stage's high-pass corner is at most 20 Hz at ff_hot. SETTLE1 and SETTLE2 close
       switches across the pseudo-resistors in reset and while RXEN is low, open 10 us apart, and
       framing starts only after both are open. SETTLE1 falls 62 clocks after the release, once
       the detector's gate bias has charged (Design failures, "False frame while the detector's
       gate bias charged"). The sensitivity is read on the last carrier-on bit
       of a 0x00 packet.
     - rx_noise (sensitivity, with the swing on the last carrier-on bit of N, 0x00, 0x4E);
       bbamp_loop (hp1_hz, hp2_hz); rx_enable at events 0 and 1 (rx_quiet); the logic testbench's
       settle cases
   * - W3
     - Offsets of 4 to 5 mV sigma at the slicer against a threshold of 6 sigma make half of the
       parts frame noise hundreds of times an hour.
     - serious
     - The default code (8) sits near 7.5 sigma, and the slicer and second stage are sized for
       about 1 mV of offset sigma. The automatic threshold control is later work.
     - rx_noise over 30 fixed-seed samples (false_frames_mc), and at every corner (false_frames)
   * - W4
     - A carrier gap after an identifier stops CLK, so the byte timeout cannot count and the next
       packet N, 0x9C, 0xEA writes 78.
     - serious
     - clkregen drives CARRIER low after about five missing cycles, which clears the framing and
       the partial packet asynchronously and leaves the registers alone.
     - logic testbench (carrier gap: 156 written, never 78); carrier_stop (carrier_low)
   * - W5
     - A 17-bit test packet holds 1.4 million steps of carrier, 39 to 116 CPU minutes a corner.
     - serious
     - Test packet N, 0xAF, 0xFD with ten carrier-on bits; the receiver's configuration starts
       first in CI. The cost is measured and stated in the README.
     - CI's bench run times (rx_packet)
   * - W6
     - With RXEN low and the carrier on, clkregen and the logic still draw current.
     - moderate
     - RXEN holds RXD idle and clears the framing. The 0.1 uA row is taken with the carrier off at
       tt, and the fast hot figure is reported.
     - rx_current (rx_current_off, and rx_current_off_hot as a stretch row)
   * - W7
     - Independent samples understate the false-frame rate. Rice's rate for two poles at 150 kHz
       crosses 6 sigma about 8 times an hour.
     - moderate
     - The false-frame figure is Rice's rate of upward crossings of the threshold for the
       simulated noise spectrum, each counted as a frame, and the start bit is confirmed at its
       centre.
     - rx_noise (false_per_hour)
   * - W8
     - With one clock of edge quantization, back-to-back bytes fail once the bits are more than
       about 3 % short.
     - moderate
     - The tolerance is stated as 3 %.
     - logic testbench at 3 % long and 3 % short bit times, at eight clock phases
