# Cumora

Cumora is a hard macro for the power-management chip of an inductively powered implant, on
SKY130 with 5 V (g5v0d10v5) devices. It takes the 1 MHz carrier of a series-tuned receive coil,
rectifies it into VDDR, holds VDDR below its limit with a trimmed shunt, and regulates a 1.8 V
rail (VOUT) with a power-good flag. Its main figure is the rectifier's voltage conversion ratio at
microamp quiescent current. The rectifier is a floating-body full-wave design: each diode-connected
PMOS sits in an n-well tied to VDDR through its own resistor, so its body diode does not carry the
charging current.

```
 RFP ─┐                                   VDDR (220 nF ext.)
      ├─ rectifier ──────┬──────────────┬─────────────┬───────────┐
 RFN ─┘                  │              │             │           │
                  trimdiv ── FB ── limiter (OTA+shunt) │           │
                  TRIM[4:0]             │            bias ── ib ──┤
                                       VREF           │           │
                                        └──── ldo ── VOUT (100 nF ext.) ── load
                                              │  └─ ldodiv ── PGFB ── pgood ── PGOOD
                                              └──── FB ──┘
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFP, RFN | input | carrier | receive coil, through its series tuning capacitor |
| VDDR | supply | 2.2 to 4.0 V | rectified supply, external 220 nF |
| VOUT | output | 1.8 V | regulated rail, external 100 nF |
| VREF | input | 1.2 V | reference, drives gates only |
| TRIM4..TRIM0 | input | VOUT logic | limiter trim code, static |
| PGOOD | output | VOUT logic | high while VOUT is above about 95 % |
| VSS | ground | | substrate and return |

## Results

Every figure below comes from one run of `signoff run signoff/cumora.toml` on 2026-12-20, on the
schematic netlists with junction areas and estimated wire loads (nothing is drawn yet). Corners are
tt (27 C), ss_cold (ss, high R and C, -20 C) and ff_hot (ff, low R and C, 85 C). Rows with samples
use 30 fixed-seed mismatch samples at tt.

| Figure | Specification | tt | Worst of the corners |
|---|---|---|---|
| Conversion ratio, 4.0 V input peak, 2 mA | at least 0.62 (stretch 0.72) | 0.765 | 0.738 (ss_cold) |
| VDDR with an 8 V source, cold start | at most 4.0 V | 3.834 V | 3.842 V (ff_hot) |
| Largest terminal pair, 8 V source | at most 5.5 V | 4.98 V | 5.06 V (ss_cold) |
| Substrate current, 4.0 V input peak, 2 mA | reported | 70 uA | 80 uA (ss_cold) |
| Trimmed limiter threshold, 27 C | 3.7 V +/- 100 mV | 3.690 to 3.709 V | |
| Threshold from -20 to 85 C, trimmed code | 3.7 V +/- 200 mV | 3.686 to 3.712 V | |
| Untrimmed threshold, mean and 3 sigma | reported | 3.703 V +/- 37 mV | |
| LDO output, VDDR 2.2 to 4.0 V, 0 to 2 mA | 1.746 to 1.854 V | 1.778 to 1.819 V | 1.776 to 1.829 V |
| LDO output, same sweep, mismatch | 1.746 to 1.854 V | 1.765 to 1.827 V | |
| Quiescent current, 3.3 V, carrier off | at most 15 uA (stretch 10 uA) | 13.8 uA | |
| VOUT after power-up, 4.0 V input peak, 2 mA | 1.746 to 1.854 V | 1.781 V | 1.776 V (ss_cold) |
| Ready time from carrier start, 2 mA | at most 200 us | 109 us | 141 us (ss_cold) |
| Ready time, no load, typical and 8 V carrier | at most 200 us | 96 us | 126 us (ss_cold) |
| Highest VOUT during power-up | at most 1.9 V | 1.814 V | 1.824 V (ff_hot) |
| LDO phase margin, 2.2 and 4.0 V, 0 and 2 mA | at least 45 deg | 63 deg | 59 deg (ss_cold) |
| LDO phase margin, 20 and 200 uA | at least 45 deg | 77 deg | 65 deg (ss_cold) |
| Limiter phase margin, 100 uA and 15 mA | at least 45 deg | 62 deg | 61 deg (ff_hot) |
| Bias start-up after VDDR passes 2.0 V | at most 20 us | 0 us | 0 us |
| PGOOD rising trip | at most 1.746 V | 1.718 V | 1.723 V (ff_hot) |
| PGOOD rising trip, mismatch | at most 1.746 V | 1.709 to 1.732 V | |
| VOUT when PGOOD falls after carrier loss | at least 1.665 V | 1.675 V | 1.673 V (ff_hot) |
| Envelope model against the transistors | within 3 % | not built yet | |

The ready-time, power-up peak and power-good rows beyond the specification's own are this
project's rows in `signoff/cumora.toml`. The bias figure is 0 us because the bias current is
already within 10 % of its final value when VDDR passes 2.0 V. ngspice drops the temperature
coefficient of res_xhigh_po, so the trim divider's drift is not simulated; both of its strings are
of that material, so its ratio does not move to first order.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice, Python 3 and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in
`signoff/pending`, which CI prints.

Two commands do the whole set-up on a new machine:

```
make typical    # installs the Python packages, runs the whole macro at typical and prints its figures
make test       # installs the Python packages, runs pytest, then signoff run on each configuration
```

`signoff sim signoff/cumora.toml BENCH --corner tt` runs one bench while designing.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, and cumora.spice, which wires them |
| benches/ | ngspice testbenches, one per group of figures |
| cumora/ | production trim procedure and the stress measurement |
| tests/ | pytest suite, its inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review and design failure notes |
