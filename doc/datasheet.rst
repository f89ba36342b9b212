Bootick datasheet
=================

Bootick is a clockless, event-driven 7-bit delta-modulation ADC for SKY130,
hard IP for the sensor interface of a smart-dust mote. Two identical
continuous-time comparators compare the input with two taps of an
unbuffered segmented resistor string: the upper one with the tap one LSB
above the DAC level, the lower one with the tap one LSB below it, which is
the one-LSB guard. An asynchronous controller issues one
change-and-direction token at each level crossing and moves the string one
LSB, so the DAC level follows the input one LSB at a time. Nothing is
sampled and no clock runs. With the input still, no token is issued and
only bias current flows.

The comparator core (both comparators and their bias bank) is drawn in
Magic, and every figure of a bench that contains it comes from its extracted
netlist (capacitance only). The string, the holdoff timer and the kit cells
are hand-written SPICE with junction areas and estimated wire loads, and the
logic runs as RTL in ngspice's d_cosim. The long records and the SNDR come
from a timed real-number model in Icarus Verilog, whose block parameters are
simulated at the same corner in the same run. The logic is also taken
through the kit's stock OpenROAD flow and timed at the slow and fast Liberty
corners.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vin``
     - input
     - Sensor signal, 0.2 to 0.6 V
   * - ``vrefh``, ``vrefl``
     - input
     - Reference pair, 0.6 V and 0.2 V, sourcing the string current
   * - ``ibias``
     - input
     - Bias current, 1 uA into the pin, sunk by a diode-connected nfet
   * - ``ack``
     - input
     - Acknowledge, four-phase, returned within 50 ns
   * - ``rst_n``
     - input
     - Asynchronous reset, active low: code 64, ``change``, ``direction``
       and the controller cleared, ``start`` held high. In the d_cosim view
       the registers reset only on a falling edge of ``rst_n``, so a
       testbench raises ``rst_n`` once ``vddd`` is up and then pulls it low
       (the chip's kit flip-flops reset on the level)
   * - ``change``, ``direction``
     - output
     - The token, four-phase with ``ack``: ``direction`` (1 is up) and
       ``code`` are valid before ``change`` rises, and ``change`` falls
       after ``ack`` rises
   * - ``code6`` to ``code0``
     - output
     - DAC state, binary, vbot = vrefl + code x 3.125 mV; valid before
       ``change`` rises and held until the next token's shift
   * - ``vdda``, ``vssa``
     - supply
     - Analog supply, 1.62 to 1.98 V
   * - ``vddd``, ``vssd``
     - supply
     - Logic supply, same range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supplies ``vdda`` and ``vddd``
     - 1.62 to 1.98 V, the logic supply tracking the analog one
   * - Temperature
     - -20 to 85 C
   * - Input span
     - 0.2 to 0.6 V, 128 LSB of 3.125 mV
   * - Sensor source impedance
     - 10 kOhm in every testbench
   * - Bias current
     - 1 uA into ``ibias``
   * - Acknowledge
     - returned 0 to 50 ns after each edge of ``change``
   * - Reset
     - ``rst_n`` low until the bias has settled after the supplies and the
       bias current are up, tens of microseconds (the estimate is under
       Stability and start-up)

The signed-off corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - slow
     - 1.62 V
     - -20 C
     - high
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

The block benches were also run once at the crossings that the ranges allow
(slow at 1.98 V and -20 C, fast at 1.62 V and 85 C, high resistance with
fast transistors and low with slow ones); ``doc/crossings.rst`` holds every
figure (``make crossings`` on the circuits of commit f943111). Every
figure with a row is met there except the comparators' decision time and
input capacitance, which are missed at the signed-off corners too.

The sensor's source impedance enters the delay. ``vin`` carries both
comparators' inputs, so the 10 kOhm source and their capacitance (about
1.15 pF each) form a time constant of 22.7 ns at ss_hot and 23.9 ns at
ss_cold (``source_tau_ns`` of the model bench in the ``make test`` run of
the results below), and after a step from two LSB
below a tap to 2 mV past it ``vin`` crosses the tap about 48 ns after the
source steps at ss_hot. A source of lower impedance shortens the delay by
that share.

Token protocol
--------------

In state k the string drives vbot = T(k), the tap above T(k+1) to the upper
comparator and the tap below T(k-1) to the lower one, with T(j) = vrefl +
j x 3.125 mV. A crossing of T(k+1) upward or of T(k-1) downward gives one
token and moves the state one LSB that way, so the new DAC level equals the
crossed level. The controller's internal strobe moves the registers and the
taps, and ``change`` follows it through ten kit delay cells, so ``code`` and
``direction`` are valid at the ports before ``change`` rises. ``ack`` high
lowers ``change``. While the token is open and during the holdoff both
comparators' first stages are equalized, and the controller re-arms only
after the holdoff timer has raised ``ready``, the acknowledge is low and
``ready`` has fallen again. A crossing during the holdoff is delayed, never
lost. At code 0 and 127 the controller ignores ``dec`` and ``inc``
respectively, so a clipped input issues no token. After ``rst_n`` rises the
controller runs one holdoff before it arms.

