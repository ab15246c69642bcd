# wicker-ladder

wicker-ladder is an 8-bit voltage-output DAC for the column readout of a CMOS
image sensor on SKY130. It sets the column ADC reference and injects test
levels into a 4 pF column line. A code register drives a res_high_po R-2R
ladder between VREFL (0.2 V) and VREFH (0.6 V) through nfet_01v8 switches,
each driven by sky130_fd_sc_hd inverters behind a break-before-make pair of
kit gates. A two-stage buffer in a gain of two, a PMOS-input folded cascode
with a common-source second stage and hybrid cascode compensation, drives the
line from 0.4 to 1.2 V in steps of 3.125 mV. The FAST input selects the fast
mode for per-row updates or the low-power mode for slow calibration levels.
The mode switches the master mirror to a quarter of its fast current, and in
the low-power mode two small feeds add current into the diodes that set the
folding sinks and their cascode level. The tail and the output stage therefore
run at about 1/3.7 of their fast current in low-power mode, the sinks at 1/3.3
and the folded branches at 1/3.1 (bench `mode_ratio` at tt, extracted core,
the CI run of commit 53fcfcf; datasheet, section 4). A brief boost of the
bias nodes keeps a mode change within the fast-mode settling limit. PD powers
the whole DAC down and keeps the stored code and mode.

```
 CODE[7:0] FAST LOAD CLK RST_N PD
        |
 +-------------+  D[7:0]  +-----------------+  LADDER   +--------------------+
 | wl_code_reg |--------->| wl_ladder       |---------->| wl_buffer          |--> OUT
 | 9 flops     |          | drivers, nfet   | 0.2-0.6 V | wl_bias, wl_ota,   |   4 pF
 +-------------+          | switches, R-2R  |           | wl_feedback (x2)   |
        |  FASTQ          +-----------------+           +--------------------+
        +------------------------------------------------------^     ^
                           VREFH, VREFL                           IBIAS 20 uA
```

The top cell wl_dac has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VREFH, VREFL | analog in | 0.6 V and 0.2 V references, each through 10 ohm at the source |
| IBIAS | analog in | 20 uA sunk into an NMOS diode |
| CLK | in | register clock, at most 100 MHz |
| RST_N | in | asynchronous reset, active low: code 0 and the low-power mode |
| LOAD | in | CODE and FAST are taken at the rising CLK edge while LOAD is high |
| CODE[7:0] | in | DAC code |
| FAST | in | 1 selects the fast mode |
| PD | in | 1 powers the DAC down, asynchronous; loads are ignored and the stored code and mode return on wake |
| OUT | analog out | 0.4 to 1.2 V into 4 pF |

## 1 Results

The datasheet, `doc/datasheet.rst`, gives every figure at each corner with
its source, the ports, the register's function and timing, the model and the
main curves. The tables below give the worst figure of each row over its
corners, from one run: the CI run (`.ci/run`) of commit 53fcfcf in a clean
clone. Its `signoff run` ended SIGNOFF PASS on `signoff/wl_ota.toml` and
SIGNOFF OPEN on `signoff/wicker_ladder.toml`, where every locked row was met
and the one open item is the project's own row on the speed bit's ratio,
listed in `signoff/pending`. Only SIGNOFF PASS is signed off. The
buffer core wl_ota is simulated as extracted from its drawn layout (Magic,
capacitance only). The register, ladder, bias block and divider are simulated
from their SPICE netlists (transistors, kit passives, junction areas and
estimated wire loads).

