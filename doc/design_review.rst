Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the requirements and the plan. They worked concrete
cases by hand from the kit's model parameters and simulated nothing. Each
finding below names the test or run that covers it in this project and the
result. The results of R1 to R8 come from ``signoff run
signoff/bootick.toml`` (``make test``) on a clean clone of commit ebc2894 on
2026-12-20, on the first cut's schematic. The results of the second round
come from ``make test`` on a clean clone of commit bff45ff on 2026-12-21,
the fourth cut, with the comparator core extracted from its layout. Results
that name the model, the logic bench or the flow, and the third round, come
from ``make test`` on a clean clone of commit 5caafcb on 2026-12-22 unless a
single run is named. A finding whose test does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - R1
     - tt, loop at rest one LSB under the upper trip, then a 2 mV overdrive
       step: 800 um native devices load the first-stage output with about
       0.33 pF at a gain near 40, so the first stage alone takes about
       380 ns and the delay reads about 450 ns against 200 ns.
     - serious
     - Native cascodes on the pair drains, an lvt pfet mirror, a first-stage
       gain near 10 to 20, tail 4 uA, and a comparator budget of 60 ns at
       ss_hot.
     - The comparator bench (project row ``comparator_decision``, every
       corner) and the delay bench (locked row ``delay``, every corner),
       stepping from the rest point and from two LSB on the far side at a
       mid-substring tap. Open. On the first cut ``comparator.decision_ns`` was 183 ns at tt and 243 ns at ss_hot and ``delay.delay_ns`` reached 586 ns. On the fourth cut's extracted core the comparators decide in 173 to 189 ns against the budget of 60 ns (taps behind 47 kOhm), and the delay is 131 to 215 ns against 200 ns (4 of 96 steps over). Both rows are in ``signoff/pending``.
   * - R2
     - ss_hot, one-LSB move of vtop at the mid-substring tap: the gate-drain
       overlap of the output-side native is multiplied by the first-stage
       gain, so the tap needs 113 to 264 ns to settle.
     - serious
     - Cascodes keep the pair drains still. String budget 55 ns at ss_hot
       with the real comparators as the load.
     - The dac bench's ``settle_ns`` with both transistor comparators on the
       taps (project row ``dac_settling``, every corner). Closed. The cascodes did not keep the pair drains still (the comparators present 1.12 to 1.22 pF), so the string's units are two bars in parallel and both taps move together through about 47 kOhm at mid-substring. ``settle_ns`` is 36.8 to 49.7 ns over the four corners against 55 ns.
   * - R3
     - tt, a 10-LSB step landing half an LSB past a level: the first stage
       is still past its trip when the holdoff ends, so the controller
       re-arms on a stale decision and fires extra tokens.
     - serious
     - Both first stages are equalized while ``start`` is high and the
       second stage reads an equalized first stage as deasserted, so each
       decision after re-arm is fresh.
     - The step bench: steps of 10 and 16 LSB up and down landing 0.1, 0.5
       and 0.9 LSB past a level (project row ``step_tokens``, every
       corner). Open at the slow and fast corners. ``step.token_error`` is 0 at tt and 4, 3 and 3 at ss_cold, ss_hot and ff_hot. In ``signoff/pending``.
   * - R4
     - Any corner, acknowledge after 2 ns: the handshake ends while
       ``ready`` is still high from the last interval, so the controller
       re-arms before the taps move and every crossing gives two tokens.
     - serious
     - The holdoff timer is a four-phase partner: ``start`` falls only
       after ``ready`` has risen and the handshake is over, and re-arm
       waits for ``ready`` to fall.
     - The delay and ramp benches with the acknowledge after 1 ns and after
       50 ns, and the Icarus logic bench (``logic_bench``) with the
       acknowledge after every pair of 0, 1, 2, 5, 20 and 50 ns and then
       after seeded delays of 0 to 50 ns. Closed. The delay and ramp benches give exactly one token for each crossing with both acknowledge delays at every corner run (``delay.tokens`` 24, ``ramp.token_error`` 0), and the logic bench counts no failure. Its planted fault, a ``start`` that falls without waiting for ``ready``, gives 2020 failures.
   * - R5
     - tt, 2 kOhm MSB units, 256 kOhm substring and 1 kOhm switches: the
       substring's load and the switch drops land in the step at each
       segment boundary, so DNL is 0.23 to 0.29 LSB, and vbot(k+1) sits
       0.77 mV above vtop(k), closing the hold window at ss_cold.
     - serious
     - MSB units near 1 kOhm, a substring of 256 times a unit, MSB switches
       of 300 Ohm or less at ss_cold, DNL budget 0.1 LSB.
     - The dac bench's ``boundary_dnl_lsb`` and ``tap_gap_mv`` at every
       corner, and a hold level 1 mV past the crossing from code 111 to 112
       at every corner and in 10 mismatch samples. The locked rows are met: INL at most 0.115 LSB, DNL at most 0.133 LSB (over the plan's 0.1 LSB at ss_cold, in the middle of a segment), boundary DNL at most 0.081 LSB and the tap gap at most 0.50 mV over the four corners; the hold bench, with its level 1 mV past the crossing from code 111 to 112, gives no token at any corner or in 10 mismatch samples at tt.
   * - R6
     - tt, input held 50 uV from a trip: a plain output inverter on the
       slow second-stage output conducts tens of microamperes.
     - major
     - Current-starved output inverters with weak positive feedback in both
       comparators and in the holdoff timer.
     - The offset bench's ``i_vdda_ua`` with each input 50 uV from its
       measured trip, and the sine bench's ``p_analog_uw``. ``i_vdda_ua`` is 10.97 uA at tt with each input 50 uV inside its trip (both comparators and the bias bank), from ``signoff sim signoff/bootick.toml offset --corner tt --samples 0``, and ``sine.p_analog_uw`` is 22.4 uW at tt against 60 uW.
   * - R7
     - tt, a 63 LSB test sine puts each peak on a trip with 0.1 to 0.15 mV
       of overdrive, so the model and the transistors can differ by the
       whole 2-token allowance.
     - major
     - A test sine of 62.5 LSB about T(64).
     - The sine bench uses 62.5 LSB. The agreement bench
       (``model_agreement``, tt) runs the transistors and the model from one
       seeded input file and prints, for each peak, the code that each side
       reached. Closed. Both sides reach codes 126 and 2 at the peaks, as
       the ideal quantizer does, and issue 247 tokens each.
   * - R8
     - Reset sets only the code and ``change``, so ``direction`` and the
       controller's state are unknown until the first token.
     - minor
     - ``rst_n`` clears ``direction``, ``change``, ``start`` and every
       controller state, and sets code 64.
     - Every flop and the direction latch in the RTL reset on ``rst_n``.
       Every whole-circuit bench starts from a reset, and the Icarus reset
       test (``logic_reset``) counts unknown values on every output of the
       model and of the logic after 40 reset pulses. Closed: no unknown
       output.

Second round
------------

The first cut was measured at every corner and in mismatch, the plan was
revised (string guard, one comparator cell, bundled token, reset that holds
``start``, recomputed budgets, drawn core), and the revision was read again
by one more reviewer with only the specification, the plan and the findings
above. R9 and R10 come from runs on the first cut, R11 to R14 from that
reading. R15 and R16 are cases from a further reading of the plan, which
simulated nothing. A third case of that reading, a common-source stage that
reads an equalized first stage as asserted, is the part of R10 that held.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R9
     - ss_cold, ss_hot and ff_hot, the step bench on the first cut: 4 tokens
       too many and 3 too few, because a guard made by a width ratio in a
       weak-inversion pair is proportional to absolute temperature (2.69 mV
       at ss_cold, 3.73 mV at ss_hot, against a 3.125 mV LSB).
     - serious
     - The guard is a string tap, vguard = T(k-1), and both comparators are
       one cell. A divider of 16 identical units across each MSB unit gives
       the node one LSB below each MSB node for LSB position 0.
     - The step bench (``step_tokens``, every corner) and the dac bench's
       ``guard_error_pct`` (``dac_guard``, every corner). Closed for the guard. ``guard_error_pct`` is 0.50 to 1.53 % of an LSB over the four corners and at most 2.26 % in 10 samples at tt, against 3 %. ``step.token_error`` is 0 at tt, ss_cold and ss_hot, and 2 at ff_hot (R11).
   * - R10
     - tt, 100 mismatch samples with the input 0.1 LSB inside the window
       when ``start`` falls: the common-source stage leaving its reset pulled
       its own tail, kicked the first stage and the input by about 200 uV,
       and gave one false token with the input still.
     - serious
     - The second stage keeps its current while ``start`` is high. A pfet
       holds its output at the deasserted rail, so its tail does not move
       when the clamp lets go.
     - The re-arm bench with both taps behind the string's resistance, the input 0.5 and
       0.1 LSB inside the window, at every corner and in 100 samples at tt
       (``rearm_false``, ``rearm_margin`` and their mismatch rows).
       Closed. No false assertion at any corner or in any of 100 samples at tt on the extracted core. ``rearm_margin_mv`` is 0.27 to 0.32 mV at the four corners and at least 0.275 mV in each of the 100 samples (taps behind 47 kOhm since the fourth cut, the string's own resistance). On the first drawn core the ``start`` line coupled 1.5 to 2.3 fF onto the taps and gave a false assertion at tt; the line now runs clear of them.
   * - R11
     - Any corner, a 10-LSB step landing 0.1 LSB past a level: a systematic
       trip of 0.31 mV or more beyond its tap never crosses the last level.
     - major
     - Systematic trip, offset plus half the hysteresis, at most 0.2 mV at
       every corner.
     - The offset bench's ``trip_mv`` (``comparator_trip``, every corner)
       and the step bench at every corner. Closed for the trip. ``trip_mv`` is 0.017 to 0.047 mV over the four corners on the extracted core. The step bench gives no token error at tt, ss_cold and ss_hot. At ff_hot a landing 0.1 LSB short of a level draws one early token and one back, with 140 uV rms of seeded noise and with the present 100 uV alike (R27, in ``signoff/pending``).
   * - R12
     - tt, ``rst_n`` pulled low 10 ns into a token and released at 30 ns
       with ``inc`` high: the controller re-armed at once, took the late
       acknowledge of the interrupted token as the new one's, and the
       comparators were never equalized.
     - major
     - ``rst_n`` holds ``start`` high. After it rises the controller waits
       for ``ack`` low and ``ready`` high, lowers ``start``, waits for
       ``ready`` low and only then arms.
     - The step bench's reset in the middle of a run of tokens
       (``reset_code``, ``reset_change``, every corner), and the Icarus
       reset test with ``rst_n`` in each of eight phases of both handshakes
       at widths of 5, 10, 20, 50 and 100 ns. Closed: with ``rst_n`` pulled low in the middle of a run of tokens, ``code`` reads 64 and ``change`` is low at every corner, and the loop resumes with one LSB a token. The reset test finds code 64, ``change``, ``direction`` and ``start`` as they should be after every pulse, and a fresh next token each time.
   * - R13
     - Codes at LSB position 0: vbot sits one MSB switch drop above the MSB
       node while vguard is the unloaded segment below, so the guard is 1.9
       to 2.5 % of an LSB wide against a 1 % budget.
     - minor
     - Guard budget 3 % of an LSB at every code, bottom MSB switches of
       150 Ohm or less at ss_cold.
     - The dac bench's ``guard_error_pct`` at every corner and in 10
       mismatch samples. Closed, as R9: at most 1.31 % over the corners and 1.77 % in samples, against 3 %.
   * - R14
     - The budgets: 13.5 uA left 0.7 uW under the idle stretch, and the
       first cut's signoff run took 274 CPU-minutes against about 240 for
       30 minutes on 8 cores, before the extracted core, the string's guard
       divider and the re-arm samples were added.
     - minor
     - Idle ceiling 13.9 uA at tt, a shorter hold walk, and the cost of each
       bench timed on the revised netlists.
     - The CPU time of each bench in the README, and ``ci_time`` in
       ``signoff/pending`` while CI does not fit. See R20, which carries it on.
   * - R15
     - The delay row judged on schematic comparators, although the
       specification asks for extracted ones: two comparator inputs on
       adjacent taps behind the string's resistance settle slower than
       budgeted, and 0.3 pF of layout on each input adds about 30 ns that a
       schematic run never shows.
     - serious
     - The comparator core is drawn, and every whole-circuit bench, the
       delay bench among them, simulates its extracted netlist at every
       corner.
     - ``signoff/bootick.toml`` gives ``comparator_core`` its layout, and
       ``signoff/core.toml`` signs the drawn core off for DRC, LVS and the
       offset rows. Built, and the row is open. The core passes DRC (KLayout and Magic), LVS and extraction in ``signoff/core.toml``. On the fourth cut's extracted core the delay is 131 to 215 ns over the four corners (worst at ss_hot) against 200 ns, with the comparators deciding in 173 to 189 ns. In ``signoff/pending``.
   * - R16
     - ``code`` switches just after ``change`` rises, so a processor that
       captures ``code`` on the token's edge reads the old state or a mix
       of both (79 to 80 read as 95). Zero-delay runs hide it.
     - major
     - ``code`` is the new state, valid before ``change`` rises and held
       until the next token. An internal strobe moves the registers, and
       ``change`` follows it through ten kit delay cells.
     - The step bench's least time from the code outputs settled to
       ``change`` rising at the ports (``code_setup``, at least 2 ns at
       every corner). The register and encoder delays that the zero-delay
       RTL lacks are timed by the logic's flow (R23).
       Closed: the least time from the code outputs settled to ``change`` rising is 2.51 to 3.14 ns over the four corners on the netlist, and the routed logic gives ``change`` 6.69 ns after the last code or direction bit at the slow Liberty corner and 2.46 ns at the fast one.

Third round
-----------

The fourth cut was measured again (waveforms of the comparator bench at
ss_hot on the extracted core, the pair's own mismatch, the cost of the
whole-circuit runs), and a further reader went through the plan for the
model, the logic bench and the flow with the RTL, simulating nothing. R17 to
R21 come from those runs, R22 to R26 from that reading, and R27 from the
offset bench at each corner. R17 to R19 belong to the comparator's redesign
and are open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R17
     - ss_hot, a step from two LSB below vtop to 2 mV past it: vin carries
       both comparators' inputs behind the 10 kOhm source, so it crosses
       vtop about 48 ns after the source steps, and the delay budget had no
       term for the source.
     - serious
     - The delay budget adds 10 kOhm times both input capacitances and the
       wiring.
     - The comparator bench is to print the time at which vin crosses each
       tap beside ``decision_ns``. Open, for the comparator's redesign; that
       figure is not built yet. The model bench measures the source's time
       constant at its corners (``source_tau_ns``, 22.7 ns at ss_hot and
       23.9 ns at ss_cold), and the datasheet states it.
   * - R18
     - ss_hot, same step: the first-stage outputs balance about 40 ns after
       vin crosses, and the common-source output then slews about half a
       volt to the starved inverter's trip, which takes about 77 ns more.
     - serious
     - Split the comparator's time into the first stage's traverse and the
       second stage's swing, each with a budget, and bound the swing by a
       clamp or regeneration, not by current.
     - The comparator bench's split times at every corner. Open, for the
       comparator's redesign; the split is not built yet and
       ``comparator_decision`` stays in ``signoff/pending``.
   * - R19
     - The pair alone gives 0.414 mV sigma at 720 um2 a side, the whole
       comparator 0.47 mV, so loads, cascodes and the second stage add about
       0.22 mV.
     - major
     - Budget the offset by contributor; with the rest at 0.1 mV the pair
       can shrink to about 420 um2 a side.
     - The offset bench is to print the pair's own sigma beside the whole
       from the same seeds. Open, for the comparator's redesign.
   * - R20
     - CI's time: the landings' CI took 72 to 91 minutes and a clean clone
       103, against CI's limit of 120, before the agreement's second
       transistor sine, the model and the flow were added.
     - serious
     - Plan each run in tokens and still microseconds, keep the hold
       levels' purposes on the shortest walk, and keep CI under 75 minutes.
     - The README's run table from ``make test``. The hold walk is 129
       tokens instead of 146, with the small moves about the segment
       boundary at code 112 on the way to the top rail. The benches are
       listed longest first, and the core's configuration runs beside the
       models configuration. No solver or bridge setting was changed: logic
       bridges with 1 ns edges ran the ramp bench at tt 4.6 % faster
       (128 s against 135 s) and moved its tracking error by 0.4 %, which
       is not worth a reference run of every bench. ``make test`` took 36 minutes (2177 s) on 8
       cores, 229 minutes of bench runs, against the 30 that CI aims at
       (``ci_time`` in ``signoff/pending``); 97 of those minutes are the 14
       hold runs.
   * - R21
     - The string's halved units draw 114 to 151 uA from the references,
       46 to 60 uW, in a mote whose references come from its own supply.
     - major
     - State the reference current and power beside the supply power at
       every corner.
     - The dac bench's ``iref_ua`` at every corner, in the datasheet's power
       table beside the hold bench's idle supply power. Closed for the
       statement; the current returns toward 67 uA only with a faster
       comparator.
   * - R22
     - ``direction`` follows ``inc`` through its latch while armed and
       flips just before ``fire``; at the 24 ring and chain registers its
       fan-out races the strobe through the flip-flop and the clock tree,
       which zero-delay RTL cannot show.
     - serious
     - The flow prints the earliest shift edge at the registers' clock pins
       less the latest ``direction`` at their data pins at both Liberty
       corners with the 5 % derate, and fails below zero; no hold repair on
       ``direction`` or ``fire``.
     - The flow bench's ``direction_margin`` rows, and
       ``direction_setup_margin`` rows that also take off each register's
       own derated setup time. Closed: 0.432 and 0.118 ns, and 0.157 and
       0.047 ns with the setup time, at the slow and fast corners (the
       fast margin is thin; the worst register is the chain's
       ``select[5]``).
   * - R23
     - ``change`` and its delay cells live in the netlist, not in the RTL,
       so nothing times ``code`` against ``change`` after the clock tree,
       and placement may strip cells that are not dont-touch.
     - serious
     - The flow's top is the logic with the same ten kit delay cells and
       buffer, named and dont-touch, and ``change`` as a port; the flow
       prints the earliest ``change`` less the latest code and direction
       bit.
     - The flow bench's ``change_margin`` rows, and its check that the
       chain is whole with every supply pin connected. Closed: 6.69 ns at
       slow and 2.46 ns at fast.
   * - R24
     - A clock created on the port ``shift`` reaches no register, so every
       slack prints as infinite.
     - serious
     - The clock sits on the Q pin of the flip-flop that makes ``shift``,
       and the flow fails unless ``check_setup`` finds no unclocked pin
       and no unconstrained endpoint.
     - The flow bench, which fails on any line of that report. Closed: the
       report is empty, and the printed setup slack is the worst over
       every path past the latches' borrowing (7.19 ns at slow, 9.11 ns at
       fast).
   * - R25
     - Icarus 13 rejects concurrent assertions, or drops them with
       "sorry", so a bench written with properties prints 0 failures with
       no check run.
     - serious
     - Every check is procedural and counts failures, and the bench fails
       on any line that begins with "sorry".
     - ``scripts/logic_bench.tcl`` and its unit tests (a bench with a
       "sorry" line fails), and the planted logic fault caught by the
       check that ``start`` falls only after ``ready`` rose. Closed.
   * - R26
     - Every bench simulates the extracted core, so a planted fault in the
       comparator's schematic moves nothing that the model reads.
     - major
     - The circuit fault that moves the model goes into a schematic block.
     - The holdoff capacitor drawn ten times too large
       (``tests/faults/holdoff_cap_tenfold.patch``), aimed at ``sndr``.
       Closed: in a single run of the model bench at tt on the patched
       netlist the holdoff reads 2804 ns and the SNDR falls to 8.6 dB; CI
       runs it at ss_cold and ss_hot.
   * - R27
     - The loop benches injected 100, 80, 120 and 140 uV rms of seeded
       noise, the 6 uA cut's estimates, while the present core estimates
       80.0, 64.3, 89.3 and 99.8 uV, so the step row at ff_hot was judged
       against 40 % more noise than the design has.
     - major
     - Inject the present estimate rounded up to the next 20 uV, naming the
       runs, and refresh it whenever the comparator changes.
     - ``benches/input_noise.spice``: 80, 80, 100 and 100 uV, from
       ``signoff sim signoff/bootick.toml offset --corner C --samples 0``
       on commit 1b3cf4d. Closed. The step bench at ff_hot gives 147
       tokens against the ideal 145 with either noise (``signoff sim
       signoff/bootick.toml step --corner ff_hot`` on commit f943111), so
       its miss does not come from the stale figure.
   * - R28
     - ``rst_n`` released 2 us after a power-up from zero at tt: the loop
       issued 11 tokens with the input still, while 0.25 uA pulled vbp's
       tens of picofarads down.
     - major
     - Hold ``rst_n`` until the bias settles.
     - Datasheet; circuit unchanged.
