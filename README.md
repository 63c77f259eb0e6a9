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

RESULTS_TABLE

## Set-up and use

The project needs the tools of the `chip` machine: ngspice 45 with XSPICE
and Icarus co-simulation (`ivlng`), Icarus Verilog 13, Yosys with
`read_slang`, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2
kit in `$PDK_ROOT`, and the project's sign-off command `signoff`. Python
packages are installed by the Makefile into `build/venv`.

| Command | What it does |
|---|---|
| `make` | builds the quantizer for co-simulation, routes it with the stock OpenROAD flow, and runs the whole channel at the typical corner |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`signoff` is a required tool. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
in `signoff/pending`, which lists each figure not yet met and each part of the
specification not yet built.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: transconductor, mirror, bias, ring, and the channel parent |
| `rtl/` | the quantizer |
| `osscar/` | the production trim, the measurements, the testbench netlists and the quantizer's bit-exact model |
| `benches/` | the benches that signoff runs |
| `flow/` | the OpenROAD flow's configuration for the quantizer |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the trim and the model; planted faults in `tests/faults/` |
| `doc/` | design review, design notes and the CPU time of each bench |