The locked rows of the specification are listed below.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Fast-mode settling to 1.6 mV, 0 to 255 and back | at most 100 ns | 48.9 ns | slow_cold | met, extracted core |
| Fast-mode settling, stretch | at most 70 ns | 48.9 ns | slow_cold | met, extracted core |
| Low-power-mode settling | at most 400 ns | 169.0 ns | slow_cold | met, extracted core |
| Phase margin, fast mode | at least 60 deg | 70.0 deg | fast | met, extracted core |
| Phase margin, low-power mode | at least 60 deg | 76.9 deg | fast | met, extracted core |
| Open-loop DC gain, 0.4 to 1.2 V | at least 60 dB | 77.6 dB | slow | met, extracted core |
| Mismatch yield, 64 samples | at least 61 of 64 | 64 of 64 | slow_cold | met, extracted core |
| Non-monotonic code steps | 0 | 0 | every corner | met, extracted core |
| Offset at code 0, before trim | reported | -0.55 LSB | fast | extracted core |
| Full-scale gain error, before trim | reported | -0.07 LSB | slow_cold | extracted core |
| Power, fast mode | at most 1.8 mW | 0.871 mW | tt | met, extracted core |
| Power, low-power mode | at most 0.5 mW | 0.270 mW | tt | met, extracted core |
| Output noise 1 Hz to 10 MHz, from .noise | at most 300 uV | 291 uV | slow | met, extracted core (estimate) |
| Codes wrong through the register, tt | 0 | 0 | tt | met, extracted core |
| Codes wrong through the register, every corner | 0 | 0 | every corner | met, extracted core |
| Model against extracted fast settling | at most 15% | 9.7% | tt | met, model against extracted core |
| Register bench failures | 0 | 0 | Icarus | met |
| Register outputs unknown after reset | 0 | 0 | Icarus, kit-cell netlist | met |
| Register setup slack, 10 ns clock | at least 0 ns | 4.53 ns | slow Liberty | met, routed |
| Register hold slack | at least 0 ns | 0.299 ns | fast Liberty | met, routed |
| Register routing and antenna violations | 0 | 0 | routed | met |

The rows of the project's own, beyond the specification, are listed below.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Code 255 loaded with FAST 0 to 1, settling to 1.6 mV | at most 100 ns | 52.8 ns | slow_cold | met, extracted core |
| Code 0 loaded with FAST 1 to 0, settling to 1.6 mV | at most 400 ns | 224.9 ns | slow | met, extracted core |
| Overlap charge of a full-scale falling step, VREFH | at most 0.5 pC | 0.010 pC | slow_cold | met, extracted core |
| Overlap charge of a full-scale rising step, VREFL | at most 0.5 pC | -0.031 pC | fast | met, extracted core |
| VDD current, PD high, CLK stopped | at most 1 uA | 0.032 uA | tt | met, extracted core |
| VREFH current, PD high | at most 10 nA | 0.006 nA | tt | met, extracted core |
| Wake-up from PD to 1.6 mV, fast mode | at most 1 us | 226 ns | slow | met, extracted core |
| Wake-up from PD to 1.6 mV, low-power mode | at most 1 us | 378 ns | slow | met, extracted core |
| Stored states missed after a power-down | 0 | 0 | every corner | met, extracted core |
| OUT current with PD high, driven to 0.4 and 1.2 V, less the divider's | at most 1 uA | 0.063 uA | slow | met, extracted core |
| OUT peak to peak without IBIAS, last microsecond | at most 3.125 mV | 1.73 mV | slow | met, extracted core |
| IBIAS 2 us late after power-up, code 128 in fast mode, OUT to 1.6 mV | at most 1 us | 179 ns | slow | met, extracted core |
| IBIAS back 1 us after PD falls, OUT to 1.6 mV | at most 1 us | 182 ns | slow | met, extracted core |
| Model against extracted low-power settling | at most 15% | 12.1% | tt | met, model against extracted core |
| Model yield, 10,000 samples | at least 0.953 | 0.9999 | slow_cold | met, model |
| Largest over smallest fast to low-power current ratio of tail, sinks, folded branches and output stage, code 128 | at most 1.05 | 1.209 | tt | missed, extracted core; open in `signoff/pending` |

The same run reports, with no limit: VDD current in power-down of 1.43 uA at
ff, 1.98 V, 85 C and 0.73 uA at tt with CLK running at 100 MHz (aim 3 uA), a
current into OUT in power-down within 0.47 uA of the divider's own at ff,
1.98 V, 85 C, a shift of OUT between the modes at a held code of 0.36 to
0.55 LSB (aim 0.125 LSB), a disturbance of 67 to 90 mV when FAST alone goes
from 0 to 1 at a held code (aim one LSB), and a major-carry glitch of +35 to
+43 mV (0.32 to 0.71 nV s) on 127 to 128 and -72 to -90 mV (0.67 to
1.36 nV s) on 128 to 127.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 85 C, passives high),
slow_cold (ss, 1.62 V, -20 C, passives high) and fast (ff, 1.98 V, -20 C,
passives low). Open items, with their reasons, are listed in
`signoff/pending`, which CI prints.

