# Cumora

Cumora is a hard macro for the power-management chip of an inductively powered implant, on
SKY130. Its power path (5 V g5v0d10v5 devices) takes the 1 MHz carrier of a series-tuned receive
coil, rectifies it into VDDR, holds VDDR below its limit with a trimmed shunt, and regulates a
1.8 V rail (VOUT) with a power-good flag. Its main figure is the rectifier's voltage conversion
ratio at microamp quiescent current. The rectifier is a floating-body full-wave design: each
diode-connected PMOS sits in an n-well tied to VDDR through its own resistor, so its body diode
does not carry the charging current.

A 402 MHz OOK wake-up receiver of 1.8 V devices runs from VOUT. It detects the programmer's
carrier on RXIN, amplifies and slices it into RXD, and packet logic clocked from the 1 MHz power
carrier writes three stimulation parameters from the packets it receives.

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

 RXIN ── envdet ── ENVP/ENVN ── bbamp ── AMPP/AMPN ── slicer ── RXD ────────┐
            │                     │  SETTLE1/2          │  THR[3:0]           │
 RXEN ── rxbias ── IDET, IAMP, ISLC, ICLK ──────────────┘                     │
 RFP ─────────────────── clkregen ── CLK (1 MHz), CARRIER ─────────── packet logic
 PGOOD ─────────────────────────────────────────────────────────────── (reset)
                                DIVIDER[7:0] REPETITION[7:0] DURATION[7:0] WAKE ERROR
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
| RXIN | input | 402 MHz | from the board's matching network, which ends in a DC-blocking capacitor; pad and ESD taken as 0.3 pF |
| RXEN | input | VOUT logic | receiver enable, static; low turns the receiver's bias off, holds RXD idle and clears the framing |
| CLK | output | VOUT logic | 1 MHz clock regenerated from RFP, running whenever the carrier is |
| CARRIER | output | VOUT logic | high while the power carrier is present |
| DIVIDER[7:0], REPETITION[7:0], DURATION[7:0] | output | VOUT logic | stimulation parameters |
| WAKE, ERROR | output | VOUT logic | one clock high after an accepted or a rejected packet |
| VSS | ground | | substrate and return |

The trim code arrives on static pins, set once by the production trim procedure. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the power path's operating conditions, external
parts, trim procedure, electrical characteristics, envelope model and curves. The receiver's part
of the datasheet is not written yet.

## Packet logic

rtl/packet.sv receives the programmer's packets from RXD and writes three stimulation parameters.
It runs from CLK, the 1 MHz clock that clkregen regenerates from the power carrier, and PGOOD
low is its reset. The programmer sends UART frames at 100 kb/s (a start bit, eight data bits
with the least significant first, a stop bit), with the RF carrier on for a 0. A packet is an
identifier, a value and a checksum equal to their sum modulo 256.

| Register | Identifier | Reset value |
|---|---|---|
| DIVIDER[7:0] | N (0x4E) | 2 |
| REPETITION[7:0] | R (0x52) | 100 |
| DURATION[7:0] | D (0x44) | 10 |

- RXD passes through two flops. A falling edge starts a frame, and the start bit is confirmed at its
  centre. Each bit is the majority of three samples taken 5, 6 and 7 clocks into it, which holds
  back-to-back bytes whose bit time is 3 % long or short.
- A good packet writes its register and raises WAKE for one clock. A bad stop bit, a bad checksum
  or an unknown identifier raises ERROR for one clock and writes nothing.
- A byte that does not start within 200 clocks of the previous stop bit drops the partial packet.
- CARRIER low or RXEN low clears the framing and the partial packet at once, and the registers keep
  their values. CLK stops with the carrier, so without this a carrier gap after an identifier
  would let the next packet's identifier be taken as its value.
- PGOOD low resets everything. The reset is asserted at once and released through two flops.
- SETTLE1 and SETTLE2 are high in reset and while RXEN is low, and close the switches that reset
  the two amplifier stages. Once PGOOD and RXEN are high, SETTLE1 falls after 62 clocks, once the
  detector's gate bias has charged, SETTLE2 10 clocks later, and framing starts 10 clocks after that.
- THR[3:0] holds the slicer's default threshold code, 8.

## Results

