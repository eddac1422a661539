Design review
=============

The plan was reviewed before any circuit was written, by readers who had only the requirements
and the plan. A second reading of the plan later added three cases (S1 to S3), and the review of
the first landing added three more (L1 to L3). Each finding below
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
