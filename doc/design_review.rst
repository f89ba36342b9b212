Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the requirements and the plan. They worked concrete
cases by hand from the kit's model parameters and simulated nothing. Each
finding below names the test or run that covers it in this project and the
result so far. Unless a result names another run, it comes from ``signoff
run signoff/bootick.toml`` (``make test``) on a clean clone of commit ebc2894
on 2026-12-20, on the schematic. A finding whose test does not exist yet says
so.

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
       mid-substring tap. Open. ``comparator.decision_ns`` is 183 ns at tt and 243 ns at ss_hot against the budget of 60 ns, and ``delay.delay_ns`` reaches 403 ns at tt and 586 ns at ss_hot against 200 ns. Both rows are in ``signoff/pending``.
   * - R2
     - ss_hot, one-LSB move of vtop at the mid-substring tap: the gate-drain
       overlap of the output-side native is multiplied by the first-stage
       gain, so the tap needs 113 to 264 ns to settle.
     - serious
     - Cascodes keep the pair drains still. String budget 55 ns at ss_hot
       with the real comparators as the load.
     - The dac bench's ``settle_ns`` with both transistor comparators on the
       taps (project row ``dac_settling``, every corner). Open. ``settle_ns`` is 88 ns at tt and 92 ns at ss_hot against 55 ns. Both taps move together through about 120 kOhm at mid-substring. In ``signoff/pending``.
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
       50 ns. The Icarus logic bench with acknowledge delays from 0 to
       50 ns comes with the model and is not built yet. The delay and ramp benches give exactly one token for each crossing with both acknowledge delays at every corner run (``delay.tokens`` 24, ``ramp.token_error`` 0).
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
     - The sine bench uses 62.5 LSB. The agreement bench comes with the
       model and is not built yet.
   * - R8
     - Reset sets only the code and ``change``, so ``direction`` and the
       controller's state are unknown until the first token.
     - minor
     - ``rst_n`` clears ``direction``, ``change``, ``start`` and every
       controller state, and sets code 64.
     - Every flop and the direction latch in the RTL reset on ``rst_n``.
       Every whole-circuit bench starts from a reset. The Icarus reset test
       over every output comes with the model and is not built yet.
