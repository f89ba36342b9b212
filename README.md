# Bootick

Bootick is a clockless, event-driven 7-bit delta-modulation ADC for SKY130,
built as hard IP for the sensor interface of a smart-dust mote. Two
continuous-time comparators watch the input against two taps of an
unbuffered segmented resistor string. An asynchronous controller issues one
change-and-direction token at each level crossing and moves one-hot shift
registers that select the taps, so the string follows the input one LSB at a
time. Nothing is sampled and no clock runs. The architecture is the one of
"A Continuous-Time ADC and Digital Signal Processing System for Smart Dust and
Wireless Sensor Applications" (Sections 3.2 and 5.1), ported from 90 nm at
1 V to SKY130 at 1.8 V with a narrower input span (0.2 to 0.6 V), a native
input pair and a one-LSB guard on the lower comparator.

```
 vin ──────────┬───────────────────────────┐
               │                           │
        ┌──────▼──────────┐         ┌──────▼──────────┐
 vtop ─►│comparator_upper │         │comparator_lower │◄─ vbot
        │ inc = vin > vtop│         │ dec = vin < vbot│
        └──────┬──────────┘         │       - 1 LSB   │
               │ inc                └──────┬──────────┘
               │                           │ dec
        ┌──────▼───────────────────────────▼──────────┐
 ack ──►│ logic (SystemVerilog, sky130_fd_sc_hd)      ├──► change, direction
 rst_n ►│ control, one-hot shift registers, encoder   ├──► code[6:0]
        └──┬───────────────────────────▲──────────────┘
           │ msb_sel[7:0] lsb_sel[15:0]│ ready        start
           │ (kit buffers)             │               │
        ┌──▼──────────────────┐   ┌────┴────────────┐  │
 vrefh ►│ dac: 8 MSB units    │   │ holdoff timer   │◄─┘
 vrefl ►│ + 16-step substring ├─► vtop, vbot       │
        └─────────────────────┘   └────▲────────────┘
 ibias ─► bias (mirror bank) ──► tails, cascodes and loads of both comparators, holdoff current
 start ─► holdoff timer, and the equalizing switches of both comparators' first stages
```

## Results

The whole circuit converts at the typical corner: over one period of a
full-scale 5 kHz sine it issues 247 tokens, exactly the crossings of an ideal
one-LSB-guard quantizer, tracks within 1.70 LSB and draws 22.4 uW from vdda.
It holds still on nine DC levels at every corner and in 10 mismatch samples.
The loop is too slow: the delay from a 2 mV overdrive crossing to the
settled tap is 192 to 586 ns against 200 ns, because the comparators decide
in 183 to 243 ns (budget 60 ns). Those rows, and everything not built yet,
are listed in `signoff/pending`.

The table is `spec/table.md` as written by `signoff run
signoff/bootick.toml` in `make test` (`.ci/run`) on a clean clone of commit
ebc2894 on 2026-12-20, with `../shared` beside it. The run ended in `SIGNOFF
OPEN` and took 42 minutes on 8 cores, over the 30 minutes that CI aims at.
Every figure comes from the schematic: nothing is drawn or extracted yet,
and the real-number model is not built. `doc/sine_tt.png` is the input
against the DAC level from the sine bench of that run, drawn by
`scripts/plot_sine.tcl` (`make sim` draws it again from a fresh run).

