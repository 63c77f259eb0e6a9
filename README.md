# Osscar

Osscar is the digital readout of a capacitive MEMS microphone for the
interface die of a digital microphone. It is an open-loop ring-oscillator
VCO-ADC on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). Each
side of the differential microphone drives a degenerated PMOS transconductor
directly, whose current runs an 11-stage current-controlled ring. The rings
turn current into phase, and a SystemVerilog quantizer turns phase into a
10-bit two's-complement word at 3 MS/s. Each ring phase reaches logic levels
through a level shifter that takes phase i as its true input and phase i+1 as
its complement, so no replica regulator of the ring supply is needed. A test
mode sums one ring's count over 16 clock periods, so a wafer tester can read
the rest frequency and gain of each part.

```
            2 pF                                                3 MHz clk
 mic_p ----||--+-- inp --[transconductor P]--> ring P --LS x11--+
               |                |                               |   +-----------+
           pseudo-R         gain_trim                           +-->| quantizer |--> data[12:0]
               |                |                               |   |   (RTL)   |--> valid
         bias (vcm) <-- mirror <-- iref, freq_trim              |   +-----------+
               |                |                               |         |
           pseudo-R         gain_trim                           |       settle --> bias
               |                |                               |
 mic_n ----||--+-- inn --[transconductor N]--> ring N --LS x11--+
```

## Results

Every figure below comes from one CI run (`.ci/run` on a clean clone of
commit caecad8, whose `make test` runs `signoff run` on every configuration
in `signoff/`). Every analog block is simulated from its extracted layout
(capacitance only, fingers merged), with the channel's wires between the
blocks as estimates. The logic rows come from the RTL or the routed logic,
and the model rows from the model bench, whose parameters come from block
runs of the same extracted netlists at the same corner. Where a row holds at
several corners, temperatures or samples, the range over all of them is
given. `signoff/pending` lists every row that is not met, with its reason,
and `doc/datasheet.rst` gives the electrical characteristics and the curves.

The second input-node design, which cancels the input gate's tunnelling
current with a replica instead of carrying it through the pseudo-resistor,
was built, drawn and run in CI at commit ead007f. On the extracted blocks it
brought the front-end noise to 33.5 uVrms at typical and 27 C (`signoff sim`)
and the input corners to 17 to 73 Hz (that CI run),
but the fast corner's rest frequency then left the frequency trim's range,
so it is not landed. `doc/attempts/` and the design notes record it, and
`signoff/pending` (`input_node_cancellation`) says what it waits for.

