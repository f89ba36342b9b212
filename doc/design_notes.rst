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

Decision time far over budget (first cut)
   The first cut decides in 183 ns at tt and 243 ns at ss_hot against a
   budget of 60 ns: about 12 ns for the 10 kOhm input, 75 ns for the
   first-stage output (gain about 20, 80 fF against 650 kOhm) and 60 to
   90 ns for the second stage on 1 uA.

Second cut: one comparator cell for both
   The guard moved into the string, so both comparators are one cell
   (cells/comparator.spice). The entries below were met while building it,
   in ``signoff sim`` runs of the offset, comparator and re-arm benches on
   the schematic, with the taps behind 94 kOhm, the string's Thevenin
   resistance for both taps moving together.

Input step kicks the far tap
   An input step lifts the pair's tail, which kicks the tap on the other
   input by 1 to 3 mV in the same direction through the pair's gate-source
   capacitance. Behind 94 kOhm and about 1 pF the tap needs about 100 ns to
   return, and until then most of the 2 mV overdrive is gone. A 10 pF MIM
   capacitor on the tail cut the 1-LSB case from 104 to 85 ns. 40 pF cut the
   kick from 0.8 to 0.16 mV but stalled the comparator for 1.6 us after a
   full-span input step, so 10 pF stays. Open: the decision is set by this
   kick and the second stage's slew.

Cascode does not hold the pair's drain
   A native cascode at the pair's own current has the pair's gm in weak
   inversion, so the pair's drain moves with the input (in opposite phase)
   and its gate-drain capacitance counts twice. With the pair area that the
   offset rows need, the input capacitance is 0.90 to 1.04 pF against the
   0.6 pF budget. Open.

Balanced second stage read as asserted
   The output inverter tripped above the mirror node's voltage, so a
   balanced second stage gave a -0.34 mV systematic trip. The inverter pfet
   (w=0.84 l=3) is now weaker than its starve device at that point.

Outputs chattered near the trip
   With the taps behind 94 kOhm, 15 nA of positive feedback was smaller than
   the kick and the outputs chattered. The feedback is now 0.12 uA and acts
   only once the output is asserted, so it moves the release trip alone.

Lower offset row missed
   With 576 um2 a side and a w=5 second stage the lower comparator's offset
   sigma was 0.614 mV over 30 samples. 648 um2 a side and a first-stage gain
   of 14.5 brought it under 0.6 mV. A second stage of 4 and 8 um2 gave
   0.574 and 0.606 mV, so it is 6 and 12 um2 (w=6 l=1 pair, w=6 l=2 mirror).

Second stage too slow
   A w=10 l=2 second-stage pair loaded each first-stage output and a w=8 l=4
   mirror in triode loaded the common-source output at the rail, so the
   decision took 206 to 227 ns. The w=6 l=1 pair and w=6 l=2 mirror give
   152 to 172 ns on the schematic. A stronger output-inverter pfet was
   faster (113 to 132 ns in a short deck) but made the lower comparator
   assert at the 50 uV hold point in 6 of 30 samples, so it was not kept.

Starved common-mode diode
   A 3 uA tail with the pfet loads unchanged left the common-mode diode
   without current, and the gain fell to 6.5 with 0.26 mV trips and 163 uV
   of noise. Tail and loads must be resized together, which was not done.

Equalize check fired on a tap step
   At ss_hot a 200 mV tap step through 94 kOhm fired the upper comparator,
   which was still releasing when ``start`` rose. The comparator bench now
   moves across the span with 2 us ramps.

Re-arm trip measured on too fast a ramp
   Widened to 3 mV for five sigma of offset at the old duration, the ramp ran
   at 0.2 mV/us and the decision lag moved the measured trip, which cut the
   re-arm margin at tt from 0.219 to 0.178 mV on the same netlist. The ramps
   now last 60 us (0.1 mV/us).

Third cut: a faster first stage and cross-coupled caps
   The extracted core decided in 273 to 302 ns. The entries below were met
   while taking it to the present sizes, in short decks of one decision and
   in ``signoff sim`` runs of the offset, comparator, re-arm and delay
   benches, schematic first and then on the extracted core.

