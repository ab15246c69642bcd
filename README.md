# wicker-ladder

wicker-ladder is an 8-bit voltage-output DAC for the column readout of a CMOS
image sensor on SKY130. It sets the column ADC reference and injects test
levels into a 4 pF column line. A code register drives a res_high_po R-2R
ladder between VREFL (0.2 V) and VREFH (0.6 V) through nfet_01v8 switches and
sky130_fd_sc_hd inverters. A two-stage buffer in a gain of two, a PMOS-input
folded cascode with a common-source second stage and hybrid cascode
compensation, drives the line from 0.4 to 1.2 V in steps of 3.125 mV. The
FAST input selects the fast mode for per-row updates or the low-power mode,
at a quarter of every bias current, for slow calibration levels.

```
 CODE[7:0] FAST LOAD CLK RST_N
        |
 +-------------+  D[7:0]  +-----------------+  LADDER   +--------------------+
 | wl_code_reg |--------->| wl_ladder       |---------->| wl_buffer          |--> OUT
 | 9 flops     |          | drivers, nfet   | 0.2-0.6 V | wl_bias, wl_ota,   |   4 pF
 +-------------+          | switches, R-2R  |           | wl_feedback (x2)   |
        |  FASTQ          +-----------------+           +--------------------+
        +------------------------------------------------------^     ^
                           VREFH, VREFL                           IBIAS 20 uA
```

## 1 Results

The table below gives the worst figure of each locked row over its corners,
from one `signoff run signoff/wicker_ladder.toml` of this tree. Every figure
comes from the schematic netlists (transistors, kit passives, junction areas
and estimated wire loads). No layout is drawn yet, so no figure comes from an
extracted layout, and the model is not built yet.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Fast-mode settling to 1.6 mV, 0 to 255 and back | at most 100 ns | 50.5 ns | slow | met, schematic |
| Fast-mode settling, stretch | at most 70 ns | 50.5 ns | slow | met, schematic |
| Low-power-mode settling | at most 400 ns | 168.0 ns | slow_cold | met, schematic |
| Phase margin, fast mode | at least 60 deg | 77.8 deg | fast | met, schematic |
| Phase margin, low-power mode | at least 60 deg | 81.3 deg | fast | met, schematic |
| Open-loop DC gain, 0.4 to 1.2 V | at least 60 dB | 75.3 dB | slow | met, schematic |
| Mismatch yield, 64 samples | at least 61 of 64 | 64 of 64 | slow_cold | met, schematic |
| Non-monotonic code steps | 0 | 0 | every corner | met, schematic |
| Offset at code 0, before trim | reported | -1.00 LSB | fast | schematic |
| Full-scale gain error, before trim | reported | -0.08 LSB | slow_cold | schematic |
| Power, fast mode | at most 1.8 mW | 0.842 mW | tt | met, schematic |
| Power, low-power mode | at most 0.5 mW | 0.240 mW | tt | met, schematic |
| Output noise 1 Hz to 10 MHz, from .noise | at most 300 uV | 266 uV | slow | met, schematic (estimate) |
| Codes wrong through the register, tt | 0 | 0 | tt | met, schematic |
| Codes wrong through the register, every corner | 0 | 0 | every corner | met, schematic |
| Model against extracted settling | at most 15% | not measured | | open |
| Register bench failures and reset unknowns | 0 | not measured | | open |
| Register flow slack and violations | at least 0 ns, 0 | not measured | | open |

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 85 C, passives high),
slow_cold (ss, 1.62 V, -20 C, passives high) and fast (ff, 1.98 V, -20 C,
passives low). Open items, with their reasons, are listed in
`signoff/pending`, which CI prints.

## 2 Set-up and use

Two commands set up a fresh machine and run the project:

| Command | What it does |
|---|---|
| `make tt` | installs the Python packages, synthesises the register to kit cells and runs the whole DAC (bench `top`) at tt |
| `make test` | the same set-up, then the pytest tests and the whole sign-off run; this is the command that CI calls |

`make review` runs the block benches that back the design review (feedback
factor, headroom, ladder step, operating points and the design script), and
`signoff sim signoff/wicker_ladder.toml BENCH --corner CORNER` runs one bench
at one corner.

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, yosys with
read_slang, and the sign-off command `signoff`, which is a tool that the
project needs and does not contain. The last line of `signoff run` is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is an open item of `signoff/pending`.

## 3 Repository

The tree is laid out by view, as below.

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file |
| `rtl/` | `wl_code_reg.sv` |
| `flow/` | synthesis script and the netlist writer for the register |
| `benches/` | ngspice decks, one a bench |
| `design/` | `hybrid_design.py` and the sizing table it writes |
| `model/` | measurement code of the benches |
| `signoff/` | configuration, locked limits and the open items |
| `tests/` | pytest tests, `cases/`, `fixtures/` and `faults/` |
| `doc/` | design review table and failure log |