| Row | Limit | Result | From |
|---|---|---|---|
| Signed code span, typical (channel_typical) | 396 to 484 codes | 436 codes, met | `channel`, whole channel with the co-simulated quantizer, trimmed codes 8/7 |
| Signed code span, every corner (channel) | 330 to 550 codes | 432 to 458 codes, met | `channel` |
| Front-end noise, A-weighted at the source | at most 5 uVrms | 37.2 to 76.2 uVrms, out of reach | `front_end_noise`, .noise at frequency code 8 and gain code 7, -20 and 85 C at each corner |
| Total noise, A-weighted at the source | at most 7 uVrms | 39.4 to 72.9 uVrms, out of reach | `model`, -20 and 85 C at each corner; at fast and 85 C the front end is 72.8, both rings 3.8 and quantization 0.9 uVrms |
| Rest frequency, trimmed, held over supply and temperature | 25.5 to 34.5 MHz | 27.2 to 33.2 MHz, met | `rest_frequency`, production trim then both rings, -20 and 85 C at each corner, in `signoff/osscar.toml` and on extracted netlists only in `signoff/ring.toml` |
| Rest frequency margin (project row) | 26.5 to 33.5 MHz | 27.2 to 33.2 MHz, met | the same runs |
| Linearity over +-340 mV | at most 1% of span | 0.25 to 0.35%, met | `linearity`, both rings through the package, gain code 15 |
| Linearity over five mismatch samples | at most 1% of span | 0.22 to 0.30%, met | `linearity` at typical, fixed seeds |
| Start-up from enable | at most 2 us | 0.57 to 0.73 us, met | `startup`, codes 0/0 |
| Test-mode count against transient | at most 0.1% | 0.007 to 0.020%, met | `test_count`, P ring with the co-simulated quantizer |
| Power at typical and 1.2 V | at most 700 uW | 655 uW (analog 459, logic 196), met | `power` at frequency code 15, and the routed logic's power report; 584 uW at the trimmed code 8 |
| Model gain against transistors | at most 3% | 0.49 to 0.89%, met | `model`: model 87.7 to 92.3 MHz/V against a half-channel transient at the same codes |
| THD at 240 mVrms, 1 kHz (stretch) | under 1% | 0.44 to 0.68%, met | `model`, inputs settled under the tone |
| A-weighted SNR at 12 mVrms (stretch) | at least 67 dB | 45.8 to 50.5 dB, not met | `model`, every noise source |
| Quantization noise of both rings (project row) | at most 1.2 uVrms | 0.90 to 1.06 uVrms, met | `model`, bit-exact quantizer, error taken word by word |
| Ring frequency noise, both rings (stretch, project row) | at most 3.5 uVrms | 2.53 to 3.77 uVrms, not met at fast and 85 C | `model`, one stage's .noise, white and flicker parts apart |
| THD at 240 mVrms, 100 Hz (stretch, project row) | under 1% | 2.9 to 4.3%, not met | `model`, the pseudo-resistor's curve near its corner |
| Trim codes with two to spare (project rows) | codes 2 to 13 | frequency 8, 13 and 3, gain 7, 12 and 3 at typical, slow and fast, met | `rest_frequency` and `model`, each with its own trim search |
| Ring edges from uniform (project row) | at most 0.25 step | 0.126 to 0.207 step, met | `ring_edges`, ring with its shifters at 15, 30 and 45 MHz |
| Offset over five mismatch samples (project row) | -0.6 to 0.6 MHz | -0.518 to 0.306 MHz, met | `linearity` at 0 V, typical, fixed seeds |
| Tracking loop phase margin (project row) | at least 60 degrees | 97.1 to 106.0 degrees, met | `loop_gain`, Tian's method, codes 8/8 |
| Mirror loop phase margin (project row) | at least 60 degrees | 100.3 to 101.9 degrees, met | `loop_gain` |
| Pseudo-resistor gate loop under 0 dB (project row) | at least 6 dB | 8.06 to 8.97 dB, met | `loop_gain` |
| Bias start-up from en, all nodes from 0 V (project row) | at most 1 us | 0.66 to 0.94 us, met | `bias_startup`, codes 0/0 |
| Pseudo-resistor gate start-up (project row) | at most 20 us | 5.9 to 19.3 us, met | `bias_startup` |
| Input level at the rest current (project row, `signoff/transconductor.toml`) | at least 0.25 V | 0.316 to 0.734 V, met | `transconductor_rest`, the transconductor alone, gain code 7 |
| Largest current step of the frequency trim (project row, `signoff/mirror.toml`) | at most 4 % | 3.77 to 3.78 %, met | `mirror_step`, the mirror alone over its 16 codes |
| Input DC error (project row, `signoff/bias.toml`) | at most 20 mV | 6.5 to 12.0 mV, met | `bias_input_error`, the bias fed by the mirror and loaded by the input gates |
| Input DC error, -20 and 85 C (project row) | at most 20 mV | 6.5 to 12.0 mV, met | `input_node`, operating point of the front end, -20 and 85 C at each corner |
| Input DC error over five mismatch samples (project row) | at most 20 mV | 8.1 to 10.6 mV, met | `input_node` at typical, fixed seeds |
| Input conductance at rest (project row) | at most 0.39 nS | 1.13 to 3.57 nS, not met | `input_node`, 1 mHz admittance of each input |
| Input high-pass corner (project row) | at most 30 Hz | 87 to 257 Hz, not met | `input_node`, differential ring current against the source |
| Current through the pseudo-resistor (project row) | at most 3.1 pA | 7.3 to 41.5 pA, not met | `input_node`; the landed bias carries the whole gate current |
| Supply rejection at 217 Hz (project row) | at least 30 dB | 14.6 to 46.1 dB, not met | `supply_rejection`, .ac from the board supply against the signal, five mismatch samples at each corner |
| Supply rejection at 1 kHz (stretch, project row) | at least 30 dB | 23.4 to 54.8 dB, not met | `supply_rejection` |
| Supply ripple, 100 mVpp square at 217 Hz, at the source (printed) | none | 2.2 to 4.0 mVrms A-weighted | `model`, the worst of five mismatch samples; the largest sine ripple under the front-end noise is 1.5 to 2.8 mVpp |
| DRC, LVS and extraction of each block | clean, match | no violation and a match for the ring, transconductor, mirror and bias; 20 693 um2 and 1 989 fF of wiring in all | each block's configuration, `doc/layout.rst` |
| Logic bench failures | 0 words | 0 | `logic_bench`, RTL in Icarus |
| Unknown outputs after reset | 0 bits | 0 | `reset_test`, RTL in Icarus |
| Slack at slow, 5% derate | at least 0 ns | 0.353 ns | `flow`, routed logic |
| Slack at fast, 5% derate | at least 0 ns | 0.118 ns | `flow`, routed logic |
| Routing and DRC violations | 0 | 0 (density rules left to the chip: 14) | `flow`, routed logic |

