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
in ngspice's d_cosim. A timed real-number model of the whole converter in
Icarus Verilog (`model/bootick.sv`), which contains the logic's own RTL and
takes its block parameters from transistor runs at the same corner, carries
the SNDR and the long records, and the logic alone goes through the kit's
stock OpenROAD flow (`flow/`). The datasheet is `doc/datasheet.rst`.

![comparator core layout](doc/comparator_core.png)

## Results

The whole circuit converts at every corner. On nine DC levels it issues no
token at any corner or in any of 10 mismatch samples. Over one period of a
full-scale 5 kHz sine at tt it issues 247 tokens against the 247 crossings
of an ideal one-LSB-guard quantizer, tracks within 1.48 LSB and draws
52.6 uW from vdda against 60 uW. The real-number model, with block
parameters simulated at the same corner, gives an SNDR of 47.87 dB at
ss_cold and 47.68 dB at ss_hot in a 20 kHz band against 40 dB (and the
46 dB stretch), and over the same sine period at tt it issues 247 tokens
like the transistors. The logic passes its self-checking Icarus bench and
reset test, and routes through the kit's stock flow with no violation and
positive slack and margins at the slow and fast Liberty corners. Ramps hold
their invariants at every corner, the full-span run has no step error, and
steps give no token error at tt, ss_cold and ss_hot, while at ff_hot one
landing 0.1 LSB short of a level draws an early token and one back
(2 tokens). The delay from a 2 mV overdrive crossing to the settled tap is
131 to 215 ns against 200 ns (4 of 91 steps over, at ss_hot and ff_hot):
the taps settle in 37 to 50 ns against 55 ns, and the extracted comparators
decide in 173 to 189 ns against a 60 ns budget. The comparator pair is sized
by the offset rows (0.47 and 0.47 mV against 0.6 mV on the extracted core),
and its input capacitance of 1.12 to 1.22 pF misses the 0.6 pF row. The
string's units are two bars in parallel, so the references carry 114 to
151 uA. The string meets INL and DNL with wide margin and holds its guard
within 1.8 % of an LSB. The drawn core is signed off for DRC, LVS and its
offset rows. The four missed rows are listed in `signoff/pending` with
their figures and their recorded attempts, and every row of the
specification is built.

The table is `spec/table.md` of both configurations as written by `make
test` (`.ci/run`) on a clean clone of commit 5caafcb on 2026-12-22, with
`../shared` beside it. `.ci/run` exited 0 after 36 minutes (2177 s) on
8 cores: `signoff/bootick.toml` ended in `SIGNOFF OPEN`, every failing item
listed in `signoff/pending`, `signoff/core.toml` in `SIGNOFF PASS`, its
three planted faults and the core's one were caught, and 217 unit tests
passed. The Netlist column says what was simulated. signoff's Status column
says "on the schematic" for every simulated row of the models
configuration, because its string, timer and kit cells are schematic; the
comparator core in them is its extracted layout (capacitance only). The
plot is the input against the DAC level from the sine bench of that run,
drawn by `scripts/plot_sine.tcl` (`make plots`); the datasheet has the
model's spectrum and the string's INL and DNL.

