# Bootick

Bootick is a clockless, event-driven 7-bit delta-modulation ADC for SKY130,
built as hard IP for the sensor interface of a smart-dust mote. Two
continuous-time comparators watch the input against taps of an unbuffered
segmented resistor string: the upper one against the tap one LSB above the
DAC level, the lower one against the tap one LSB below it, which is the
one-LSB guard. An asynchronous controller issues one change-and-direction
token at each level crossing and moves one-hot shift registers that select
the taps, so the string follows the input one LSB at a time. Nothing is
sampled and no clock runs. The architecture is the one of "A Continuous-Time
ADC and Digital Signal Processing System for Smart Dust and Wireless Sensor
Applications" (Sections 3.2 and 5.1), ported from 90 nm at 1 V to SKY130 at
1.8 V with a narrower input span (0.2 to 0.6 V), a native input pair and a
one-LSB guard taken from the string.

```
 vin ──────────┬───────────────────────────┐
               │                           │
        ┌──────▼──────────┐         ┌──────▼──────────┐
 vtop ─►│ comparator      │         │ comparator      │◄─ vguard
        │ inc = vin > vtop│         │ dec = vin <     │
        └──────┬──────────┘         │       vguard    │
               │ inc                └──────┬──────────┘
               │                           │ dec
        ┌──────▼───────────────────────────▼──────────┐
 ack ──►│ logic (SystemVerilog, sky130_fd_sc_hd)      ├──► change, direction
 rst_n ►│ control, one-hot shift registers, encoder   ├──► code[6:0]
        └──┬───────────────────────────▲──────────────┘
           │ msb_sel[7:0] lsb_sel[15:0]│ ready        start
           │ (kit buffers)             │               │
        ┌──▼──────────────────┐   ┌────┴────────────┐  │
 vrefh ►│ dac: 8 MSB units    ├─► vtop, vbot,     │◄─┘
 vrefl ►│ + 16-step substring │   vguard  holdoff │
        └─────────────────────┘   └─────────────────┘
 ibias ─► bias (mirror bank) ──► tails, cascodes and loads of both comparators, holdoff current
 start ─► holdoff timer, and the equalizing switches of both comparators' first stages
```

Both comparators and their bias bank form the comparator core, which is
drawn in Magic from the kit's device generators (`layout/comparator_core.tcl`)
and simulated from its extracted netlist in every bench. The string, the
holdoff timer and the kit buffers are schematic, and the logic runs as RTL
in ngspice's d_cosim.

![comparator core layout](doc/comparator_core.png)

## Results

The whole circuit converts at every corner, and its comparators are now
within 5 % of the delay row. On nine DC levels it issues no token at any
corner or in any of 10 mismatch samples (ff_hot from a single run, see
below). Over one period of a full-scale 5 kHz sine at tt it issues 247
tokens against the 247 crossings of an ideal one-LSB-guard quantizer, tracks
within 1.46 LSB and draws 51.5 uW from vdda against 60 uW. Ramps hold their
invariants at every corner, and steps at tt, ss_cold and ss_hot, while the
step run at ff_hot issues 6 extra tokens. The delay from a 2 mV overdrive
crossing to the settled tap is 126 to 209 ns against 200 ns (8 of 92 steps
over, at ss_hot and ff_hot): the extracted comparators decide in 179 to 187
ns against a 60 ns budget and the taps settle in 71 to 111 ns against 55 ns.
The comparator pair is sized by the offset rows (0.46 and 0.52 mV against
0.6 mV on the extracted core), and a smaller pair that met the delay missed
them. The string meets INL and DNL with wide margin and holds its guard
within 2.3 % of an LSB. The drawn core is signed off for DRC, LVS and its
offset rows. Every missed row, and everything not built yet, is listed in
`signoff/pending` with its figure.

The table is `spec/table.md` of both configurations as written by `make
test` (`.ci/run`) on a clean clone of commit 31a4b9c on 2026-12-21, with
`../shared` beside it. `signoff/core.toml` ended in `SIGNOFF PASS`.
`signoff/bootick.toml` ended in `SIGNOFF FAIL`: every missed row was in
`signoff/pending`, but the hold, ramp and step runs at ff_hot stopped on a
lost logic event 5.5 ns after time zero, because the logic fired a token
before its reset (design notes, "Token fired before the reset"), so their
rows read "not measured". The reset now starts 0.1 ns after time zero.
Single runs at ff_hot with it give 0 hold tokens and meet the ramp rows, and
the step run issues 6 tokens more than the ideal quantizer, which is listed
in `signoff/pending`. With it, the delay bench at every corner, the hold,
ramp and span benches at tt and the step bench at tt, ss_cold and ss_hot
gave the same figures as the table (single `signoff sim` runs). The whole CI
has not been run again after that change. The Netlist column says what was simulated: every
bench but the holdoff bench holds the comparator core as extracted from its
layout (capacitance only), while the string, the holdoff timer and the kit
cells are schematic and the logic runs as RTL in d_cosim. signoff's Status
column says "on the schematic" for every row of the models configuration,
whose other cells are schematic. The real-number model is not built.
`doc/sine_tt.png` is the input against the DAC level from the sine bench of
that run, drawn by `scripts/plot_sine.tcl` (`make sim` draws it again from a
fresh run).

