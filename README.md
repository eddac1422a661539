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

RESULTS_TABLE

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
