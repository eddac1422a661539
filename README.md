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

The macro has no logic. Its trim code arrives on static pins, set once by the production trim
procedure, so no logic testbench, digital flow or logic fault applies. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the operating conditions, external parts, trim
procedure, electrical characteristics, envelope model and curves.

## Results

Every figure below comes from one run of `signoff run signoff/cumora.toml` on 2026-12-20 at
commit 24a340a, which ended in SIGNOFF PASS. The rectifier, limiter, trim divider and bias are simulated from their extracted
layouts (capacitance only, parallel fingers merged), and the LDO, LDO divider and power-good
comparator from their schematics with junction areas and estimated wire loads. Rows marked
"schematic" in the last column use no drawn block. Corners are tt (27 C), ss_cold (ss, high R
and C, -20 C) and ff_hot (ff, low R and C, 85 C). Rows with samples use 30 fixed-seed mismatch
samples at tt.

| Figure | Specification | tt | Worst of the corners | Netlist |
|---|---|---|---|---|
| Conversion ratio, 4.0 V input peak, 2 mA | at least 0.62 (stretch 0.72) | 0.764 | 0.737 (ss_cold) | extracted core |
| VDDR with an 8 V source, cold start | at most 4.0 V | 3.915 V | 3.915 V (tt) | extracted core |
| Largest terminal pair, 8 V source | at most 5.5 V | 5.06 V | 5.15 V (ss_cold) | extracted core |
| Substrate current, 4.0 V input peak, 2 mA | reported | 73 uA | 85 uA (ss_cold) | extracted core |
| Trimmed limiter threshold, 27 C | 3.7 V +/- 100 mV | 3.690 to 3.711 V | | extracted |
| Threshold from -20 to 85 C, trimmed code | 3.7 V +/- 200 mV | 3.684 to 3.714 V | | extracted |
| Untrimmed threshold at code 16, mean and 3 sigma | reported | 3.671 V +/- 41 mV | | extracted |
| LDO output, VDDR 2.2 to 4.0 V, 0 to 2 mA | 1.746 to 1.854 V | 1.778 to 1.819 V | 1.775 to 1.829 V | extracted bias |
| LDO output, same sweep, mismatch | 1.746 to 1.854 V | 1.766 to 1.829 V | | extracted bias |
| Quiescent current, 3.3 V, carrier off | at most 15 uA (stretch 10 uA) | 13.9 uA | | extracted core |
| VOUT after power-up, 4.0 V input peak, 2 mA | 1.746 to 1.854 V | 1.781 V | 1.776 V (ss_cold) | extracted core |
| Ready time from carrier start, 2 mA | at most 200 us | 131 us | 165 us (ss_cold) | extracted core |
| Ready time, no load, typical and 8 V carrier | at most 200 us | 118 us | 148 us (ss_cold) | extracted core |
| Highest VOUT during power-up | at most 1.9 V | 1.814 V | 1.824 V (ff_hot) | extracted core |
| LDO phase margin, 2.2 and 4.0 V, 0 and 2 mA | at least 45 deg | 63.5 deg | 59 deg (ss_cold) | extracted bias |
| LDO phase margin, 20 and 200 uA | at least 45 deg | 77 deg | 65 deg (ss_cold) | extracted bias |
| Limiter phase margin, 100 uA and 15 mA | at least 45 deg | 64 deg | 62 deg (ff_hot) | extracted |
| Bias start-up after VDDR passes 2.0 V | at most 20 us | 0 us | 0 us | extracted core |
| PGOOD rising trip | at most 1.746 V | 1.718 V | 1.723 V (ff_hot) | extracted bias |
| PGOOD rising trip, mismatch | at most 1.746 V | 1.709 to 1.731 V | | extracted bias |
| VOUT when PGOOD falls after carrier loss | at least 1.665 V | 1.6755 V | 1.674 V (ff_hot) | extracted core |
| Model VDDR against the transistors, 4.0 V input peak, 2 mA | within 3 % | 0.76 % | 0.78 % (ss_cold) | model and extracted core |
| Model VDDR against the transistors, 8 V source, no load | within 3 % | 0.09 % | 0.14 % (ss_cold) | model and extracted core |

"Extracted core" means the rectifier, limiter, trim divider and bias from their layouts with the
other three blocks as schematics, and "extracted bias" the same for the bias alone. "Extracted"
means every block of the bench is drawn. The ready-time, power-up peak and power-good rows beyond
the specification's own are this project's rows in `signoff/cumora.toml`. The bias figure is 0 us
because the bias current is already within 10 % of its final value when VDDR passes 2.0 V.
The model rows compare the settled VDDR of the envelope model, fitted at that corner from block
runs, with that of the transistors (see the datasheet). The ratio bench reads VDDR before it has
fully settled, so its ratio is about 0.5 % low (0.766 settled at tt in the model bench).
ngspice drops the temperature coefficient of res_xhigh_po, so the trim divider's drift is not
simulated. Both of its strings are of that material, so its ratio does not move to first order.