.. list-table:: Token timing
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - ``code`` and ``direction`` settled to ``change`` rising, least
     - 2.51 to 3.38 ns over the four corners (at least 2)
     - step bench, extracted core, kit cells at transistor level
   * - Internal strobe to ``change``, each edge
     - 4.33 ns at ss_hot, 4.49 ns at ss_cold
     - model bench's ``change_ns`` in the ``make test`` run below, kit
       cells at transistor level
   * - Holdoff, ``start`` rising to ``ready`` rising
     - 286 to 360 ns over the four corners (250 to 400)
     - holdoff bench, schematic
   * - Crossing with 2 mV of overdrive to the tap settled within half an LSB
     - 131 to 215 ns over the four corners (at most 200, missed)
     - delay bench, extracted core
   * - Token cycle with the acknowledge after 1 ns
     - about 0.5 us, one LSB a cycle, so the loop follows a slope of about
       2 LSB/us
     - model, ``doc/records.rst``

Results
-------

Every figure below is from one run of ``make test`` (``.ci/run``) on a clean
clone of commit 5caafcb on 2026-12-22, which runs ``signoff run`` on
``signoff/bootick.toml`` and ``signoff/core.toml``, unless another run is
named. The Source column says what was simulated: the model, the schematic
(blocks as hand-written SPICE), or the extracted core with the other blocks
as schematic. Rows that are missed stand in ``signoff/pending``.

.. list-table:: Conversion
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - SNDR in a 20 kHz band, full-scale 5 kHz sine, 8 periods
     - 47.87 dB at ss_cold, 47.68 dB at ss_hot
     - at least 40 (46 stretch, met)
     - model with block parameters of the extracted core and the schematic
       string and timer at that corner
   * - Tokens over one sine period, transistors against the model
     - 247 against 247 at tt (difference 0)
     - within 2
     - whole circuit with the extracted core, and the model, from one
       seeded input file
   * - Code reached at the sine's peaks, transistors and model
     - 126 and 2 on both sides at tt, as the ideal quantizer
     -
     - agreement bench
   * - Tracking error over one sine period
     - 1.48 LSB at tt
     - at most 2
     - whole circuit, extracted core
   * - Tokens over one sine period against an ideal one-LSB-guard quantizer
     - 247 against the ideal 247, no step error
     -
     - whole circuit, extracted core

.. list-table:: Loop on transistors, logic in d_cosim, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Tokens during nine DC holds
     - 0
     - 0
     - 0
     - 0
     - 0 (and 0 in each of 10 mismatch samples at tt)
   * - Delay, 2 mV overdrive crossing to settled tap (least to worst, ns)
     - 131.9 to 198.4
     - 131.2 to 195.8
     - 145.3 to 215.1
     - 140.5 to 208
     - 200 (missed, 4 of 91 steps over)
   * - Ramp tracking error (LSB)
     - 1.52
     - 1.50
     - 1.55
     - 1.53
     - 2
   * - Ramp token error, step errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Step token error (tokens)
     - 0
     - 0
     - 0
     - 2 (missed)
     - 0
   * - Code settled to ``change`` rising (least, ns)
     - 3.38
     - 2.85
     - 3.08
     - 2.51
     - at least 2
   * - Code and ``change`` with ``rst_n`` pulled low mid-run
     - 64, low
     - 64, low
     - 64, low
     - 64, low
     - 64, low
   * - Full-span walk and step: token error, step errors, tokens while clipped
     - 0, 0, 0
     -
     -
     -
     - 0, 0, 0 (tt only)