Every figure below but the quiescent current comes from one run of `signoff run
signoff/cumora.toml` on 2026-12-20 at commit 24a340a, which ended in SIGNOFF PASS. The quiescent
current comes from `signoff sim signoff/cumora.toml quiescent --corner tt` on 2026-12-22 at commit
8ba5333, averaged from 1.9 to 2.0 ms once VOUT has settled on its 100 nF. The rectifier, limiter,
trim divider and bias are simulated from their extracted layouts (capacitance only, parallel
fingers merged), and the LDO, LDO divider and power-good comparator from their schematics with
junction areas and estimated wire loads. Rows marked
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
| Quiescent current, 3.3 V, carrier off | at most 15 uA (stretch 10 uA) | 12.24 uA | | extracted core |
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

### Wake-up receiver

The receiver's figures come from one run of `signoff run signoff/receiver.toml` in .ci/run on a
fresh clone at commit 00fb67c on 2026-12-21. It ended in SIGNOFF FAIL, because ngspice's d_cosim
printed an error in the 8 V case, which voids that run, and the row was not yet in
`signoff/pending`. Every other row that it did not meet, and every part of the receiver not built
yet, stands there. Its corners
put VOUT at 1.8 V (tt), 1.746 V (ss_cold) and 1.854 V (ff_hot). Every receiver block is a
schematic with estimated wire loads ("schematic" below). "Whole chip" means the link at the 4.0 V
input peak with 2 mA on VOUT, the power path with its rectifier, limiter, trim divider and bias
extracted, the receiver's schematics, and rtl/packet.sv in Icarus through d_cosim, with the
logic's first sky130_fd_sc_hd cells loading RXD, CLK and CARRIER. "Estimate" marks figures built
from .noise, since ngspice's devices make no noise in a transient.

| Figure | Specification | tt | Worst of the corners | Netlist |
|---|---|---|---|---|
| N packet of 0xAF received and written, -50 dBm, typical (rx_typical) | received | received, WAKE 9.02 us | | whole chip |
| The same at every corner (rx) | received | received, WAKE 9.02 us | missed at ss_cold (one ERROR, open); received at ff_hot | whole chip |
| WAKE after the middle of the checksum's stop bit, -50 dBm | at most 30 us | 9.02 us | 9.02 us (ff_hot); none at ss_cold | whole chip |
| Packet received at -20 dBm (rx_overload) | received | received, WAKE 8.02 us | tt only in CI | whole chip |
| Packet received at -50 dBm with the 8 V carrier and the limiter shunting (rx_clamp) | received | no figure: d_cosim's time-reversal error at 62 us voids the run (open) | tt only in CI | whole chip |
| Sensitivity at a bit error rate of 1e-3, default code | at most -50 dBm | -58.5 dBm | -56.7 dBm (ff_hot) | estimate, schematic |
| False frames from noise, default code | at most 1 an hour | 1.5e-7 | 7.5e-6 (ss_cold) | estimate, schematic |
| False frames from noise, 30 mismatch samples at tt | at most 1 an hour | at most 2.4e-6 | | estimate, schematic |
| Largest voltage across a 1.8 V device of the receiver, -20 dBm, rail at vdd | at most 1.95 V | 1.80 V | 1.85 V (ff_hot) | schematic |
| Largest voltage across a 1.8 V device of clkregen, VDDR 2.2 and 4.0 V, and 8 V carrier | at most 1.95 V | 1.84 V | 1.88 V (ss_cold) | schematic, extracted core |
| Receiver current, RXEN high, CLK running (packet logic not included) | at most 15 uA | 9.26 uA | 11.9 uA (ff_hot) | schematic |
| Receiver current, RXEN low, carrier off | at most 0.1 uA at tt | 0.8 nA | 50 nA (ff_hot) (reported) | schematic |
| ERROR or WAKE pulses when RXEN rises and at power-up | none | none | none | whole chip |
| CARRIER low after the carrier stops | at most 10 us | 4.8 us | 6.7 us (ss_cold) | schematic, extracted core |
| CLK duty cycle, VDDR 2.2 and 4.0 V | 30 to 70 % | 53.3 to 58.8 % | 52.5 to 61.0 % | schematic, extracted core |
| CLK duty cycle, 8 V carrier | 30 to 70 % | 62.7 % | 65.0 % (ss_cold) | schematic, extracted core |
| Bias within 10 % after RXEN rises, and after 1 us and 1 ms rail ramps | at most 20 us | 1.2 us | 1.6 us (ss_cold) | schematic |
| Phase margin of the worse amplifier stage | at least 45 deg | 110 deg | 110 deg | schematic |
| Checks failed by the packet logic's testbench, and outputs unknown after reset | 0 and 0 | 0 and 0 | | Icarus |

