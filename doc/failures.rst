Design failures
===============

Each entry is a first attempt that did not work, why, and what the design does instead.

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
  A detector on the OTA output with its own small current source now drives the pull-down.

Adaptive OTA tail from a pass replica
  Extra tail current moved the OTA output, because a five-transistor OTA balances one mirror
  |Vgs| below VDDR and that |Vgs| grows with the tail current. The pass gate then moved, and the
  path through the replica had a loop gain above 1 even at a ratio of 1:1800. Feeding the replica
  current into both mirror legs instead starved one leg through channel-length modulation. Both
  were removed from the first cut.

Short-channel OTA
  An OTA at L = 0.5 um for a higher output pole gave enough offset from drain-induced barrier
  lowering to pull VOUT to 1.715 V. The OTA is at L = 1 and 2 um.

Bias start-up pull-up
  A single long PMOS as the start-up pull-up passed microamps at 4 V, and diode stacks did not
  start the core at 1.6 V. One diode and ten long devices in series, with a ramp capacitor on the
  start-up node, start it over the whole range.

Testbenches
-----------

Loop-break inductor too small
  A 1e6 H break inductor was comparable with the 1.8 MOhm divider at low frequency. The benches use
  1e12 H above the LDO divider and 1e9 H above the trim divider.

Operating point lost in a saved-vector deck
  The carrier-loss bench read a node after ``op`` that its ``.save`` list did not hold, so the run
  failed. Every node that the control script reads is now saved.