Extraction doubled every stage
   On the extracted core each first-stage output carries about 53 fF of
   wiring and the common-source output about 20 fF, so the stages that the
   schematic timed at 40 and 55 ns took 73 and 88 ns. The first stage now
   runs on 8 uA (tail w=8) with w=5 loads and gain resistors of l=100, for a
   gain near 12 with about half the output time constant, and the second
   stage on 3.75 uA.

Far tap kicked through the cascode sources
   A native cascode in weak inversion follows its current, so an 8 mV input
   step moves the cascode sources by 4 to 10 mV, and the pair's gate-drain
   capacitance carries that onto the other tap behind 94 kOhm. The overdrive
   then stayed near 1 mV of the 2 mV for 100 ns. Two MIM capacitors, each
   from one input to the opposite cascode source, cancel part of it: 200 fF
   cut the decision at ss_hot from 85 to 71 ns on the schematic. With
   100 fF the offset bench's hold point, 50 uV inside the measured trip, read
   as asserted at ss_hot and ff_hot on the schematic, and on the extracted
   core at ss_hot the far tap rang at about 0.8 MHz with growing amplitude
   there. The caps are 50 fF. Beside the final 720 um2 pair, 110 fF cut the
   extracted decision at ss_hot from 183 to 169 ns, but the delay there
   rose from 209 to 212 ns, because the caps also slow the taps after each
   move.

Stronger output inverter moved the trip
   An inverter pfet of w=0.84 l=1 over a starve device of w=4, with 100 fF
   cross-coupled caps, decided in 128 to 137 ns on the extracted core, 40 ns
   sooner than the l=3 pfet with 50 fF, but put the inverter's threshold
   near the balanced second stage's output. The systematic trip reached
   0.27 mV at ff_hot against 0.2 mV, and the hold point read as asserted at
   ss_hot and ff_hot. The pfet is w=0.84 l=2 over the original starve device
   (w=2), a trip of 0.16 mV at ff_hot on the extracted core of commit
   c8469a3.

Offset ramp too narrow for the smaller pair
   With 540 um2 a side one of 30 samples was 1.46 mV off, beyond the 1.5 mV
   ramp, and gave no release point, so the sigma could not be taken. The
   offset bench ramps 3 mV each side at the same 20 uV/us. The first
   widening kept the old duration and ran at 40 uV/us, and was undone
   because trips measured on a faster ramp carry the decision lag, as noted
   for the re-arm bench.

Smaller pair missed the offset row
   With 540 um2 a side, a w=4 l=1 second-stage pair and a first-stage gain
   of 11, the extracted core's offset sigma was 0.68 and 0.71 mV over 30
   samples (``signoff run signoff/core.toml`` on commit c8469a3). The pair
   alone gives 8.2 mV um x 1.41 / 23.2 um = 0.50 mV, which leaves too little
   for the rest. 648 um2 a side, a w=6 l=1 second-stage pair and a gain near
   14 gave 0.49 and 0.56 mV on the schematic but 0.62 mV (upper) on the
   extracted core, whose samples are other draws. The pair is 720 um2 a side
   (0.43 mV alone).

Headroom lost at ss_cold
   With the 8 uA tail and w=4 loads, 1 uA through each gain resistor and
   2 uA in the common-mode diode put the first-stage outputs at 0.77 V at
   ss_cold, the native cascodes in triode and the second stage's tail at
   87 mV, and the delay reached 310 ns there. Loads of w=5 carry 3.75 of the
   4 uA a side, and the outputs sit at 0.88 V at ss_cold.