![input against DAC level at tt](doc/sine_tt.png)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Upper comparator input offset sigma, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.46112 | mV | tt, sigma of 30 samples | 0.46112 | 0.46112 | met on the schematic |
| Lower comparator input offset sigma about its one-LSB guard, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.51192 | mV | tt, sigma of 30 samples | 0.51192 | 0.51192 | met on the schematic |
| Tokens while a DC input steps through nine levels, each held 10 us after settling | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic |
| Tokens during the nine DC holds, in each mismatch sample at typical | at most 0 | 0 | tokens | tt sample 1 | 0 | 0 | met on the schematic |
| Delay from a 2 mV overdrive crossing to the DAC tap settled within half an LSB | at most 200 | 586.1 | ns | ss_hot | 192 | 586.1 | missed on the schematic |
| DAC INL over all 128 codes, string with wire loads | at most 0.5 | 0.1149 | LSB | ss_cold | 0.0675 | 0.1149 | met on the schematic |
| DAC DNL over all 128 codes, string with wire loads | at most 0.25 | 0.1332 | LSB | ss_cold | 0.0717 | 0.1332 | met on the schematic |
| DAC INL over all 128 codes, in each mismatch sample at typical | at most 0.5 | 0.2749 | LSB | tt sample 8 | 0.0848 | 0.2749 | met on the schematic |
| DAC DNL over all 128 codes, in each mismatch sample at typical | at most 0.25 | 0.1842 | LSB | tt sample 8 | 0.0666 | 0.1842 | met on the schematic |
| Analog supply power while tracking a full-scale 5 kHz sine | at most 60 | 22.39 | uW | tt | 22.39 | 22.39 | met on the schematic |
| Largest distance between the input and the DAC level over one full-scale 5 kHz sine period | at most 2 | 1.699 | LSB | tt | 1.699 | 1.699 | met on the schematic |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, over one sine period | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Largest distance between the input and the DAC level on a ramp up and down across a segment boundary | at most 2 | 2.139 | LSB | ss_hot | 1.681 | 2.139 | missed on the schematic |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, on the ramp | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Tokens issued on the ramp less the level crossings of an ideal one-LSB-guard quantizer, in magnitude | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic |
| SNDR in a 20 kHz band for a full-scale 5 kHz sine, model with slow-corner block parameters | at least 40 |  | dB |  |  |  | not measured |
| SNDR stretch goal, model | at least 46 |  | dB |  |  |  | not measured (stretch) |
| Model token count over one sine period against the transistors' count | at most 2 |  | tokens |  |  |  | not measured |
| Analog supply power with the input held still, stretch goal | at most 25 | 21.575 | uW | tt | 21.575 | 21.575 | met on the schematic (stretch) |
| Self-checking logic bench around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed logic, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the routed logic, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing, DRC and antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Tokens issued on steps of 10 and 16 LSB landing 0.1, 0.5 and 0.9 LSB past a level, less the ideal quantizer's crossings, in magnitude | at most 0 | 4 | tokens | ss_cold | 0 | 4 | missed on the schematic |
| Comparator decision at 2 mV overdrive from rest points one and two LSB on the far side | at most 60 | 242.8 | ns | ss_hot | 183.46 | 242.8 | missed on the schematic |
| Holdoff from start rising to ready rising | at least 250, at most 400 | 286.27 | ns | ff_hot | 286.27 | 359.59 | met on the schematic |
| Tap settling to half an LSB after a one-LSB move, with the comparators as the load | at most 55 | 91.962 | ns | ss_hot | 73.074 | 91.962 | missed on the schematic |
| Tokens on a walk to the top rail and a full-span step to the bottom rail, less the ideal quantizer's crossings, in magnitude | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, on the full-span run | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Tokens while the input is held 10 mV beyond either end of the span | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic |
| Code while rst_n is pulled low in the middle of a run of tokens | at least 64, at most 64 | 64 | code | tt | 64 | 64 | met on the schematic |
| change while rst_n is pulled low in the middle of a run of tokens (1 is high) | at most 0 | 0 | level | tt | 0 | 0 | met on the schematic |

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on
this machine (`signoff help`). It is a tool the project needs, and its last
line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed, with its reason, in `signoff/pending`,
which CI prints. The configuration is `signoff/bootick.toml`. It includes
`signoff/bootick.limits.toml`, an unchanged copy of the locked corners and
rows of the specification.

## Use

Two commands set up and test everything on a fresh machine with the tools
of its image (ngspice with d_cosim, Verilator, Tcl, signoff):

| Command | What it does |
|---|---|
| `make sim` | builds the logic, runs the sine bench at tt and writes `doc/sine_tt.png`, the input against the DAC level (needs gnuplot: `apt-get install gnuplot-nox`) |
| `make test` | builds the logic, runs `signoff run signoff/bootick.toml` whole, prints `signoff/pending`, then runs the unit tests of the measurement scripts; `.ci/run` calls it |

`make unit` runs the unit tests alone and `make stimuli` rewrites the
generated bench inputs.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `bootick.spice` |
| `rtl/` | the logic in SystemVerilog, and the d_cosim wrapper |
| `benches/` | ngspice testbenches, and `stimuli/` (generated by `scripts/stimuli.tcl`) |
| `scripts/` | Tcl measurement, stimulus and plot scripts |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `tests/` | unit tests of the scripts, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review, design notes and plots |
