Cumora datasheet
================

Cumora turns the 1 MHz carrier of a series-tuned receive coil into a regulated 1.8 V rail for the
circuits of an inductively powered implant. A floating-body full-wave rectifier charges VDDR on an
external 220 nF reservoir. A shunt limiter with a 5-bit trimmed threshold keeps VDDR near 3.7 V when
the link delivers more than the load takes. A low-dropout regulator makes VOUT from VDDR on an
external 100 nF capacitor, and a hysteretic comparator raises PGOOD once VOUT is in regulation. A
beta-multiplier with start-up biases the limiter, the regulator and the comparator. The macro is
built on SKY130 with 5 V (g5v0d10v5) devices, res_xhigh_po, res_high_po and MIM capacitors.

The rectifier is the part that sets the design apart. Each diode-connected PMOS sits in its own
n-well, tied to VDDR only through a res_high_po resistor, so its body diode does not conduct and
the charging current flows through the channel and not through the body diode.

Block diagram
-------------

::

   RFP ──┐                                      VDDR ── 220 nF
         ├── rectifier ─────┬──────────────┬────────────┬─────────┐
   RFN ──┘                  │              │            │         │
                  trimdiv ── FB ── limiter (OTA, shunt)  │         │
                  TRIM[4:0]        │                   bias ── bias currents
                                  VREF                  │
                                   └───── ldo ── VOUT ── 100 nF ── load
                                          │      └── ldodiv ── PGFB ── pgood ── PGOOD
                                          └──── FB ─────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - RFP, RFN
     - input
     - carrier
     - receive coil, through its series tuning capacitor
   * - VDDR
     - supply
     - 2.2 to 4.0 V
     - rectified supply, external 220 nF to VSS
   * - VOUT
     - output
     - 1.8 V
     - regulated rail, external 100 nF to VSS
   * - VREF
     - input
     - 1.2 V
     - reference, drives gates only
   * - TRIM4 to TRIM0
     - input
     - VOUT logic
     - limiter trim code, static, TRIM4 the most significant bit
   * - PGOOD
     - output
     - VOUT logic
     - high while VOUT is in regulation
   * - VSS
     - ground
     -
     - substrate and return

The macro has no logic. The trim code arrives on static pins, set once by the production trim
procedure, so there is no clock, register or sequence to verify.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Carrier
     - 1 MHz sine, driving the series-tuned coil through 100 Ohm
   * - Differential input peak at RFP, RFN
     - up to 4.0 V in normal use; an 8 V source amplitude is clamped by the limiter
   * - VDDR
     - 2.2 to 4.0 V
   * - Load on VOUT
     - 0 to 2 mA
   * - VREF
     - 1.2 V
   * - Temperature
     - -20 to 85 C

External parts
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Notes
   * - Receive coil
     - 10 uH, Q of 5.5 at 1 MHz
     - series resistance about 11.4 Ohm
   * - Tuning capacitor
     - 2.533 nF
     - in series with the coil, resonant at 1 MHz
   * - Reservoir on VDDR
     - 220 nF
     - holds VDDR between carrier cycles and sets its settling time
   * - Output capacitor on VOUT
     - 100 nF
     - the regulator's dominant pole

Trim procedure
--------------

The limiter threshold is VDDR at 100 uA of shunt current. In production we force a current into
VDDR equal to the macro's own draw plus 100 uA, and binary-search the five trim bits for the code
whose threshold lies nearest 3.7 V. The search first reads codes 0 and 31 to learn the direction of
the code, so a reversed bit order is found rather than assumed. The code is then written to the
TRIM pins. ``python3 -m cumora.trim`` runs this procedure on the transistor netlists, one ngspice
process per search, and its tests cover a known divider, a reversed code order and a missing
netlist. Code 16 is the untrimmed default. Codes 0 and 31 put the threshold at 3.379 and 4.087 V
at tt (span bench, run B), so one LSB moves it by about 23 mV.

Normal operation
----------------

When the carrier starts, the rectifier charges VDDR and the regulator's pass device is held off
until the bias and the OTA run. VOUT then rises under a 30 us soft start, and PGOOD rises once VOUT
passes its rising trip (1.718 V at tt in run A). At the typical 4.0 V input peak with 2 mA, VDDR
settles at 3.058 V and VOUT at 1.781 V (run A). With little load, or a stronger carrier, VDDR
rises to the limiter threshold and the shunt takes the excess, about 11 mA at an 8 V source
amplitude (the model bench's rectifier run at tt in run A gives 11.5 mA at 3.6 V and 10.4 mA at
3.8 V). When the carrier stops, VDDR decays on its reservoir, the regulator drops out, and PGOOD
falls while VOUT is still above 1.674 V at every corner (run A).

