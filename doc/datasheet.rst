Bootick datasheet
=================

Bootick is a clockless, event-driven 7-bit delta-modulation ADC for SKY130.
Two identical continuous-time comparators compare the input with two taps of
an unbuffered segmented resistor string: the upper one with the tap one LSB
above the DAC level, the lower one with the tap one LSB below it, which is
the one-LSB guard. An asynchronous controller issues one
change-and-direction token at each level crossing and moves the string one
LSB. With the input still, no token is issued and only bias current flows.

This is the fourth cut. The comparator core (both comparators and their
bias bank) is drawn in Magic and every figure of a bench that contains it
comes from its extracted netlist (capacitance only). Each comparator's first
stage runs on 8 uA, and a 50 fF MIM capacitor from each input to the
opposite cascode source cancels part of the kick that an input step gives
the other tap. A diode on each first-stage output, off at rest, lets a large
input step lift the pair's tail quickly. The string's units are two resistor bars
in parallel (375 Ohm and 6 kOhm), so the taps see about 47 kOhm. The string,
the holdoff timer and the kit buffers are hand-written SPICE with junction
areas and estimated wire loads, and the logic runs as RTL in d_cosim. The
real-number model does not exist yet, so no figure comes from a model.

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
     - Bias current, 1 uA into the pin
   * - ``ack``
     - input
     - Acknowledge, four-phase, returned within 50 ns
   * - ``rst_n``
     - input
     - Asynchronous reset, active low: code 64, ``change``, ``direction``
       and the controller cleared, ``start`` held high
   * - ``change``, ``direction``
     - output
     - The token, four-phase with ``ack``: ``direction`` (1 is up) and
       ``code`` are valid before ``change`` rises, and ``change`` falls
       after ``ack`` rises
   * - ``code6`` to ``code0``
     - output
     - DAC state after the token, binary, vbot = vrefl + code x 3.125 mV;
       valid before ``change`` rises and held until the next token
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

The input comes from a 10 kOhm source in every testbench, with seeded
gaussian noise held for 100 ns a sample. Its rms is the comparators' input
noise estimated from ``.noise`` at the corner, rounded up: 100 uV at tt,
80 uV at ss_cold, 120 uV at ss_hot and 140 uV at ff_hot. The acknowledge is
returned after 1 ns, and after 50 ns where a bench says so.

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
``ready`` has fallen again. At code 0 and 127 the controller ignores ``dec``
and ``inc`` respectively. After ``rst_n`` rises the controller runs one
holdoff before it arms.

Results
-------

Every figure below is from one run of ``make test`` (``.ci/run``) on a clean
clone of commit bff45ff on 2026-12-21, which runs ``signoff run`` on
``signoff/bootick.toml`` and ``signoff/core.toml``. In every bench that
holds the comparator core, the core is its extracted netlist (capacitance
only). The string, the holdoff timer and the kit cells are schematic, and
the logic is RTL in d_cosim. Rows that are missed stand in
``signoff/pending``.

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
     - 132 to 198
     - 131 to 196
     - 145 to 215
     - 138 to 208
     - 200 (missed)
   * - Ramp tracking error (LSB)
     - 1.52
     - 1.50
     - 1.54
     - 1.51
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
     - 3.14
     - 2.85
     - 3.08
     - 2.51
     - at least 2
   * - Code and change with rst_n pulled low mid-token
     - 64, low
     - 64, low
     - 64, low
     - 64, low
     - 64, low
   * - Idle supply power, input held still (uW)
     - 50.6
     - 46.0
     - 45.3
     - 55.2
     - 25 at tt (stretch, missed)

.. list-table:: Sine, full period at tt only
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Analog supply power while tracking (uW)
     - 52.6
     - 60
   * - Tracking error (LSB)
     - 1.50
     - 2
   * - Step errors
     - 0
     - 0
   * - Tokens against an ideal one-LSB-guard quantizer
     - 247 against 247
     - 
   * - Full-span step and both rails held (token error, step errors,
       tokens while clipped)
     - 0, 0, 0
     - 0, 0, 0

.. list-table:: Blocks
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit or budget
   * - Comparator offset sigma, upper and lower (mV, 30 samples, extracted
       core)
     - 0.472, 0.469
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
   * - Comparator decision, 2 mV overdrive from 2 LSB away, taps behind
       47 kOhm (ns)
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
     - 80
     - 64
     - 89
     - 100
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
   * - Reference current through the string (uA)
     - 133
     - 120
     - 114
     - 151
     - 
   * - Holdoff (ns)
     - 318
     - 360
     - 342
     - 286
     - 250 to 400

The drawn comparator core measures 244,863 um2 and passes DRC (the kit's
KLayout deck and Magic's rules), LVS and extraction in ``signoff run
signoff/core.toml``, which also holds the offset rows on the extracted
core. Its supply current of about 27 uA is twice the 13 uA budget (6 uA a
comparator and 1 uA of bias): each first stage runs on 8 uA and each second
stage on 3.75 uA for the decision time, and the cascode bias on 1 uA for its
start-up. The sine power row is met at 52.6 uW, and the 25 uW idle stretch
is not. The block benches at the crossings of supply, temperature and
passives are in ``doc/crossings.rst``.

.. figure:: comparator_core.png

   The comparator core (``make layout-plot``): the two comparators in
   mirror image with their
   input pairs in the middle, the bias bank beside the lower one.

.. figure:: sine_tt.png

   Input against the DAC level over one sine period at tt, from the sine
   bench of the run above.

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
   Switching glitches of the tap and the comparators' kick on it are not
   part of the DAC level.

Token error
   The magnitude of the difference between the tokens issued and the level
   crossings of an ideal quantizer with a one-LSB guard fed the same input
   from code 64.

Delay
   From the input's crossing of the ideal trip to the last entry of vbot into
   half an LSB of the value it settles at, for each token of the delay bench
   (2 mV overdrive from the rest point and from 2 LSB on the far side, at a
   segment boundary and mid-substring, acknowledge after 1 ns and 50 ns).
   vbot is judged until the next token or the next move of the input.

Comparator noise
   The input-referred noise of each comparator is an estimate: the first
   stage's output noise from ``.noise`` (100 Hz to 1 GHz, default solver)
   divided by its DC gain. The poly resistors of the first stage were
   checked to make noise on the schematic. ngspice has no periodic noise analysis and its
   devices are silent in a transient, so the whole-circuit benches add the
   estimate as seeded noise at the input.

Power
   ``p_analog_uw`` is the average ``vdda`` power over the sine period. The
   reference pair carries 114 to 151 uA through the string (53 uW from the
   references at tt), which is stated apart from the supply. The logic
   supply is not included.

Stability and start-up
----------------------

Bootick has no feedback amplifier and no self-biased block. The bias comes
from the bench current and the comparators run open loop, so there is no
stability figure to give. The one start-up time is the cascode bias, whose
1 uA charges vcas, its 0.8 pF decoupling capacitor and the cascode gates,
about 1.2 pF, to 0.86 V in about 1 us after the bias current appears (an
estimate, 1.2 pF x 0.86 V / 1 uA; no power-up transient was simulated), so ``rst_n`` must be held low for at least 2 us
after the supply and the bias current are up, as every testbench does. The
tracking loop rests when the input lies inside its two-LSB window, and the
hold bench, which holds nine DC levels for 10 us each, is the check that it
does.

Next step
---------

A matching output DAC on the same string, for the mote's continuous-time
filter.