![input against DAC level at tt](doc/sine_tt.png)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Upper comparator input offset sigma, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.45653 | mV | tt, sigma of 30 samples | 0.45653 | 0.45653 | met on the schematic | extracted core |
| Lower comparator input offset sigma about its one-LSB guard, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.52089 | mV | tt, sigma of 30 samples | 0.52089 | 0.52089 | met on the schematic | extracted core |
| Tokens while a DC input steps through nine levels, each held 10 us after settling | at most 0 |  | tokens |  |  |  | not measured | extracted core, schematic string and holdoff |
| Tokens during the nine DC holds, in each mismatch sample at typical | at most 0 | 0 | tokens | tt sample 1 | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Delay from a 2 mV overdrive crossing to the DAC tap settled within half an LSB | at most 200 | 208.9 | ns | ss_hot | 125.9 | 208.9 | missed on the schematic | extracted core, schematic string and holdoff |
| DAC INL over all 128 codes, string with wire loads | at most 0.5 | 0.0673 | LSB | ss_hot | 0.0595 | 0.0673 | met on the schematic | schematic string, extracted core as load |
| DAC DNL over all 128 codes, string with wire loads | at most 0.25 | 0.0729 | LSB | ss_hot | 0.0644 | 0.0729 | met on the schematic | schematic string, extracted core as load |
| DAC INL over all 128 codes, in each mismatch sample at typical | at most 0.5 | 0.1476 | LSB | tt sample 10 | 0.0814 | 0.1476 | met on the schematic | schematic string, extracted core as load |
| DAC DNL over all 128 codes, in each mismatch sample at typical | at most 0.25 | 0.0751 | LSB | tt sample 7 | 0.0576 | 0.0751 | met on the schematic | schematic string, extracted core as load |
| Analog supply power while tracking a full-scale 5 kHz sine | at most 60 | 51.487 | uW | tt | 51.487 | 51.487 | met on the schematic | extracted core, schematic string and holdoff |
| Largest distance between the input and the DAC level over one full-scale 5 kHz sine period | at most 2 | 1.46 | LSB | tt | 1.46 | 1.46 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, over one sine period | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Largest distance between the input and the DAC level on a ramp up and down across a segment boundary | at most 2 |  | LSB |  |  |  | not measured | extracted core, schematic string and holdoff |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, on the ramp | at most 0 |  | steps |  |  |  | not measured | extracted core, schematic string and holdoff |
| Tokens issued on the ramp less the level crossings of an ideal one-LSB-guard quantizer, in magnitude | at most 0 |  | tokens |  |  |  | not measured | extracted core, schematic string and holdoff |
| SNDR in a 20 kHz band for a full-scale 5 kHz sine, model with slow-corner block parameters | at least 40 |  | dB |  |  |  | not measured | not built |
| SNDR stretch goal, model | at least 46 |  | dB |  |  |  | not measured (stretch) | not built |
| Model token count over one sine period against the transistors' count | at most 2 |  | tokens |  |  |  | not measured | not built |
| Analog supply power with the input held still, stretch goal | at most 25 | 49.486 | uW | tt | 49.486 | 49.486 | missed on the schematic (stretch) | extracted core, schematic string and holdoff |
| Self-checking logic bench around the model | at most 0 |  | failures |  |  |  | not measured | not built |
| Outputs that are unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured | not built |
| Worst setup slack of the routed logic, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst hold slack of the routed logic, slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst setup slack of the routed logic, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst hold slack of the routed logic, fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Routing, DRC and antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured | not built |
| Tokens issued on steps of 10 and 16 LSB landing 0.1, 0.5 and 0.9 LSB past a level, less the ideal quantizer's crossings, in magnitude | at most 0 |  | tokens |  |  |  | not measured | extracted core, schematic string and holdoff |
| Comparator decision at 2 mV overdrive from rest points one and two LSB on the far side | at most 60 | 186.93 | ns | ss_cold | 179.07 | 186.93 | missed on the schematic | extracted core |
| Comparator input capacitance at 1 MHz, largest of vin, vtop and vguard | at most 0.6 | 1.2378 | pF | ss_cold | 1.1203 | 1.2378 | missed on the schematic | extracted core |
| Systematic trip of either comparator, offset plus half the hysteresis, in magnitude | at most 0.2 | 0.17 | mV | ff_hot | 0.0737 | 0.17 | met on the schematic | extracted core |
| Least distance of either first stage from a false decision after the equalizer's release, referred to the input | at least 0.2 | 0.28588 | mV | ff_hot | 0.28588 | 0.3672 | met on the schematic | extracted core |
| Least re-arm margin referred to the input, in each of 100 mismatch samples at typical | at least 0.2 | 0.27639 | mV | tt sample 8 | 0.27639 | 0.36684 | met on the schematic | extracted core |
| Comparator outputs asserted after the equalizer's release with the input 0.5 and 0.1 LSB inside the window | at most 0 | 0 | assertions | tt | 0 | 0 | met on the schematic | extracted core |
| Outputs asserted after the equalizer's release, in each of 100 mismatch samples at typical | at most 0 | 0 | assertions | tt sample 1 | 0 | 0 | met on the schematic | extracted core |
| Holdoff from start rising to ready rising | at least 250, at most 400 | 286.27 | ns | ff_hot | 286.27 | 359.59 | met on the schematic | schematic |
| Tap settling to half an LSB after a one-LSB move, with the comparators as the load | at most 55 | 110.79 | ns | ss_cold | 70.8 | 110.79 | missed on the schematic | schematic string, extracted core as load |
| Largest error of the guard (vbot - vguard) against one LSB over all codes, in percent of an LSB | at most 3 | 1.5341 | % | ss_cold | 0.5022 | 1.5341 | met on the schematic | schematic string, extracted core as load |
| Least time from the code outputs settled to change rising, at the ports | at least 2 |  | ns |  |  |  | not measured | extracted core, schematic string and holdoff |
| Tokens on a walk to the top rail and a full-span step to the bottom rail, less the ideal quantizer's crossings, in magnitude | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, on the full-span run | at most 0 | 2 | steps | tt | 2 | 2 | missed on the schematic | extracted core, schematic string and holdoff |
| Tokens while the input is held 10 mV beyond either end of the span | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Code while rst_n is pulled low in the middle of a run of tokens | at least 64, at most 64 |  | code |  |  |  | not measured | extracted core, schematic string and holdoff |
| change while rst_n is pulled low in the middle of a run of tokens (1 is high) | at most 0 |  | level |  |  |  | not measured | extracted core, schematic string and holdoff |
| Upper comparator input offset sigma on the extracted core, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.4565 | mV | tt, sigma of 30 samples | 0.4565 | 0.4565 | met | extracted core |
| Lower comparator input offset sigma about its one-LSB guard on the extracted core, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.51992 | mV | tt, sigma of 30 samples | 0.51992 | 0.51992 | met | extracted core |