Electrical characteristics
--------------------------

Figures at the typical corner are at 27 C. The worst corner is the worst of tt, ss_cold (ss, high R
and C, -20 C) and ff_hot (ff, low R and C, 85 C), where the row is run there. Rows with mismatch
samples are run at tt. "Extracted core" means the rectifier, limiter, trim divider and bias from
their layouts (capacitance only) with the LDO, its divider and the power-good comparator from their
schematics, "extracted bias" the same for a bench that holds only the bias of the drawn blocks, and
"extracted" a bench whose blocks are all drawn. Each figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 14 16 10 6

   * - Parameter
     - Conditions
     - Specification
     - Typical (tt)
     - Worst corner
     - Netlist
     - Run
   * - Conversion ratio, VDDR over input peak
     - 4.0 V input peak, 2 mA
     - at least 0.62 (stretch 0.72)
     - 0.764
     - 0.737 (ss_cold)
     - extracted core
     - A
   * - Conversion ratio, rectifier alone on the link
     - 4.0 V input peak, 2 mA
     - at least 0.62
     - 0.766
     - 0.738 (ss_cold)
     - extracted
     - B
   * - Substrate current of the floating wells
     - 4.0 V input peak, 2 mA
     - reported
     - 73 uA
     - 85 uA (ss_cold)
     - extracted core
     - A
   * - Highest VDDR from a cold start
     - 8 V source amplitude, no load
     - at most 4.0 V
     - 3.915 V
     - 3.915 V (tt)
     - extracted core
     - A
   * - Settled VDDR
     - 8 V source amplitude, no load
     -
     - 3.685 V
     - 3.688 V (ss_cold)
     - extracted core
     - A (model bench)
   * - Largest voltage between two terminals of a device
     - 8 V source amplitude
     - at most 5.5 V
     - 5.06 V
     - 5.15 V (ss_cold)
     - extracted core
     - A
   * - Substrate current of the floating wells
     - 8 V source amplitude, 230 to 250 us after a cold start
     - reported
     - 214 uA
     - 225 uA (ss_cold)
     - extracted core
     - A
   * - VDDR with 15 mA forced in
     - code 16
     - at most 4.0 V
     - 3.688 V
     - 3.692 V (ss_cold)
     - extracted
     - B
   * - Limiter threshold after trim
     - 27 C, 30 mismatch samples
     - 3.6 to 3.8 V
     - 3.690 to 3.711 V
     -
     - extracted
     - A
   * - Limiter threshold with the trimmed code
     - -20 to 85 C, 30 samples
     - 3.5 to 3.9 V
     - 3.684 to 3.714 V
     -
     - extracted
     - A
   * - Untrimmed threshold, mean and 3 sigma
     - code 16, 27 C, 30 samples
     - reported
     - 3.671 V +/- 41 mV
     -
     - extracted
     - A
   * - Trim span about 3.7 V, smaller side
     - codes 0 and 31
     - at least 300 mV
     - 321.2 mV
     - 321.1 mV (ff_hot)
     - extracted
     - B
   * - LDO output
     - VDDR 2.2 to 4.0 V, 0 to 2 mA
     - 1.746 to 1.854 V
     - 1.778 to 1.819 V
     - 1.775 V (ss_cold), 1.829 V (ff_hot)
     - extracted bias
     - A
   * - LDO output, 30 mismatch samples
     - VDDR 2.2 to 4.0 V, 0 to 2 mA
     - 1.746 to 1.854 V
     - 1.766 to 1.829 V
     -
     - extracted bias
     - A
   * - Quiescent current
     - VDDR 3.3 V, carrier off, no load
     - at most 15 uA (stretch 10 uA)
     - 12.24 uA
     -
     - extracted core
     - E
   * - VOUT after power-up
     - 4.0 V input peak, 2 mA
     - 1.746 to 1.854 V
     - 1.781 V
     - 1.776 V (ss_cold)
     - extracted core
     - A
   * - Ready time, carrier start to VOUT within 3 % and PGOOD high
     - 4.0 V input peak, 2 mA
     - at most 200 us
     - 131 us
     - 165 us (ss_cold)
     - extracted core
     - A
   * - Ready time, no load
     - typical and 8 V carrier
     - at most 200 us
     - 118 us
     - 148 us (ss_cold)
     - extracted core
     - A
   * - Highest VOUT during power-up
     - no load and 2 mA, typical and 8 V carrier
     - at most 1.9 V
     - 1.814 V
     - 1.824 V (ff_hot)
     - extracted core
     - A
   * - LDO phase margin
     - VDDR 2.2 and 4.0 V, 0 and 2 mA
     - at least 45 deg
     - 63.5 deg
     - 59 deg (ss_cold)
     - extracted bias
     - A
   * - LDO phase margin, light load
     - VDDR 2.2 and 4.0 V, 20 and 200 uA
     - at least 45 deg
     - 77 deg
     - 65 deg (ss_cold)
     - extracted bias
     - A
   * - Limiter phase margin
     - 100 uA and 15 mA of shunt current
     - at least 45 deg
     - 64 deg
     - 62 deg (ff_hot)
     - extracted
     - A
   * - Bias start-up after VDDR passes 2.0 V
     - 1 us and 1 ms ramps through 140 Ohm
     - at most 20 us
     - 0 us
     - 0 us
     - extracted core
     - A
   * - PGOOD rising trip
     - VOUT ramped slowly
     - at most 1.746 V
     - 1.718 V
     - 1.723 V (ff_hot)
     - extracted bias
     - A
   * - PGOOD rising trip, 30 mismatch samples
     - VOUT ramped slowly
     - at most 1.746 V
     - 1.709 to 1.731 V
     -
     - extracted bias
     - A
   * - VOUT when PGOOD falls after carrier loss
     - 0 and 2 mA
     - at least 1.665 V
     - 1.6755 V
     - 1.674 V (ff_hot)
     - extracted core
     - A
   * - Model VDDR against the transistors
     - 4.0 V input peak, 2 mA
     - within 3 %
     - 0.76 %
     - 0.78 % (ss_cold)
     - model and extracted core
     - A
   * - Model VDDR against the transistors
     - 8 V source amplitude, no load
     - within 3 %
     - 0.09 %
     - 0.14 % (ss_cold)
     - model and extracted core
     - A
   * - Lowest VOUT during 1.1 mA load bursts
     - 4.0 V input peak, 50 ms at 2 Hz
     - 1.746 to 1.854 V
     - 1.796 V
     -
     - model
     - D