The packet is an identifier N, the value 0xAF and the checksum 0xFD, sent from 50 Ohm through the
board match of benches/board.spice (series inductor of Q 40, shunt capacitor, 22 pF DC block,
0.3 pF of pad), which is tuned at tt and held at every corner; its carrier is keyed with 1 us
edges. The match's tank is detuned by the trapezoidal rule at the step that the whole chip can
afford, so the whole-chip benches drive RXIN at the swing that the match gives (28.09 dB over the
matched-load voltage at tt by the .ac of rx_noise) from a source behind the same DC block. The
sensitivity is read on the last carrier-on bit of a 0x00 packet, where the two high-pass stages
have drooped most, against the threshold plus 3.1 sigma of the noise (a bit error rate of 1e-3);
the false-frame rate is Rice's rate of upward crossings of the threshold. The receiver current
does not yet hold the packet logic's own current, which needs the flow's gate-level netlist.

Cost of the whole-chip packet (W5 of the review): in that CI run rx_packet at -50 dBm took 532 to 537 thousand time
points a corner, about 320 thousand of them in the 100 us of carrier (ten carrier-on bits at about
8 points a carrier cycle), and ngspice counted 3093 to 3259 s of analysis time a corner, 52 to 54
CPU minutes or about 6 ms a time point, with up to eighteen runs sharing the eight cores while the
power path's configurations ran. The -20 dBm case took 625 thousand points and 3982 s. An earlier
cut of the same bench took 1888 s for 536 thousand points with the machine less loaded, 3.5 ms a
time point. In CI at de2802e, with the receiver's configuration on six of the eight cores and no
more runs than cores, the five took 1714 to 2191 s of analysis time. They start first and set CI's
time.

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
Magic, Netgen, OpenVAF, Icarus Verilog (iverilog and vvp, which ngspice's d_cosim runs), KLayout's
Python module, Python 3 and the SKY130 PDK under `PDK_ROOT`. The
Python packages are in requirements.txt: numpy, pytest, spicelib (which reads the ngspice raw files)
and matplotlib (the plots). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list of open items in `signoff/pending`, which CI prints.

Two commands do the whole set-up on a new machine:

```
make typical    # installs the Python packages, draws and extracts the layouts, builds the logic, runs the power-up and a packet received by the whole chip at typical
make test       # installs the Python packages, compiles the model, builds the logic, draws the layouts, then runs pytest and signoff run on each configuration
```

.ci/run installs make and rsync, checks for the tools above and runs `make test`, which gives the
receiver's configuration three quarters of the cores and the others a quarter. On a fresh clone at
commit de2802e it took 44.5 minutes on eight cores, over the half hour that CI is meant to take,
because the receiver's whole-chip packets took 29 to 37 minutes each. That run ended in SIGNOFF
PASS for cumora, limiter, rectifier and trimdiv and in SIGNOFF OPEN for the receiver, with every
row that it did not meet in signoff/pending.

`signoff sim signoff/cumora.toml BENCH --corner tt` runs one bench while designing. `make layout`
writes build/gds/ and the merged netlists in build/netlist/, and `make model` compiles the envelope
model with OpenVAF into build/model/. Three targets make records outside CI: `make crossings` the
record of the crossings (doc/crossings.rst), `make burst` the envelope model over one second of
load bursts (doc/burst.rst and doc/burst.png), and `make curves` the runs behind the datasheet's
curves, which `make plots` then draws into doc/ with the layout pictures.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, cumora.spice, which wires the power path, and receiver.spice, which wires the receiver |
| rtl/ | the packet logic in SystemVerilog and its self-checking Icarus testbench |
| layout/ | one klayout.db script per drawn block, and their shared shape helpers |
| model/ | the envelope Verilog-A model |
| benches/ | ngspice testbenches, one per group of figures |
| cumora/ | production trim procedure, stress measurement, envelope-model fit and bench, burst record, extracted-netlist merge, crossings record and plots |
| tests/ | pytest suite, its inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the open items |
| crossings/ | corners and plan of the crossing runs, outside CI |
| doc/ | datasheet, design review, design failure notes, crossings and burst records, curves and layout pictures |