The run took 75 minutes (4494 s) on 8 cores, against the 30 minutes that
CI aims at (`ci_time` in `signoff/pending`). The minutes of each bench's
runs, from `tclsh scripts/run_times.tcl build/signoff/bootick` on that run
(wall clock of single-threaded runs, eight at a time on eight cores, with
up to three further niced single-bench runs on the machine in its last 25 minutes):

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| comparator | 4 | 7.4 | 2.0 |
| dac | 14 | 42.0 | 3.5 |
| delay | 4 | 22.6 | 6.0 |
| hold | 14 | 201.5 | 16.5 |
| holdoff | 4 | 1.4 | 0.4 |
| offset | 34 | 15.4 | 0.6 |
| ramp | 4 | 28.6 | 9.8 |
| rearm | 104 | 16.9 | 0.2 |
| sine | 1 | 28.5 | 28.5 |
| span | 1 | 20.5 | 20.5 |
| step | 4 | 56.2 | 18.0 |
| all | | 441.2 | |

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on
this machine (`signoff help`). It is a tool the project needs, and its last
line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed, with its reason, in `signoff/pending`,
which CI prints. There are two configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/bootick.toml` | models | every row of the specification and the project's own rows, on benches of the whole circuit and its blocks at four corners, with the comparator core extracted from its layout; it includes `signoff/bootick.limits.toml` |
| `signoff/core.toml` | analog | the drawn comparator core: DRC, LVS, extraction and the offset rows on the extracted core; it includes `signoff/core.limits.toml` |

Both limits files are unchanged copies of the locked corners and rows.

## Use

Two commands set up and test everything on a fresh machine with the tools
of its image (ngspice with d_cosim, Verilator, Magic, netgen, KLayout, Tcl,
signoff):

| Command | What it does |
|---|---|
| `make sim` | builds the logic and the layout, runs the sine bench at tt and writes `doc/sine_tt.png`, the input against the DAC level; it installs gnuplot (`gnuplot-nox`) when the machine has none |
| `make test` | builds the logic and the layout, runs `signoff run` whole on both configurations, prints `signoff/pending`, then runs the unit tests of the measurement scripts; `.ci/run` calls it |

Other targets: `make layout` builds the core's GDS under `build/layout/`,
`make layout-plot` draws `doc/comparator_core.png` from it, `make crossings`
runs each block bench at the corner crossings and writes
`doc/crossings.rst`, `make unit` runs the unit tests alone and `make
stimuli` rewrites the generated bench inputs.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`bias`, `comparator`, `comparator_core`, `dac`, `holdoff`), and the top `bootick.spice` |
| `layout/` | the Magic Tcl script of the comparator core |
| `rtl/` | the logic in SystemVerilog, and the d_cosim wrapper |
| `benches/` | ngspice testbenches, `stimuli/` (generated by `scripts/stimuli.tcl`) and the crossings configuration |
| `scripts/` | Tcl measurement, stimulus, run-time, crossing and plot scripts |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `tests/` | unit tests of the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, crossings and plots |