The runs:

- A: ``signoff run signoff/cumora.toml`` on 2026-12-20 at commit 24a340a, SIGNOFF PASS.
- B: ``signoff run`` of signoff/rectifier.toml, limiter.toml and trimdiv.toml in .ci/run on a fresh
  clone at commit 24a340a, SIGNOFF PASS each.
- C: ``make curves`` at commit 24a340a.
- D: ``make burst`` at commit 24a340a, recorded in burst.rst.
- E: ``signoff sim signoff/cumora.toml quiescent --corner tt`` on 2026-12-22 at commit 8ba5333,
  which averages the supply current from 1.9 to 2.0 ms, once VOUT has settled on its 100 nF.

The ratio bench reads VDDR 130 to 150 us after a start near the steady state, before it has fully
settled, so its ratio is about 0.5 % low. The model bench waits until VDDR drifts less than 2 mV
in 50 us, and its settled VDDR at tt is 3.058 V at a 3.995 V input peak (ratio 0.766). ngspice
drops the temperature coefficient of res_xhigh_po, so the drift of the trim divider over
temperature is not simulated. Both of its strings are of that material, so its ratio does not
move to first order.

Envelope model
--------------

model/cumora.va is an envelope-level Verilog-A model, compiled by OpenVAF (``make model``), for
records too long for the transistors. It takes the source amplitude of the carrier on its AMP pin
and gives VDDR, VOUT and PGOOD, with the reservoir, the output capacitor and the load outside it.
It holds the equations below, where i is the rectified current and A the source amplitude.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - Link and rectifier
     - k_link A - 4/pi (VDDR + v_drop + k_drop sqrt(i)) = r_ac (pi/2) i, solved for i
   * - Limiter shunt
     - 100 uA exp((VDDR - v_th) / v_slope)
   * - Quiescent draw
     - i_q0 tanh(VDDR / 0.5 V) + g_q VDDR
   * - Regulator pass current
     - the smaller of (v_reg - VOUT) / r_out and (VDDR - VOUT) / r_on, drawn from VDDR with a
       further k_adapt of it
   * - Power-good
     - a latch that rises at v_rise and falls at v_fall, PGOOD at VOUT when high

The model bench (``python3 -m cumora.model``) fits these parameters at each corner from block runs
of the transistor netlists. The link and rectifier run with VDDR held at eight levels and five
source amplitudes, and the macro with the carrier off is fed through 100 Ohm, stepped down through
the shunt currents and ramped for the regulator and the comparator. The bench then runs the
transistors and the fitted model at a 4.0 V input peak with 2 mA and at the 8 V clamp, and
compares their settled VDDR.