![input against DAC level at tt](doc/sine_tt.png)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Upper comparator input offset sigma, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.47193 | mV | tt, sigma of 30 samples | 0.47193 | 0.47193 | met on the schematic | extracted core |
| Lower comparator input offset sigma about its one-LSB guard, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.46949 | mV | tt, sigma of 30 samples | 0.46949 | 0.46949 | met on the schematic | extracted core |
| Tokens while a DC input steps through nine levels, each held 10 us after settling | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens during the nine DC holds, in each mismatch sample at typical | at most 0 | 0 | tokens | tt sample 1 | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Delay from a 2 mV overdrive crossing to the DAC tap settled within half an LSB | at most 200 | 215.1 | ns | ss_hot | 131.2 | 215.1 | missed on the schematic | extracted core, schematic string and holdoff |
| DAC INL over all 128 codes, string with wire loads | at most 0.5 | 0.0796 | LSB | ss_hot | 0.0657 | 0.0796 | met on the schematic | schematic string, extracted core as load |
| DAC DNL over all 128 codes, string with wire loads | at most 0.25 | 0.0828 | LSB | ss_hot | 0.0705 | 0.0828 | met on the schematic | schematic string, extracted core as load |
| DAC INL over all 128 codes, in each mismatch sample at typical | at most 0.5 | 0.1285 | LSB | tt sample 6 | 0.0647 | 0.1285 | met on the schematic | schematic string, extracted core as load |
| DAC DNL over all 128 codes, in each mismatch sample at typical | at most 0.25 | 0.0777 | LSB | tt sample 3 | 0.0688 | 0.0777 | met on the schematic | schematic string, extracted core as load |
| Analog supply power while tracking a full-scale 5 kHz sine | at most 60 | 52.59 | uW | tt | 52.59 | 52.59 | met on the schematic | extracted core, schematic string and holdoff |
| Largest distance between the input and the DAC level over one full-scale 5 kHz sine period | at most 2 | 1.477 | LSB | tt | 1.477 | 1.477 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, over one sine period | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Largest distance between the input and the DAC level on a ramp up and down across a segment boundary | at most 2 | 1.546 | LSB | ss_hot | 1.497 | 1.546 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, on the ramp | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens issued on the ramp less the level crossings of an ideal one-LSB-guard quantizer, in magnitude | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| SNDR in a 20 kHz band for a full-scale 5 kHz sine, model with slow-corner block parameters | at least 40 | 47.678 | dB | ss_hot | 47.678 | 47.873 | met on the schematic | model, block parameters from the extracted core and the schematic string and timer |
| SNDR stretch goal, model | at least 46 | 47.678 | dB | ss_hot | 47.678 | 47.873 | met on the schematic (stretch) | model, block parameters from the extracted core and the schematic string and timer |
| Model token count over one sine period against the transistors' count | at most 2 | 0 | tokens | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff, and the model |
| Analog supply power with the input held still, stretch goal | at most 25 | 50.578 | uW | tt | 50.578 | 50.578 | missed on the schematic (stretch) | extracted core, schematic string and holdoff |
| Self-checking logic bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met | RTL in Icarus, inside the model |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL in Icarus, inside the model |
| Worst setup slack of the routed logic, slow Liberty corner, 5% derate | at least 0 | 7.185 | ns | tt | 7.185 | 7.185 | met | routed logic, OpenSTA |
| Worst hold slack of the routed logic, slow Liberty corner, 5% derate | at least 0 | 0.7901 | ns | tt | 0.7901 | 0.7901 | met | routed logic, OpenSTA |
| Worst setup slack of the routed logic, fast Liberty corner, 5% derate | at least 0 | 9.1141 | ns | tt | 9.1141 | 9.1141 | met | routed logic, OpenSTA |
| Worst hold slack of the routed logic, fast Liberty corner, 5% derate | at least 0 | 0.2687 | ns | tt | 0.2687 | 0.2687 | met | routed logic, OpenSTA |
| Routing, DRC and antenna violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met | routed logic, the flow's router and antenna check |
| Tokens issued on steps of 10 and 16 LSB landing 0.1, 0.5 and 0.9 LSB past a level, less the ideal quantizer's crossings, in magnitude | at most 0 | 2 | tokens | ff_hot | 0 | 2 | missed on the schematic | extracted core, schematic string and holdoff |
| Comparator decision at 2 mV overdrive from rest points one and two LSB on the far side | at most 60 | 188.89 | ns | ff_hot | 172.9 | 188.89 | missed on the schematic | extracted core |
| Comparator input capacitance at 1 MHz, largest of vin, vtop and vguard | at most 0.6 | 1.2205 | pF | ss_cold | 1.1163 | 1.2205 | missed on the schematic | extracted core |
| Systematic trip of either comparator, offset plus half the hysteresis, in magnitude | at most 0.2 | 0.0471 | mV | ff_hot | 0.0165 | 0.0471 | met on the schematic | extracted core |
| Least distance of either first stage from a false decision after the equalizer's release, referred to the input | at least 0.2 | 0.2712 | mV | ff_hot | 0.2712 | 0.32414 | met on the schematic | extracted core |
| Least re-arm margin referred to the input, in each of 100 mismatch samples at typical | at least 0.2 | 0.27477 | mV | tt sample 86 | 0.27477 | 0.33088 | met on the schematic | extracted core |
| Comparator outputs asserted after the equalizer's release with the input 0.5 and 0.1 LSB inside the window | at most 0 | 0 | assertions | tt | 0 | 0 | met on the schematic | extracted core |
| Outputs asserted after the equalizer's release, in each of 100 mismatch samples at typical | at most 0 | 0 | assertions | tt sample 1 | 0 | 0 | met on the schematic | extracted core |
| Holdoff from start rising to ready rising | at least 250, at most 400 | 286.27 | ns | ff_hot | 286.27 | 359.59 | met on the schematic | schematic |
| Tap settling to half an LSB after a one-LSB move, with the comparators as the load | at most 55 | 49.701 | ns | ss_hot | 36.821 | 49.701 | met on the schematic | schematic string, extracted core as load |
| Largest error of the guard (vbot - vguard) against one LSB over all codes, in percent of an LSB | at most 3 | 1.3069 | % | ss_hot | 0.726 | 1.3069 | met on the schematic | schematic string, extracted core as load |
| Least time from the code outputs settled to change rising, at the ports | at least 2 | 2.512 | ns | ff_hot | 2.512 | 3.38 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens on a walk to the top rail and a full-span step to the bottom rail, less the ideal quantizer's crossings, in magnitude | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens whose settled tap did not move by one LSB their way, plus tap moves without a token, on the full-span run | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Tokens while the input is held 10 mV beyond either end of the span | at most 0 | 0 | tokens | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Code while rst_n is pulled low in the middle of a run of tokens | at least 64, at most 64 | 64 | code | tt | 64 | 64 | met on the schematic | extracted core, schematic string and holdoff |
| change while rst_n is pulled low in the middle of a run of tokens (1 is high) | at most 0 | 0 | level | tt | 0 | 0 | met on the schematic | extracted core, schematic string and holdoff |
| Earliest change less the latest code or direction bit at the ports, from the direction latch's output, slow Liberty corner | at least 0 | 6.6885 | ns | tt | 6.6885 | 6.6885 | met | routed logic, OpenSTA |
| Earliest change less the latest code or direction bit at the ports, from the direction latch's output, fast Liberty corner | at least 0 | 2.4622 | ns | tt | 2.4622 | 2.4622 | met | routed logic, OpenSTA |
| Earliest shift edge at the ring and chain clock pins less the latest direction at their data pins, from the direction latch's output, slow Liberty corner | at least 0 | 0.4318 | ns | tt | 0.4318 | 0.4318 | met | routed logic, OpenSTA |
| Earliest shift edge at the ring and chain clock pins less the latest direction at their data pins, from the direction latch's output, fast Liberty corner | at least 0 | 0.1182 | ns | tt | 0.1182 | 0.1182 | met | routed logic, OpenSTA |
| Each ring and chain register's earliest shift edge less the latest direction at its data pin and its own derated setup time, worst register, from the direction latch's output, slow Liberty corner | at least 0 | 0.1567 | ns | tt | 0.1567 | 0.1567 | met | routed logic, OpenSTA |
| Each ring and chain register's earliest shift edge less the latest direction at its data pin and its own derated setup time, worst register, from the direction latch's output, fast Liberty corner | at least 0 | 0.0473 | ns | tt | 0.0473 | 0.0473 | met | routed logic, OpenSTA |
| Upper comparator input offset sigma on the extracted core, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.47181 | mV | tt, sigma of 30 samples | 0.47181 | 0.47181 | met | extracted core |
| Lower comparator input offset sigma about its one-LSB guard on the extracted core, untrimmed, fixed-seed mismatch at typical | at most 0.6 | 0.47045 | mV | tt, sigma of 30 samples | 0.47045 | 0.47045 | met | extracted core |