Fourth cut: the trip at ff_hot and the span kick
   The entries below were met after the make test of commit 31a4b9c. Each
   trial edited a copy of an extracted netlist from a ``signoff sim`` run
   (one run folder each, the bench's own deck and ``scripts/measure.tcl``);
   the kept changes were then drawn, put through ``signoff run
   signoff/core.toml`` and simulated with ``signoff sim``.

Early trip gave extra tokens at ff_hot
   The step run at ff_hot issued 151 tokens against 145. Read token by
   token against the ideal quantizer, all six came from three landings
   0.1 LSB short of a level (twice at 64.1 LSB going down, once at 74.9 LSB
   going up): each gave one early token and, at the next landing, one token
   more back. At ff_hot both comparators asserted 0.16 and 0.17 mV before
   their level (offset bench: offset -0.30 mV, hysteresis 0.28 mV), which
   left 0.14 mV against 140 uV rms of seeded noise. The inverter flipped
   before the second stage had passed balance. On the offset bench at
   ff_hot a w=3, w=4 or w=6 starve device gave a trip of 0.089, 0.015 and
   0.057 mV, an l=3 inverter pfet 0.073 mV, and a pfet and starve device
   both twice as strong 0.14 mV. The pfet is l=3: trips of 0.024 to
   0.067 mV at the four corners on those copies (0.017 to 0.047 mV in the
   make test of commit bff45ff), and the delay bench at ss_hot rose from at
   most 208.9 to 227.6 ns, because the comparator no longer fires early.

Stronger starve device rang with the taps
   The w=4 starve device met the step run at ff_hot (145 tokens), but the
   offset bench's hold point, 50 uV inside the measured trip, read as
   asserted at ss_cold, ss_hot and ff_hot. The waveform at ss_cold showed
   the input less the tap ringing by about 150 uV with a period near 1 us
   once the inverter began to conduct, until the comparator asserted. w=3
   and w=6 did the same at ss_hot and ff_hot; the l=3 pfet over the w=2
   starve device did not ring at any corner.

Full-span step held the tap an LSB off
   In the span run at tt, 250 ns after the first token that followed the
   0.21 V step up to the top rail, the tap read one LSB high, and the next
   token's read was off the other way (two step errors). The pair's tail
   rose from 0.47 to 0.63 V over 250 ns, because its 10 pF capacitor was
   charged only by what the current-source loads could give beyond the
   tail current, and while it rose it pulled the far taps up through the
   gate capacitance of the devices it cut off. Removing the tail capacitor,
   or keeping one sixth of it, gave no step error but a delay of 277 ns at
   ss_hot. A diode-connected pfet on each first-stage output, off at rest,
   conducts once an output falls a few hundred mV and lifts the tail within
   about 100 ns. An lvt diode of w=0.42 l=2 gave no step error and a delay
   at ss_hot of 211.6 ns against 208.9, and a regular-threshold one of w=2
   l=0.5 no step error and 212.8 ns.

LVT output clamps conducted at rest
   The lvt diodes sat at 0.54 V of source-gate voltage at tt and 0.74 V at
   ss_cold, not far enough below the common-mode diode, so they carried tens
   of nA at rest. The first-stage gain fell from 12.3 to 11.2 at tt and from
   15.3 to 13.4 at ss_cold, and their mismatch added to the offset. With
   them (and the faster cascode bias below) ``signoff run
   signoff/core.toml`` gave offset sigmas of 0.56 and 0.76 mV, one lower
   sample being 2.41 mV off, of which weakening the clamps tenfold in that
   sample removed 0.27 mV. The clamps are regular-threshold pfets of w=2
   l=0.5, and the same run gave 0.47 and 0.47 mV. Each layout change draws
   other mismatch samples, so the two runs are not paired.

Cascode bias started too slowly at ss_cold
   With the halved string the step run at ss_cold issued a token 0.45 us
   after the reset ended, with the input 0.5 LSB below the upper tap. The
   operating point of that netlist put vcas at 0.03 V instead of 0.89 V,
   and the 0.25 uA cascode bias needed about 4 us to charge vcas, its
   0.8 pF and the four cascode gates, so the first stages had no current
   when the controller armed. The cascode bias now runs on 1 uA (source
   w=8 l=20, diode w=1.68 l=20), and the operating point finds vcas at
   0.86 V. From zero supplies vcas charges only once vbp has come down; the
   datasheet's Stability and start-up gives that estimate.

Attempts on the input capacitance
   The comparator bench read 1.24 pF at ss_cold on the third cut's
   extracted core (vtop, 1 MHz) and the dac bench 111 ns of settling there,
   against 0.6 pF and 55 ns. Three designs were tried on copies of that
   extracted netlist at ss_cold, each with the comparator bench for the
   capacitance and the dac bench for the settling:

   1. No tail capacitor: 1.20 pF and 102 ns (and a decision of 222 ns
      against 187).
   2. No cross-coupled caps: 1.23 pF and 103 ns (decision 216 ns).
   3. Both removed and an ideal 1 nF on each cascode source, the best any
      cascode could hold the pair's drains: 0.90 pF and 64 ns. This one is
      a bound, not a circuit.

   A 1 nF capacitor on the tail instead raised the capacitance to 1.93 pF,
   so at 1 MHz the 10 pF tail already follows the input nearly as a free
   tail would. What stays with a perfect cascode and a free tail is the
   720 um2 pair's gate capacitance to the substrate and its overlaps, and
   the wiring, about 0.9 pF against the 0.6 pF row, and the offset row needs
   the area (540 um2 missed it). The capacitance row is not reached with
   this pair, so the string's resistance was halved instead (below).

Attempts on the step tokens
   Three designs have been run on the step bench at ff_hot, where the
   landings 0.1 LSB short of a level meet the most seeded noise (140 uV
   rms):

   1. Starve device w=4 under the l=2 inverter pfet: 145 tokens against
      145, on a copy of the third cut's extracted netlist, but the output
      rang with the taps near the trip (above).
   2. Inverter pfet l=3 over the w=2 starve device, with the lvt output
      clamps and the 12 kOhm string: 145 against 145, on a copy of the
      extracted netlist of the w=4 design with those two sizes edited
      back (the sizes of commit ab47a17).
   3. The same with the halved string, the 1 uA cascode bias and
      regular-threshold clamps (commit 702cfe0, ``signoff sim
      signoff/bootick.toml step``): 147 against 145, one early token at
      the landing 0.1 LSB short of level 75 and one back, and 145 at tt,
      ss_cold and ss_hot. The trip there is 0.047 mV, which leaves 0.26 mV
      of the 0.31 mV landing against the noise.

Attempts on the decision time
   Six comparator designs have been measured against the 60 ns decision
   budget and the 200 ns delay row. They are the attempt records of both
   rows. The delay row was met only by the fourth, whose pair was too small
   for the offset row.

   1. The first cut (two cells with the guard in the lower pair's width
      ratio, mirror load with 650 kOhm of gain resistance, 1 uA second
      stage): decision 183 to 243 ns over the four corners and delay 403 to
      586 ns, schematic, in ``signoff run signoff/bootick.toml`` on commit
      ebc2894.
   2. One cell, 648 um2 pair under native cascodes with a 10 pF tail
      capacitor, current-source loads with gain resistors into a
      common-mode diode, w=10 l=2 second stage: decision 202 to 227 ns,
      schematic, ``signoff sim signoff/bootick.toml comparator`` at each
      corner on commit 4f11ae9; delay 157 to 221 ns at tt on the schematic.
   3. The same with a w=6 l=1 second stage and a w=6 l=2 mirror: decision
      152 to 172 ns on the schematic, 273 to 302 ns on the extracted core,
      and delay 192 to 352 ns on the extracted core, in the signoff run of
      commit ffd5269.
   4. 540 um2 pair, 6 uA first stage with a gain near 11, 3.75 uA second
      stage with a w=4 l=1 pair, 50 fF cross-coupled caps from each input to
      the opposite cascode source, w=0.84 l=2 inverter pfet (commit c8469a3):
      decision 153 to 162 ns and delay 119 to 192 ns over the four corners
      on the extracted core, ``signoff sim signoff/bootick.toml comparator
      delay`` at each corner. It missed the offset row on the extracted core
      (0.68 and 0.71 mV).
   5. The same with a 720 um2 pair, an 8 uA first stage with w=5 loads and
      l=100 gain resistors, and a w=6 l=1 second-stage pair (commit
      31a4b9c, make test): offset sigma 0.46 and 0.52 mV on the extracted
      core, decision 179 to 187 ns, and delay 126 to 209 ns over the four
      corners, missed at ss_hot and ff_hot.

   6. The fifth with an l=3 inverter pfet, regular-threshold diodes on the
      first-stage outputs, a 1 uA cascode bias and string units of two bars
      in parallel (commit bff45ff, make test): offset sigma 0.47 and
      0.47 mV on the extracted core, decision 173 to 189 ns with the taps
      behind 47 kOhm, and delay 131 to 215 ns over the four corners, 4 of
      96 steps over 200 ns at ss_hot and ff_hot. The l=3 pfet alone had
      raised the delay at ss_hot from 209 to 228 ns, because the
      comparator no longer fires 0.16 mV early, and the halved string
      brought it back.

   The pair's area sets both rows against each other: 540 um2 a side met
   the delay and missed the offset, 720 um2 the reverse. What is left of
   the decision time is mostly the far tap's return after an input step
   kicks it through the pair's gate capacitance, about 47 kOhm against
   1.2 pF, which neither the tail capacitor nor the cross-coupled caps
   remove. Units of three bars gave 203 ns at ss_hot and 198 ns at ff_hot
   on a copy of the extracted netlist for about 200 uA of reference current,
   and were not taken. A second gain stage between the first stage and the
   common-source stage, or a shorter layout for the first-stage outputs,
   are the next designs to try.

String
------

Tap settling with both taps moving
   The two comparator inputs sit on taps two steps apart and move together
   at every one-LSB step, so they settle as one. The first cut (1 kOhm and
   16 kOhm units) settled in 59 ns at ss_hot with 0.5 pF placeholder loads
   and in 88 ns at tt with the transistor comparators on the taps. With 750
   Ohm and 12 kOhm units every substring node plateaus at 0.6 LSB and then
   decays with about 48 kOhm and 1.2 pF, so the string alone (two 0.6 pF
   loads) takes about 40 ns at ss_cold, and 56 to 74 ns with the transistor
   comparators. Settling rose from 45 to 62 ns at tt when the comparator's
   tail gained its 10 pF capacitor, because the tail no longer follows the
   input and the whole gate capacitance loads the taps. The halved units of
   the fourth cut closed it (below).

Taps settled too slowly behind 12 kOhm units
   With about 1.2 pF of comparator input on each tap, the 750 Ohm and
   12 kOhm units settled in 71 to 111 ns against 55 ns, and the slow return
   of the far tap after an input step set most of the comparator's decision
   time. Each unit is now two bars in parallel (375 Ohm and 6 kOhm), which
   keeps the ratio of 256 and the guard divider, halves the Thevenin
   resistance of the taps to about 47 kOhm and doubles the reference
   current to about 134 uA. On a copy of the extracted netlist at ss_cold
   the settling fell from 111 to 50 ns, with INL 0.079 and DNL 0.081 LSB,
   and the delay at ss_hot from 227.6 to 213.1 ns. Three bars in parallel
   gave 203.2 ns at ss_hot and 198.1 ns at ff_hot for about 200 uA of
   reference current; that was not taken, because the string would then
   burn far more than the rest of the converter. The comparator, offset and
   re-arm benches put their taps behind 47 kOhm to match.

Taps near the input read off
   A comparator resting exactly at balance disturbs its own tap by 0.07 to
   0.1 mV. The dac bench keeps the input half an LSB off every level and
   puts it on the new vbot at each timed move.

Code 0 read before it settled
   Code 0 followed the 80-LSB jump of the sweep by one slot, and vtop(0) was
   0.26 mV off at ff_hot. Code 0 is held for two slots.

Guard error in mismatch
   The 0p69 substring and divider units of 17 um2 have 0.5 % mismatch each,
   and the guard error reached 2.66 % of an LSB in 10 samples against the
   3 % budget. Wider 1p41 units would halve it; they are not drawn yet.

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
   high and pull it low from 0.1 ns (6 ns before the third cut, see "Token
   fired before the reset").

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

Lost edges of change
   Long whole-circuit runs of the first cut lost an edge of ``change``
   between the co-simulated logic and its pin in five of the long runs
   tried (a 5 ms run at ss_hot in each of four tries), and the handshake
   froze. Each lost edge came from the 1 ns ``#`` delay inside the
   Verilated wrapper, because d_cosim cannot take back an event when
   ngspice rejects a step. The wrapper now has no delay, the logic issues an
   internal strobe (``shift``), and ``change`` is that strobe behind ten kit
   delay cells in the netlist. Every loop measurement now fails the run with
   "lost logic event" on change held against a high acknowledge for 30 ns,
   change high for 300 ns, a code step with no token, a token with no code
   step, or a crossing owed for 3 us. In the second cut's ``make test`` on commit ffd5269
   (14 hold, 4 delay, 1 sine, 4 ramp, 4 step and 1 span runs, 28 in all) no
   run failed on a lost event. ngspice still prints "XSPICE time is behind
   vtime" tens of times a run, with the co-simulator 0.04 to 0.7 ns ahead.

Token fired before the reset
   In the third cut's ``make test`` on commit 31a4b9c the hold, ramp and
   step runs at ff_hot failed on a lost event at 5.5 ns, before any input
   moved. ``rst_n`` started high for 5 ns, the unreset controller saw an
   output that the operating point left asserted and fired a token at
   3.9 ns, the acknowledge rose at 5 ns and ``rst_n`` fell at 5.5 ns, and
   ``change`` stayed high against ``ack`` from then on, so the strobe's
   falling edge never reached the pin. ``rst_n`` is now high for the first
   0.1 ns only. With it the hold run at ff_hot gives 0 tokens and the ramp
   run at ff_hot meets its rows, but the step run at ff_hot issues 6 tokens
   more than the ideal quantizer (151 against 145) (``signoff sim
   signoff/bootick.toml hold ramp step --corner ff_hot`` on that change).
   Its waveforms were not traced. At ff_hot the upper comparator's offset is
   -0.30 mV and its systematic trip 0.17 mV, against 0.043 mV on the second
   cut, and the bench lands the input 0.1 LSB (0.31 mV) short of a level
   with 140 uV rms of noise, so early crossings at those landings are the
   likely cause; the w=0.84 l=3 inverter pfet gave 0.06 mV there and costs
   about 15 ns of decision time. With the reset change the delay bench at
   every corner, the hold, ramp and span benches at tt and the step bench at
   tt, ss_cold and ss_hot gave the figures of that make test again; the
   sine bench and the hold and ramp benches at ss_cold and ss_hot were not
   run with it.

vlnggen linked a timing library that was not built
   With no delay left in the RTL, Verilator built no timing support, yet
   ``--timing`` made vlnggen link it, and the build failed. The flag is gone.

Code valid only 0.7 ns before change
   Two dlygate4sd3_1 cells gave 0.72 ns from the code outputs settled to
   ``change`` rising at tt. An unloaded kit delay cell takes 0.38 ns at tt
   and 0.28 ns at ff_hot, so ten cells are used (3.1 ns at tt).

Power-up pulse of change taken as a token
   ``change`` is high for a few nanoseconds at power-up, before ``rst_n``
   first falls. The lost-event check counted it and failed the first code
   comparison. It now starts from the code it reads, after any token that
   the code already holds.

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

Solver settings tried for run time
   No setting was kept, because none left every figure within 1 % of a
   reference run. In the delay bench at tt a 10 ns time-step limit instead
   of 2 ns cut the CPU time from 11 minutes to 222 s but moved single
   delays by up to 4 %. In the hold bench at tt a 100 ns limit instead of
   20 ns and noise held 250 ns instead of 100 ns both ran no faster. A 12 us
   stretch of the delay bench spent 88 of its 135 s loading the matrix
   (4.2 ms a load, about 550 transistors), 3 iterations a time point.

Seeded noise sized from an earlier comparator
   The loop benches injected 100, 80, 120 and 140 uV rms at tt, ss_cold,
   ss_hot and ff_hot, the estimates of the 6 uA first stage rounded up,
   while the offset bench on the present extracted core estimates 80.0, 64.3,
   89.3 and 99.8 uV (``signoff sim signoff/bootick.toml offset --corner C
   --samples 0`` at each corner on commit 1b3cf4d). The noise is now 80, 80,
   100 and 100 uV, the present estimates rounded up to the next 20 uV, and
   lives in ``benches/input_noise.spice`` so that a bench reading its noise
   from a file can leave it out. The step bench at ff_hot, whose token row is
   missed, gives the same figures with either noise: 147 tokens against the
   ideal quantizer's 145 and a code setup of 2.512 ns, with 140 uV (``make
   test`` on commit bff45ff) and with 100 uV (``signoff sim
   signoff/bootick.toml step --corner ff_hot`` on commit f943111).

Hold walk longer than its levels need
   The hold walk spent 16 tokens climbing from the bottom rail to the segment
   boundary at code 16, of 146 in all, in each of its 14 runs. The small
   moves now sit about the boundary at code 112, which the walk passes on
   its way to the top rail, and the ninth level is half an LSB above the
   bottom of the span. The walk is 129 tokens: the 127 that reach both rails
   with one reset between them, and two more for the small moves.

Figures left out of the crossings record
   ``signoff sim`` prints a bench's figures on one summary line and cuts it
   short with "and N more", so the comparator bench's input capacitance and
   the re-arm bench's margin and false assertions were missing from
   ``doc/crossings.rst``. ``scripts/crossings.tcl`` now reads the left-out
   figures from the run's own log, and records a run whose log holds fewer
   figures than were left out as failed.

Model bench
-----------

These were met while building the model bench (``scripts/model_bench.tcl``
and the decks under ``benches/model``), from ``signoff sim`` runs of it at
tt, ss_cold and ss_hot.

Noise and input capacitance read on asserted comparators
   The small-signal deck first held each input 50 uV inside its trip, as the
   offset bench holds it for the supply current. At ss_cold both outputs
   landed asserted there, and the estimate read 126 uV and 5.8 pF, about
   twice the figures of a comparator at rest. Each input now rests 100 uV
   outside its comparator's hysteresis band, and the deck fails unless both
   outputs are low at that point.

Holdoff measured with a handshake that flipped
   A start pulse handed back by a latch when ready rises flipped on a
   solver jump at a 1 ns step, as the holdoff bench's own note says. The
   deck holds start for a fixed 1 us, and runs again with 10 us when ready
   has not risen, so a timer ten times too slow (the planted fault reads
   2804 ns at tt) is measured and not reported as a crash.

Logic flow
----------

These were met while bringing the logic through the stock flow
(``flow/run.tcl``), each in a run of ``tclsh flow/run.tcl``.

Delay cells left without supplies
   The ten delay cells that make ``change`` are dont-touch so that no repair
   removes them, and the flow's global connection skips dont-touch cells
   (ODB-0383), so the first routed database had all eleven cells with their
   supply pins open. The supplies are now connected before the cells are
   locked, and the timing script fails on an open supply pin of the chain.

Clock-tree build refused a locked cell
   Clock-tree synthesis moves the first delay cell, which hangs on the
   strobe's net, and stopped with ODB-0370 while it was dont-touch. It is
   released for that step alone and locked again after it.

Registers left unclocked by the loop breaker
   ``shift`` feeds its own clock back through ``armed`` and ``fire``, and
   OpenSTA cut that loop at the gate through which the token reaches the
   start latch and the fire gate, so the shift flip-flop and the start latch
   were reported unclocked. Each storage element now has a 100 ns clock on
   its own enable (the shift flip-flop's Q and clock pins and both latches'
   gates), and the flow fails unless ``check_setup -no_clock
   -unconstrained_endpoints`` reports nothing. This OpenSTA has no
   ``-unclocked`` option (STA-0562), and ``-no_clock`` is its check for
   unclocked register and latch pins.

Setup slack read zero at the latches
   Both latches are clocked on their gates and their data arrive while
   they are open, so OpenSTA showed each as borrowing with a slack of
   exactly 0, and the worst setup slack printed 0.0000 ns at both corners,
   a figure that said nothing. The timing script now takes, for each
   borrowing latch path, the largest borrow less the borrow used, and times
   the paths that carry the borrowed time at their own endpoints. The worst
   setup slack is then the 10 ns bound on the handshake inputs, 7.19 ns at
   slow and 9.11 ns at fast.

Direction margin without the registers' setup
   The margin of the shift edge over ``direction`` at the ring and chain
   registers was 0.118 ns at the fast corner, with no setup time taken off.
   A second pair of figures takes off each register's own derated setup
   time: 0.157 ns at slow and 0.047 ns at fast, worst at the chain's
   ``select[5]``. Both are positive, so no repair was made, but the fast
   figure is thin.

Layout
------

These were met while drawing the comparator core in layout/comparator_core.tcl
and checking it with ``signoff run signoff/core.toml``.

Devices landed outside the top cell
   The generator misbehaves in a batch Magic run. Each device is drawn into
   its own cell and placed as a child of the top cell.

Circular structure
   Making device cells while sizing rows changed the edit cell. The top cell
   is loaded again after each device cell.

Wells too close
   Pfet wells 0.4 um apart (nwell.2a, hvi.5), because the spacing was taken
   from the generator's fixed box. Gaps are measured over every layer,
   1.4 um.

Tap via shorted the tail to vssa
   A guard-ring via 0.295 um from the last stripe (met2.2). It sits at least
   0.46 um away now.

Small metal under vias
   0.26 um stubs under a 0.28 um via2 (via2.4a) and unused bottom gate
   contacts of 0.067 um2 (met1.6). Every via2 gets a 0.28 by 0.38 um pad,
   and the generator draws no bottom gate contact.

MIM top plate too close
   The top-plate metal3 island stood 0.6 um from capm (capm.11). It is
   1.5 um away.

Bent resistor too short
   A snaked res_high_po_0p35 extracts about 4 um short. Its legs are 4 um
   longer in all.

MIM columns left open
   The generator joins units only within a column, and refuses sides over
   30 um, so large capacitors are single columns of units split over
   several instances.

Second-stage tail drawn at the first stage's size
   The layout took the second-stage tail devices from the first stage's
   size entry, so when the first-stage tail went to w=8 LVS found w=40
   against the schematic's 30 in each comparator. The size table has its
   own ``tail2`` entry.

Inputs shorted through split contacts
   Magic splits contact rectangles, and the sorting of stripes, pads and
   rings joined vin, vtop and vssa. Rectangles are merged per column before
   sorting.

Dummies counted as devices
   Four dummies on the tail doubled the width that LVS saw. Two dummies sit
   on the tail at opposite corners and two are tied to vssa, which LVS drops.

Old cells read back
   ``load`` read an old cell from disk before the generator painted over it
   when cell numbering changed. The script deletes its old cells first.

Turned loads left open
   The orientation table swapped 90 and 270 degrees, so turned loads left
   gates and wells open. Each orientation was tested, and a gate stub that
   came 0.07 um from its ring tap moved the tap to the far corner.

Extracted core decided 1.6 times slower
   Jumpers to the far end put 121 fF on the first-stage outputs, and the
   extracted core decided in 452 ns against 198 ns on the schematic. Local
   jumper channels, the pairs side by side in the middle, the second stage
   in one row and turned loads brought it to 323 ns.

Start line coupled onto the taps
   On the extracted core the re-arm bench at tt gave a false assertion of
   the upper comparator with the input 0.1 LSB inside the window (margin
   -0.36 mV against +0.22 mV on the schematic). The ``start`` line, which
   swings the full supply at each release, coupled 1.5 fF onto vtop and
   2.3 fF onto vguard (about 2.7 mV on a tap behind 94 kOhm) and 2.5 fF onto
   a first-stage output. It now runs on metal4 and metal3 under the
   lowest row, clear of the taps and the first-stage outputs (0.015 fF to
   each tap), vin lies between the supply tracks and apart from the taps
   (0.34 fF instead of 4 to 5 fF), and decoupled bias tracks run beside the
   taps. The margin at tt is 0.264 mV with no false assertion.