.. list-table:: Blocks
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit or budget
   * - Comparator offset sigma, upper and lower (mV, 30 samples, extracted core)
     - 0.472, 0.470
     -
     -
     -
     - 0.6
   * - Comparator systematic trip, larger of the two (mV)
     - 0.032
     - 0.028
     - 0.017
     - 0.047
     - 0.2
   * - Comparator decision, 2 mV overdrive from 2 LSB away, taps behind 47 kOhm (ns)
     - 176
     - 173
     - 188
     - 189
     - 60 (missed)
   * - Comparator input capacitance at 1 MHz (pF)
     - 1.15
     - 1.22
     - 1.15
     - 1.12
     - 0.6 (missed)
   * - Re-arm margin, input 0.1 LSB inside the window (mV)
     - 0.279
     - 0.324
     - 0.308
     - 0.271
     - at least 0.2 (met in each of 100 samples at tt, least 0.275)
   * - Comparator core supply current, inputs 50 uV inside their trips (uA)
     - 27.0
     - 27.3
     - 26.9
     - 26.7
     - 13 (budget, exceeded)
   * - Comparator input noise estimate (uV rms)
     - 80.0
     - 64.3
     - 89.3
     - 99.8
     -
   * - DAC INL (LSB)
     - 0.068
     - 0.079
     - 0.080
     - 0.066
     - 0.5 (0.129 worst of 10 samples at tt)
   * - DAC DNL (LSB)
     - 0.072
     - 0.081
     - 0.083
     - 0.071
     - 0.25 (0.078 worst of 10 samples at tt)
   * - Guard error against one LSB (% of an LSB)
     - 0.75
     - 1.12
     - 1.31
     - 0.73
     - 3 (1.77 worst of 10 samples at tt)
   * - Tap settling, one-LSB move, core as load (ns)
     - 42.7
     - 49.7
     - 49.7
     - 36.8
     - 55
   * - Holdoff (ns)
     - 318
     - 360
     - 342
     - 286
     - 250 to 400

.. list-table:: Logic
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Failures of the self-checking logic bench
     - 0
     - 0
     - Icarus, the logic inside the model with nominal parameters
   * - Unknown outputs after reset
     - 0
     - 0
     - Icarus reset test, 40 pulses in every handshake phase
   * - Worst setup slack, slow and fast (ns)
     - 7.19, 9.11
     - at least 0
     - routed logic, OpenSTA, 5 % derate
   * - Worst hold slack, slow and fast (ns)
     - 0.790, 0.269
     - at least 0
     - routed logic, OpenSTA, 5 % derate
   * - Routing, DRC and antenna violations
     - 0
     - 0
     - routed logic
   * - ``change`` after the last code or direction bit, slow and fast (ns)
     - 6.69, 2.46
     - at least 0
     - routed logic
   * - Shift edge after ``direction`` at the ring and chain registers, slow and fast (ns)
     - 0.432, 0.118
     - at least 0
     - routed logic
   * - The same less each register's setup time, slow and fast (ns)
     - 0.157, 0.047
     - at least 0
     - routed logic

Power
-----

The references and the analog supply are stated apart. The references drive
the string alone, 0.4 V across it. The supply figures are ``vdda`` only;
the logic supply is not included.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Supply power, input held still (uW)
     - 50.6
     - 46.0
     - 45.3
     - 55.2
     - 25 at tt (stretch, missed)
   * - Supply power tracking the full-scale sine (uW)
     - 52.6
     -
     -
     -
     - 60 at tt
   * - Reference current through the string (uA)
     - 133.0
     - 119.6
     - 113.7
     - 150.7
     -
   * - Reference power, 0.4 V across the string (uW)
     - 53.2
     - 47.8
     - 45.5
     - 60.3
     -

The comparator core draws about 27 uA, twice its 13 uA budget: each first
stage runs on 8 uA and each second stage on 3.75 uA for the decision time,
and the cascode bias on 1 uA for its start-up. The sine power row is met,
and the 25 uW idle stretch is not.

Comparator noise
----------------

The input-referred noise of each comparator is an estimate: the first
stage's output noise from ``.noise`` (100 Hz to 1 GHz, default solver)
divided by its DC gain, at each input's rest point. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the
whole-circuit benches add seeded gaussian noise at the sensor, held 100 ns
a sample, of the estimate rounded up to the next 20 uV: 80, 80, 100 and
100 uV rms at tt, ss_cold, ss_hot and ff_hot (from estimates of 80.0,
64.3, 89.3 and 99.8 uV, ``signoff sim signoff/bootick.toml offset
--samples 0`` at each corner on commit 1b3cf4d). The model and agreement
benches add the estimate of their own block run, unrounded.

Guard
-----

The lower comparator's guard is one step of the string, not a device ratio:
it compares the input against a third tap, vguard = T(k-1), so the guard
tracks the LSB over process, supply and temperature. Inside an MSB unit
vguard is the substring's tap two steps below vtop. For LSB position 0 the
tap lies in the MSB unit below, on a divider of 16 identical high-resistance
units across each MSB unit, tapped one unit below its top, which loads every
unit alike. The largest error of vbot - vguard against one LSB is given in
the blocks table; at LSB position 0 the bottom MSB switch's drop widens the
guard by up to about 2 % of an LSB.

Long records
------------