The long records that CI cannot afford run on the model with `make
records`, and `doc/records.rst` holds their results: over 64 periods the
SNDR is 47.89, 47.70 and 47.36 dB at ss_cold, ss_hot and tt (commit
1c05c22, no record failed).

The minutes of each bench's runs, from `tclsh scripts/run_times.tcl
build/signoff/bootick` on that run: wall clock of single-threaded runs,
eight at a time on eight cores, which is their CPU time (the flow runs on
two threads for part of its 1.5 minutes). The runs add up to 229
CPU-minutes, so a machine with two cores would need about 115 minutes for
them alone, about CI's whole limit; the 14 hold runs are 97 of them. CI
aims at 30 minutes (`ci_time` in `signoff/pending`). The span run started
last and ran alone for its last 6 minutes.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| agreement | 1 | 10.4 | 10.4 |
| comparator | 4 | 3.9 | 1.1 |
| dac | 14 | 18.7 | 1.6 |
| delay | 4 | 13.2 | 3.5 |
| flow | 1 | 1.5 | 1.5 |
| hold | 14 | 96.8 | 8.3 |
| holdoff | 4 | 0.6 | 0.2 |
| logic | 1 | 0.2 | 0.2 |
| model | 2 | 2.3 | 1.1 |
| offset | 34 | 13.4 | 0.5 |
| ramp | 4 | 15.6 | 4.5 |
| rearm | 104 | 7.9 | 0.1 |
| sine | 1 | 10.8 | 10.8 |
| span | 1 | 6.2 | 6.2 |
| step | 4 | 27.2 | 7.2 |
| all | | 228.7 | |

The whole-circuit benches are planned in tokens and still microseconds,
because a token's switching events cost far more than a microsecond with the
input still. Fitted to the runs above, a token costs about 2.7 CPU-seconds
and a still microsecond about 0.4, eight runs at a time on this machine. The
tokens are counted at tt in that run, over the whole simulated time.

| Bench | Runs | Simulated time a run (us) | Tokens a run | Minutes a run, mean |
|---|---|---|---|---|
| hold | 14 | 184 | 130 | 6.9 |
| step | 4 | 126 | 155 | 6.8 |
| sine | 1 | 204 | 249 | 10.8 |
| agreement (its transistor sine) | 1 | 204 | 247 in its window | 9.5 |
| span | 1 | 132 | 191 | 6.2 |
| ramp | 4 | 50 | 79 | 3.9 |
| delay | 4 | 40 | 25 | 3.3 |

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
of its image (ngspice with d_cosim, Verilator, Icarus Verilog, Magic,
netgen, KLayout, OpenROAD and Yosys with the stock flow in `$FLOW_HOME`, Tcl,
signoff):

| Command | What it does |
|---|---|
| `make sim` | builds the logic and the layout, runs the sine bench at tt and writes `doc/sine_tt.png`, the input against the DAC level; it installs gnuplot (`gnuplot-nox`) when the machine has none |
| `make test` | builds the logic and the layout, runs `signoff run` whole on both configurations (the core's beside the models configuration, its output printed after), prints `signoff/pending`, then runs the unit tests of the measurement scripts; `.ci/run` calls it |

Other targets:

| Command | What it does |
|---|---|
| `make records` | the long records that CI cannot afford, on the real-number model at ss_cold, ss_hot and tt, each with its own block runs: a 64-period spectrum, sweeps of amplitude and frequency, and the converter's linearity; writes `doc/records.rst` and `doc/spectrum_ss_cold.png`, failures too (about 16 minutes on 8 cores) |
| `make plots` | draws `doc/sine_tt.png` and `doc/linearity_tt.png` from the runs of the last `make test` |
| `make crossings` | runs each block bench at the corner crossings and writes `doc/crossings.rst` |
| `make layout`, `make layout-plot` | build the core's GDS under `build/layout/`, and draw `doc/comparator_core.png` from it |
| `make unit`, `make stimuli` | run the unit tests alone, and rewrite the generated bench inputs |

The logic's flow runs alone with `tclsh flow/run.tcl` (work folder
`build/flow`), the logic bench with `tclsh scripts/logic_bench.tcl`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`bias`, `comparator`, `comparator_core`, `dac`, `holdoff`), and the top `bootick.spice` |
| `layout/` | the Magic Tcl script of the comparator core |
| `rtl/` | the logic in SystemVerilog, and the d_cosim wrapper |
| `model/` | the timed real-number model of the whole converter (`bootick.sv`, with the logic's own RTL), its file-driven testbench, the self-checking logic bench and the reset test |
| `flow/` | the logic's stock OpenROAD flow for sky130hd: its top with the delay cells of `change`, configuration, constraints, run and timing scripts |
| `benches/` | ngspice testbenches, `model/` (the model and agreement benches' deck templates), `stimuli/` (generated by `scripts/stimuli.tcl`), the seeded input noise and the crossings configuration |
| `scripts/` | Tcl measurement, model, SNDR, record, stimulus, run-time, crossing and plot scripts |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `tests/` | unit tests of the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, crossings, long records and plots |
