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
the drop from the coil to VDDR stays near one threshold voltage at microamp quiescent current.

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
     - sets the VDDR settling time constant, about 63 us at the typical carrier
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
netlist. Code 16 is the untrimmed default, and one LSB moves the threshold by about 23 mV.

Normal operation
----------------

When the carrier starts, the rectifier charges VDDR and the regulator's pass device is held off
until the bias and the OTA run. VOUT then rises under a 30 us soft start, and PGOOD rises once VOUT
passes about 1.72 V. At the typical 4.0 V input peak with 2 mA, VDDR settles near 3.06 V and VOUT
near 1.78 V. With little load, or a stronger carrier, VDDR rises to the limiter threshold and the
shunt takes the excess, up to about 11 mA at an 8 V source amplitude. When the carrier stops, VDDR
decays on its reservoir, the regulator drops out, and PGOOD falls before VOUT leaves about 1.67 V.

Electrical characteristics
--------------------------

FIGURES_TABLE

Envelope model
--------------

model/cumora.va is an envelope-level Verilog-A model, compiled by OpenVAF (``make model``), for
records too long for the transistors. It takes the source amplitude of the carrier on its AMP pin
and gives VDDR, VOUT and PGOOD, with the reservoir, the output capacitor and the load outside it.
It holds these equations, with the rectified current i and the input drop solved together:

- link and rectifier: k_link A - 4/pi (VDDR + v_drop + k_drop sqrt(i)) = r_ac (pi/2) i;
- limiter shunt: 100 uA exp((VDDR - v_th) / v_slope);
- quiescent draw: i_q0 tanh(VDDR / 0.5 V) + g_q VDDR;
- regulator: the smaller of (v_reg - VOUT) / r_out and (VDDR - VOUT) / r_on, drawn from VDDR with a
  further k_adapt of it;
- power-good: a latch that rises at v_rise and falls at v_fall.

The model bench (``python3 -m cumora.model``) fits these parameters at each corner from block runs
of the transistor netlists. The link and rectifier run with VDDR held at eight levels and five
source amplitudes, and the macro with the carrier off is fed through 100 Ohm, stepped down through
the shunt currents and ramped for the regulator and the comparator. The bench then runs the
transistors and the fitted model at a 4.0 V input peak with 2 mA and at the 8 V clamp, and
compares their settled VDDR.

MODEL_TABLE

Curves
------

The curves come from ``make curves`` and ``make plots`` (cumora/plots.py) at tt, CURVES_RUN.

.. image:: curve_vddr_input.png

.. image:: curve_vddr_shunt.png

.. image:: curve_vout_vddr.png

.. image:: curve_powerup.png

Burst record
------------

BURST_TEXT

.. image:: burst.png

Layout
------

LAYOUT_TEXT