The model's own figures, the power-up and mode-change figures of the top
bench, the power-down and reference-pin figures and the register's figures
are in sections 5 to 9 of the datasheet.

The drawn core has its own configuration, `signoff/wl_ota.toml`, whose one
`signoff run` passes Magic's and the kit's KLayout DRC with no error, matches
the schematic in netgen, and holds the extracted core's open-loop gain in
fast mode (with wl_bias, the divider and 4 pF) to at least 70 dB: 77.6 dB
worst, at slow, with a unity-gain frequency of 38 to 60 MHz. The core is
79.1 x 71.5 um (5656 um2). Its layout is in `doc/wl_ota_layout.png`.

The corner crossings are in `doc/crossings.rst`, generated by `make
crossings` on the schematic netlists.

## 2 Set-up and use

Two commands set up a fresh machine and run the project:

| Command | What it does |
|---|---|
| `make tt` | installs the Python packages, synthesises the register to kit cells, draws the buffer core and runs the whole DAC (bench `top`) at tt |
| `make test` | the same set-up, then the pytest tests and the whole sign-off run of both configurations in `signoff/`; this is the command that CI calls |

Longer runs, which CI does not make, are listed below.

| Command | What it does |
|---|---|
| `make review` | the block benches that back the design review (feedback factor, headroom, ladder step, operating points, the bias block in power-down, the gate levels after 20 us of power-down, the folding currents through the mode changes with 16 mismatch samples at two crossings, and the design script), from `review/crossings.toml` |
| `make crossings` | ten block benches and `top` at the four locked corners and ten crossings, on the schematic netlists, and `doc/crossings.rst` from their results (about 300 CPU minutes, `CROSS_JOBS` runs at a time) |
| `make plots` | the benches at tt that the datasheet's curves read, and the curves in `doc/` |
| `make model-records` | the model bench at the four corners and its long records (100,000 Monte Carlo samples a corner and the noise density) in `doc/model_records.rst` |
| `make datasheet RUN_LABEL="..."` | the datasheet's result tables, `doc/datasheet_results.rst`, from the last `signoff run` in `build/signoff/wicker_ladder`, named by RUN_LABEL |
| `make doc/wl_ota_layout.png` | the picture of the drawn core |

`signoff sim signoff/wicker_ladder.toml BENCH --corner CORNER` runs one bench
at one corner, and `--schematic` runs it on the schematic of wl_ota. The
review benches `ota_op` and `headroom_op` read devices by name, so they run
from `review/crossings.toml` with `--schematic`.

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, yosys with
read_slang, Icarus Verilog, the stock OpenROAD flow under `FLOW_HOME` with
openroad, Magic, netgen, KLayout with its Python module (`PYTHON_EXE`, or
the `klayout` package of `requirements.txt`), and the sign-off command
`signoff`, which is a tool that the project needs and does not contain. The
last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is an open item of
`signoff/pending`.

## 3 Repository

The tree is laid out by view, as below.

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file |
| `layout/` | `wl_ota.py`, the klayout.db script that draws the buffer core, and its plot script |
| `rtl/` | `wl_code_reg.sv` |
| `flow/` | register synthesis, the netlist writer, and the OpenROAD flow script with its configuration and constraints |
| `benches/` | ngspice decks, one a bench, the register's Icarus testbenches and their runner |
| `design/` | `hybrid_design.py` and the sizing table it writes |
| `model/` | the error and noise model and the measurement code of the benches |
| `signoff/` | configurations of the DAC and the drawn core, locked limits and the open items |
| `review/` | configurations of the review benches, corner crossings and design-script trials, and the crossings table generator |
| `tests/` | pytest tests, `cases/`, `fixtures/` and `faults/` |
| `doc/` | datasheet, design review table, failure log, crossings table, model records, curves and their generators |