``make records`` runs the model over records that CI cannot afford, at
ss_cold, ss_hot and tt, each with its own block runs; ``doc/records.rst``
holds every result (on commit 1c05c22, no record failed, 16 minutes on 8
cores). Over 64 periods the SNDR is 47.89, 47.70 and 47.36 dB at ss_cold,
ss_hot and tt, with the largest spur at the third harmonic, 47.4 to 47.9 dB
below the signal. The SNDR falls by 3.5 to 5 dB each 5 dB of amplitude down
to -20 dB of the test sine, and the loop is slope-overloaded above 5 kHz at
full scale (26.7 to 31.4 dB at 10 kHz). A slow ramp over the whole span
places every code's transitions within 0.27 LSB of the ideal trips, with
DNL within 0.1 LSB; the width between the up and down transitions of a
level is 1.02 to 1.15 LSB against the guard's 1 LSB, which includes the
comparators' systematic trips and their decision time at the ramp's slope.

.. figure:: spectrum_ss_cold.png

   The model's DAC-level spectrum over 64 periods of the test sine at
   ss_cold (``make records``); the shaded part is the 20 kHz band.

.. figure:: sine_tt.png

   Input against the DAC level over one sine period at tt, from the sine
   bench of the ``make test`` run above (``make plots``).

.. figure:: linearity_tt.png

   INL and DNL of the string against code at tt, from the dac bench of the
   ``make test`` run above (``make plots``).

.. figure:: comparator_core.png

   The comparator core (``make layout-plot``): the two comparators in
   mirror image with their input pairs in the middle, the bias bank beside
   the lower one.

Stability and start-up
----------------------

Bootick has no feedback amplifier and no self-biased block. The bias comes
from the bench current and the comparators run open loop, so there is no
stability figure to give. The start-up time is set by vbp, the comparators'
pfet bias. Its decoupling capacitors go to ``vdda``, so vbp starts at
``vdda``, and only the bias bank's 0.25 uA leg pulls it down, by the
source-gate voltage of its lvt diode, about 0.5 V (the kit's tt model gives
that diode, w=2 l=20, a vth0 of -0.43 V). Its load is the gates of both
comparators' lvt mirror loads, 24 devices of 5 by 20 um behind their local
filters, about 19.6 pF at the full oxide capacitance of 8.2 fF/um2; the
filters' two 0.8 pF capacitors; the 0.2 pF decoupling capacitor; and the
gates of the cascode source and the diode, about 1.6 pF: some 23 pF in all.
By C x V / I, 23 pF x 0.5 V / 0.25 uA, vbp comes down in about 46 us after
the supplies and the bias current are up. This is an estimate: below
threshold the gates hold less than their oxide capacitance, and the diode
takes part of the 0.25 uA as vbp nears its rest, which slows the end. The
cascode source's 1 uA charges vcas only once vbp has come down, so vcas
settles with vbp and not before, and ``rst_n`` must stay low until then.
Every testbench starts from a DC operating point with the bias settled, so
none shows the power-up. In a power-up transient at tt (the supplies and the
bias current ramped from zero over 1 us; not one of the project's benches),
with ``rst_n`` released 2 us after the supplies were up, the loop was seen
to issue tokens with the input held still until the bias had settled. The
tracking loop rests when the input lies inside its two-LSB window, and the
hold bench, which holds nine DC levels for 10 us each, is the check that it
does.

Definitions
-----------

Token count and steps
   A token is a rising edge of ``change``. Its direction is ``direction`` at
   that edge. A step error is a token whose tap, read 250 ns after the token
   while both comparators are equalized, did not move one LSB its way, plus
   each tap move that no token explains.

Tracking error
   The largest distance between the input (the source voltage ahead of the
   10 kOhm) and the DAC level, in LSB. The DAC level is piecewise constant:
   the settled tap of the loop's state, read 250 ns after each token.

Token error
   The magnitude of the difference between the tokens issued and the level
   crossings of an ideal quantizer with a one-LSB guard fed the same input
   from code 64.

Delay
   From the input's crossing of the ideal trip to the last entry of vbot into
   half an LSB of the value it settles at, for each token of the delay bench
   (2 mV overdrive from the rest point and from 2 LSB on the far side, at a
   segment boundary and mid-substring, acknowledge after 1 ns and 50 ns).

SNDR
   The signal bin against every other bin above DC up to 20 kHz, of the
   model's piecewise-constant DAC level (the measured vbot of each code)
   over whole periods of the sine. Its Fourier coefficients follow exactly
   from the step times and sizes, so no window or resampling enters.

Logic margins
   From the routed logic at the slow and fast Liberty corners with a 5 %
   derate and propagated clocks, timed from the direction latch's output:
   the change margin is the earliest arrival at ``change`` less the latest
   at each code and direction bit; the direction margin is the earliest
   shift edge at the ring and chain registers' clock pins less the latest
   ``direction`` at their data pins, and the setup margin also takes off
   each register's own derated setup time.

Next step
---------

A matching output DAC on the same string, for the mote's continuous-time
filter. The comparator's redesign for the decision time and the input
capacitance comes first.