## Set-up and use

The project needs the tools of the `chip` machine: ngspice 45 with XSPICE
and Icarus co-simulation (`ivlng`), Icarus Verilog 13, Yosys with
`read_slang`, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2
kit in `$PDK_ROOT`, and the project's sign-off command `signoff`. Python
packages are installed by the Makefile into `build/venv`.

| Command | What it does |
|---|---|
| `make` | builds the quantizer for co-simulation, routes it with the stock OpenROAD flow, draws and extracts every analog block, and runs the whole channel at the typical corner |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/`, side by side, and prints each one's CPU time |
| `make bench BENCH=linearity CORNER=slow` | runs one bench of `signoff/osscar.toml` at one corner |
| `make layout` | draws the ring, transconductor, mirror and bias (`build/layout/*.gds`), extracts each with Magic and merges its fingers into the netlist that the benches simulate |
| `make crossed` | runs each block's shortest benches at four crossed corners (`tests/cases/crossed_corners.toml`), outside CI |
| `make curves` | runs the benches behind the datasheet's curves at typical, with the trim code sweep of `tests/cases/curves.toml`, and draws the PNGs in `doc/` |

`signoff` is a required tool. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
in `signoff/pending`, which lists each figure not yet met and each part of the
specification not yet built.

Every transistor bench runs in `make test` at every locked corner. Only
`channel` and `rest_frequency` run the production trim search
(`osscar/trim.py`) first. The other benches are plain ngspice decks at fixed
trim codes, with the reason for each code beside it, and share
`benches/parts.sp` (package, reference current, clock, capture loads and the
co-simulated quantizer). The flow bench builds the routed logic itself when
`build/flow` holds no build of the present RTL, so the flow runs beside the
simulations. `doc/cpu_time.rst` lists the CPU time of each bench.

Every analog block is drawn (`doc/layout.rst`), and every configuration
simulates the extracted blocks. Each block has its own configuration of kind
analog with DRC, LVS, extraction and one row on the block alone:
`signoff/ring.toml` (edge spacing, and the rest frequency on extracted
netlists only), `signoff/transconductor.toml` (the input level that carries
the rest current), `signoff/mirror.toml` (the largest current step of the
frequency trim) and `signoff/bias.toml` (the input DC error). The wires
between the blocks are not drawn, so the channel (`spice/channel.sp`) keeps
estimated wire loads on `ring_p`, `ring_n`, `inp`, `inn`, `vcm` and `irep`.

The benches whose figures depend on the rest current start with `en` high
and `settle` low, so each transient begins at the front end's operating
point, where the gate current has lifted the inputs above vcm as in a part
that has run for milliseconds. `startup` alone starts from `en`.
`loop_gain` is a command bench because every loop closes inside its cell: it
cuts each loop in a copy of the signoff netlist and measures it by Tian's
method.

Four planted faults, each a patch in `tests/faults/` that signoff applies to
a copy, show that the checks see a designer's slip: the quantizer's coarse
window (`logic_bench`), the mirror's base device at twice its length in
schematic and layout (`trim_current_step` in `signoff/mirror.toml`), the
degeneration's base resistor at twice its length in schematic and layout
(`gain_trim_range`, through the model bench's own trim), and each shifter's complement gate
on the wrong ring node in the drawn ring (LVS).

The behavioural model (`osscar/model.py`) runs in its own command bench,
`model`, at every corner. The bench first runs the production trim search at
the corner's process, then simulates the blocks at the corner (the
front end's operating point, a DC sweep of the forced input and its .noise,
the extracted ring over a current staircase with a gate offset on one stage,
and one stage's .noise) and the model takes its parameters from those runs
alone. A half-channel transient at the same codes gives the transistors' own
gain for the comparison. The long records (full scale at 1 kHz and 100 Hz,
12 mVrms with every noise source) run on the model, through the quantizer's
bit-exact model.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: transconductor, mirror, bias, ring with its level shifters, and the channel parent |
| `layout/` | one drawing script a block, their shared drawing helpers, the extraction configuration, the finger merge and the plot script |
| `rtl/` | the quantizer |
| `osscar/` | the production trim, the measurements and spectra, the testbench netlists, the behavioural model and the quantizer's bit-exact model |
| `benches/` | the benches that signoff runs: decks, their posts, the trimmed command benches and the shared bench parts |
| `flow/` | the OpenROAD flow's configuration for the quantizer |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the trim and the model; planted faults in `tests/faults/` |
| `doc/` | datasheet and its curves (`doc/plot_curves.py`), design review, design notes, the recorded attempts on unmet rows and the CPU time of each bench |