### Drawn blocks

Each drawn block has its own configuration of kind analog, with zero DRC errors in the PDK's
KLayout deck and in Magic's full rules, an LVS match, and one row simulated on its extraction.
The figures come from `signoff run` of each configuration in .ci/run on a fresh clone at commit
24a340a on 2026-12-20, each ending in SIGNOFF PASS. The bias block is drawn so that the limiter's row runs with its real bias,
and is checked in the limiter's configuration.

| Block | Row | Specification | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| rectifier | ratio, 4.0 V input peak, 2 mA, rectifier alone | at least 0.62 | 0.766 | 0.738 | 0.791 | 15376 um2 |
| limiter | VDDR with 15 mA forced in, code 16 | at most 4.0 V | 3.688 V | 3.692 V | 3.685 V | 39389 um2 |
| trimdiv | trim span about 3.7 V, smaller side | at least 300 mV | 321.2 mV | 321.2 mV | 321.1 mV | 3225 um2 |
| bias | (checked with the limiter) | | | | | 8245 um2 |

The layouts show the matching that each block needs. The rectifier's two halves mirror about its
vertical axis, each floating well has its n+ ring on its own resistor node inside a p+ ring on
VSS, and an n-well ring on VDDR separates the wells from the NMOS switches. The limiter's input and
detector pairs and their mirrors are interdigitated with dummies, and its compensation network
sits at the far end from the VDDR and shunt edge. The trim divider's 29 upper and 12 lower units
are interleaved symmetrically between dummies, with the segments and their switches at the foot.

| Rectifier | Limiter |
|---|---|
| ![rectifier](doc/layout_rectifier.png) | ![limiter](doc/layout_limiter.png) |

| Trim divider | Bias |
|---|---|
| ![trim divider](doc/layout_trimdiv.png) | ![bias](doc/layout_bias.png) |

The simulated netlist of each drawn block is Magic's extraction with its parallel fingers merged,
and the trim divider's strings merged into one instance each (`cumora/extracted.py`, run by
`make layout`). signoff checks that this netlist matches the schematic and holds at least half of
Magic's capacitance. On the rectifier's ratio bench at tt the merged fingers gave the same
figures to four digits in 16 s, against 110 s for Magic's netlist with every finger apart. The merged strings avoid the slow and false operating points of the res_xhigh_po
model with many units in series.

### Crossings

Each block's shortest testbench was also run at the crossings of the specification's ranges (ss
at -20 C, ff at 85 C and 2.2 V, and passives against transistors), and the testbenches of the rows
with samples with 30 samples at ss_cold and ff_hot. `make crossings` makes these runs outside CI
and writes doc/crossings.rst. Every row was met there on the drawn blocks. The lowest margins were
the limiter's 55 degrees at ss with low R and C, and the highest LDO output over mismatch, 1.840 V
at ff_hot.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice,
Magic, Netgen, OpenVAF, KLayout's Python module, Python 3 and the SKY130 PDK under `PDK_ROOT`. The
Python packages are in requirements.txt: numpy, pytest, spicelib (which reads the ngspice raw files)
and matplotlib (the plots). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list of open items in `signoff/pending`, which CI prints.

Two commands do the whole set-up on a new machine:

```
make typical    # installs the Python packages, draws and extracts the layouts, runs the whole macro at typical
make test       # installs the Python packages, compiles the model, runs pytest, draws the layouts, then signoff run on each configuration
```

.ci/run installs make and rsync, checks for the tools above and runs `make test`. On a fresh clone
at commit 24a340a it took 17.5 minutes on eight cores (104 CPU minutes), of which the model bench,
about 10 minutes a corner, was the longest single run.

`signoff sim signoff/cumora.toml BENCH --corner tt` runs one bench while designing. `make layout`
writes build/gds/ and the merged netlists in build/netlist/, and `make model` compiles the envelope
model with OpenVAF into build/model/. Three targets make records outside CI: `make crossings` the
record of the crossings (doc/crossings.rst), `make burst` the envelope model over one second of
load bursts (doc/burst.rst and doc/burst.png), and `make curves` the runs behind the datasheet's
curves, which `make plots` then draws into doc/ with the layout pictures.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, and cumora.spice, which wires them |
| layout/ | one klayout.db script per drawn block, and their shared shape helpers |
| model/ | the envelope Verilog-A model |
| benches/ | ngspice testbenches, one per group of figures |
| cumora/ | production trim procedure, stress measurement, envelope-model fit and bench, burst record, extracted-netlist merge, crossings record and plots |
| tests/ | pytest suite, its inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the open items |
| crossings/ | corners and plan of the crossing runs, outside CI |
| doc/ | datasheet, design review, design failure notes, crossings and burst records, curves and layout pictures |