The parameters and figures below are those of run A, printed by the model bench at each corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - r_ac
     - Ohm
     - 79.6
     - 78.0
     - 80.3
   * - k_link
     -
     - 1.097
     - 1.105
     - 1.092
   * - v_drop
     - V
     - 0.112
     - 0.238
     - -0.007
   * - k_drop
     - V/sqrt(A)
     - 19.07
     - 19.57
     - 18.78
   * - v_th
     - V
     - 3.6729
     - 3.6776
     - 3.6655
   * - v_slope
     - mV
     - 1.94
     - 1.09
     - 3.34
   * - i_q0
     - uA
     - 7.07
     - 4.92
     - 5.09
   * - g_q
     - uA/V
     - 1.42
     - 1.42
     - 3.35
   * - v_reg
     - V
     - 1.8180
     - 1.8103
     - 1.8283
   * - r_out
     - Ohm
     - 19.5
     - 17.0
     - 22.7
   * - r_on
     - Ohm
     - 23.0
     - 26.0
     - 20.4
   * - k_adapt
     -
     - 0.0065
     - 0.0075
     - 0.0063
   * - v_rise
     - V
     - 1.7206
     - 1.7172
     - 1.7249
   * - v_fall
     - V
     - 1.6802
     - 1.6836
     - 1.6758
   * - rectifier misfit, rms
     - mA
     - 0.072
     - 0.065
     - 0.076
   * - shunt misfit, rms
     - mV
     - 1.53
     - 1.93
     - 1.19
   * - source amplitude at 4.0 V input peak
     - V
     - 4.9229
     - 4.9190
     - 4.9239
   * - VDDR at 4.0 V and 2 mA, transistors
     - V
     - 3.0581
     - 2.9398
     - 3.1657
   * - VDDR at 4.0 V and 2 mA, model
     - V
     - 3.0815
     - 2.9627
     - 3.1881
   * - VDDR at the 8 V clamp, transistors
     - V
     - 3.6853
     - 3.6879
     - 3.6828
   * - VDDR at the 8 V clamp, model
     - V
     - 3.6820
     - 3.6826
     - 3.6814
   * - err_nominal_pct
     - %
     - 0.76
     - 0.78
     - 0.71
   * - err_clamp_pct
     - %
     - 0.09
     - 0.14
     - 0.04

The model follows the transistors within 0.8 % at every corner on both figures. Its link and
rectifier equation errs most in dropout at a low carrier (1.86 V against 1.79 V at a 3.5 V source
amplitude and 2 mA in run C), where the LDO's draw, not the rectifier, sets VDDR. It has no dynamics
of the limiter's loop, so the overshoot of VDDR at a cold start under a strong carrier (clamp row)
is outside it. The fitted v_drop is near zero at ff_hot, where the square-law part carries the
whole drop.

Curves
------

The curves are drawn by ``make plots`` (cumora/plots.py) from the output of run C at tt. The
transistor points of the first curve are settled runs of the whole macro at source amplitudes from
3.5 to 8 V, and the model's are placed at the input peak that the transistors reach at the same
amplitude. The shunt curve's points are the settled steps of the model bench's supply run. The
regulation curve's transistor lines come from the same run, with VDDR ramped down over 400 us.

.. image:: curve_vddr_input.png

.. image:: curve_vddr_shunt.png

.. image:: curve_vout_vddr.png

.. image:: curve_powerup.png

Burst record
------------

The burst record (burst.rst, run D) drives the model, fitted at tt by its own bench, over one
second of 1.1 mA load bursts of 50 ms at 2 Hz with 10 us edges, the average of a biphasic
stimulation pattern, at a 4.0 V input peak. Between bursts the limiter holds VDDR at 3.676 V. In
each burst VDDR falls to 3.383 V and VOUT to 1.796 V, and PGOOD stays high throughout.

.. image:: burst.png

Layout
------

The rectifier, the limiter, the trim divider and the bias are drawn by one klayout.db script each
(layout/). Each is clean in the PDK's KLayout DRC deck and in Magic's full rules and matches its
schematic in LVS, in the block's own configuration (signoff/rectifier.toml, limiter.toml and
trimdiv.toml, the bias checked with the limiter), and the areas below are those of run B. The LDO,
its divider and the power-good comparator are not drawn yet and are simulated from their schematics
with junction areas and estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching
   * - rectifier
     - 15376 um2
     - halves mirrored about the vertical axis, each floating well ringed on its own resistor node
       inside a p+ ring on VSS, an n-well ring on VDDR between the wells and the NMOS switches
   * - limiter
     - 39389 um2
     - input and detector pairs and their mirrors interdigitated with dummies, compensation at the
       far end from VDDR and the shunt
   * - trim divider
     - 3225 um2
     - 29 upper and 12 lower units interleaved symmetrically between dummies
   * - bias
     - 8245 um2
     - one NMOS row and one PMOS row between the VSS and VDDR buses

.. image:: layout_rectifier.png

.. image:: layout_limiter.png

.. image:: layout_trimdiv.png

.. image:: layout_bias.png
