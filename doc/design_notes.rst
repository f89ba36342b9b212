Design notes
============

Each entry is a failure met while building Bootick, with its cause and the
fix that was made. Figures come from single-bench ``signoff sim`` runs of
the block's own testbench at the corner named, on the version of the block
that showed the failure. The current figures are in the datasheet.

Comparators and bias
--------------------

Mirror offset too high
   An undegenerated lvt pfet mirror gave an offset sigma of 1.03 mV over 20
   samples, because the lvt device's threshold mismatch is much larger than
   the plan assumed. Each mirror unit now has about 0.1 V of poly source
   degeneration, and the static units are larger (16/3 um). Sigma is
   0.46 mV (upper) and 0.51 mV (lower) over 30 samples at tt.

Degenerated common-source stage too slow
   A single pfet common-source stage cannot track a degenerated mirror, and
   degenerating it as well made it take 190 to 250 ns. It was replaced by an
   lvt pfet pair that reads the first-stage output against the mirror node.

Oscillation near the trip
   The second stage's swing kicked the first-stage output through gate-drain
   overlap, and the output stage coupled through vbp into vcas and the
   cascode gates. A cascode on the second-stage pair, a local RC on vbp in
   each comparator, MIM decoupling on vcas and vbp in the bias bank and about
   20 nA of positive feedback removed it.

Equalize margin smaller than mismatch
   The second stage's built-in 3 % margin, which makes an equalized first
   stage read as deasserted, was smaller than the stage's own mismatch.
   ``start`` now also resets the second-stage output.

Kit model returned NaN
   nfet_01v8 at w=0.42 l=20 gives NaN near zero drain voltage at ss and
   85 C, and the whole operating point failed. Three w=0.42 l=15 devices in
   series replace it.

``mult`` does not multiply nfet_03v3_nvt
   ``mult=`` on the native device entered only the mismatch formula, not the
   current, so each finger is its own instance.

Guard too small
   13 to 12 fingers gave a guard of 2.47 mV. 11 fingers of 75.5 um against
   10 of 75 um give 3.14 mV at tt.

Decision time far over budget (open)
   The first cut decides in 183 ns at tt and 243 ns at ss_hot against a
   budget of 60 ns: about 12 ns for the 10 kOhm input, 75 ns for the
   first-stage output (gain about 20, 80 fF against 650 kOhm) and 60 to
   90 ns for the second stage on 1 uA.

String
------

Tap settling with both taps moving
   vbot and vtop sit on neighbouring substring nodes and move together at
   every one-LSB step, so they settle as one through about 120 kOhm at
   mid-substring, twice the single-tap figure of the plan. The first cut
   settles in 59 ns at ss_hot with 0.5 pF placeholder loads and in 88 ns at
   tt with the transistor comparators on the taps (open).

Tap levels off by 10 uV in a transient
   At the default tolerance the tap levels of the stepped transient were up
   to 10 uV off the operating point (0.003 LSB). The dac bench sets
   ``reltol=1e-4``, which brings the error to 1.4 uV.

Wide MSB switch stopped the model
   An MSB switch of w=20 with nf=4 stopped the kit model with a fatal error
   at ss and -20 C. The switch is w=16 with nf=2 (206 Ohm at ss_cold).

Charge injection from the tap switches
   Tap switches kick vbot by about 7 mV against a downward move, which costs
   about 3 ns. They are kept at w=2 for this reason, and the kick lands
   while the comparators are equalized.

Holdoff timer
-------------

Trip point lower than planned
   The long pfet_01v8 has a threshold near 0.9 to 1 V, so the balanced
   weak-inversion threshold inverter trips near 0.72 V rather than 1.07 V.
   The capacitor grew to 212 fF to keep 320 ns.

Feedback into the ramp wasted current
   A feedback pfet from the sense node to the ramp charged the whole
   capacitor to vdda after every trip, which the reset then dumped (1.08 uA
   in total). The feedback now acts on the small sense node and cuts the
   inverter's supply.

Always-on leg used the whole budget
   The plan's always-on 0.5 uA leg alone used the budget. The leg is now
   switched off while start is low and once the timer has fired, which
   gives 0.28 uA average at tt and 0.38 uA at ff_hot.

Slow ready edge
   Driven from the slowly falling sense node, ``ready`` took about 20 ns to
   reach 0.5 V. It is now driven through two inverters from ``fired``.

Bench latch flipped on a solver step
   With a 0.2 ns time step the holdoff bench's nand latch, which stands in
   for the controller, flipped while ``ready`` was still low, on a
   non-physical overshoot of ``ready_n``, and the handshake measures failed
   at ff_hot. The bench caps the step at 0.1 ns and says why.

Logic and co-simulation
-----------------------

Code bits landed on the wrong outputs
   The logic first had one 34-bit output port. The shim that ``ngspice
   vlnggen`` compiles shifts a 32-bit ``int`` to read each bit, so bits 31
   to 33 were read wrongly (bit 31 showed code[6]). The wrapper now has two output ports,
   ``code`` (7 bits) and ``controls`` (27 bits). Verilator lists the 8-bit
   port first, which sets the order of the d_cosim output list.

Reset was never taken at time zero
   With ``rst_n`` low from the first instant the registers stayed at zero,
   because the RTL resets on the falling edge of ``rst_n`` and the
   co-simulation sees no edge at time zero. The benches start ``rst_n``
   high and pull it low from 6 ns to 100 ns.

vlnggen wrote a library named ``.so``
   vlnggen names its output after the first ``.v`` file and the sources are
   ``.sv``. The Makefile renames the library to ``bootick_cosim.so``.

Bridge outputs stopped the transient
   With ``trtol`` restored to 7, the delay bench at ss_hot stopped at 5.8 us
   with "timestep too small" at the branch of a d_cosim output bridge, where
   a noise breakpoint met a logic edge. Each bridge output was an ideal
   source straight onto a kit gate. A 1 kOhm resistor, about the output
   resistance of a kit gate, now sits between each bridge and its kit
   buffer, and the same run completes.

Benches
-------

Transient stopped with "timestep too small" at a stimulus edge
   The seeded noise source (``trrandom``) places a breakpoint every
   20 ns. Where one fell on a breakpoint of the input or reset waveform,
   ngspice cut the step to 1e-21 s and stopped. The noise samples now
   start 7.3 ns late, so the two sets of breakpoints never coincide.

Kick of the tap mistaken for a wrong step
   Just before a token the deciding comparator's input kicks the tap it
   compares against by up to 0.6 LSB, so a tap read 5 ns before each token
   showed steps that were not there. The tap is now read 250 ns after each
   token, while both comparators are still equalized.

A later input move counted as settling time
   In the delay bench the input moves to the next rest point 0.9 us after a
   step, and that move kicks the tap through the comparators' input
   capacitance. The delay is now judged until the next token or the next
   input move, whichever comes first.

Device bypass changed the answer
   ``.option bypass=1`` cut the run time by 37 % but moved the delays of the
   delay bench by 20 to 30 %, so it is not used. Restoring ``trtol`` to 7
   (``set xtrtol=7``) halves the iterations and moves the delays by 1.5 % at
   most, so the whole-circuit benches use it.

A shared control file voided the run
   The wave-writing commands were first kept in one file read with
   ``source``. ngspice loads such a file as a new, empty circuit and prints
   an error, and any ngspice error voids a signoff run. The few lines are
   now written out in each deck.
