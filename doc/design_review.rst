.. ---------------------------------------------------------------------------
.. design_review.rst  findings against the ridtdc plan and their cover
.. ---------------------------------------------------------------------------

==============================
ridtdc design review findings
==============================

1. Scope
========

The plan of ridtdc was reviewed against its specification by working
concrete cases through it, with no simulation. Each finding below was
accepted and the plan was fixed. The table names the test or run that
covers each finding, or the later part that will cover it. A case marked
*pending* has no covering run yet and stands in the pending list.

2. Findings of the first review
===============================

The first review found ten faults, R1 to R10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one bank sampling twice, the start word's counter B bits settle
       about 530 ps after start at slow_hot, after the stop edge of a
       0.5 ns interval, so codes with a start phase below 15 were off by
       30 LSB.
     - Breaks the intervals row
     - The bank has a start half and a stop half (15 CCRO taps, 5 counter A
       and 5 counter B samplers each). Both words stay static until the next
       conversion and the logic reads them on clk alone.
     - tdc bench with the 0.5 ns interval and start phases a quarter period
       apart (conversion_typical now, intervals at every corner); the flow
       bench times the bank words from the transistor figures at slow and
       fast (README, section 2.5).
   * - R2
     - A minimum tap buffer through three transmission gates into five TSPC
       clocks has an edge of about 750 ps against a 180 ps half period.
     - Breaks the counter
     - Two-stage tap buffer on every node, small tree gates, and a re-driver
       sized for the counter clock, with a cnt_clk edge of at most 0.15 T.
     - counter bench (``make counter``) at all 8 codes at typical and at
       trim code 7 at every corner: cnt_clk edge, tau_c and 100 states in
       order (README, section 2.4).
   * - R3
     - A 50 ns run could not hold four codes, and a 10 ns repeat at one
       CCRO phase let a worst error over fewer codes pass.
     - Lets the conversion rows pass without the function
     - A 70 ns run and a reader that fails unless it reads four valid
       codes. Each start is moved later by less than one CCRO period so
       that the four fall a quarter period apart in the ring's phase, with
       the period taken from the same corner's block run. A fixed step of
       150 ps aliases whenever 10.15 ns is close to a whole number of
       periods (T = 350 ps, for one).
     - Unit test of the tdc reader with three valid codes, and the printed
       valid_codes of every tdc run.
   * - R4
     - Ring delays scale by 1.61 to 1.65 at slow, so a 400 ps typical
       period reaches 652 to 660 ps at slow_hot.
     - Risks the lsb row
     - T at most 360 ps typical on the schematic and 380 ps extracted, at
       most 630 ps extracted at slow_hot.
     - ccro bench at every corner on the extracted core (lsb row, met).
       T is 436 ps at typical and 690 ps at slow_hot, over the plan's
       budgets, because the shielded node wiring adds about 12 fF a node
       (README, section 5).
   * - R5
     - valid described the period after the code's, and a missing start
       gave a code of about 150 LSB flagged valid.
     - Breaks the function at the port
     - valid is pipelined with the code and needs exactly one start and one
       stop in the period, from Gray event counters read at clk.
     - tdc bench (four valid codes); the flow bench times the event
       counters into clk over the whole start and stop range at slow and
       fast; logic bench (``make logic``) cases missing_start,
       missing_stop, doubled_stop and enable_toggled, each with valid low
       on exactly the codes that it affects.
   * - R6
     - At tau = 0.35 T the tau_c window held three trim steps, and tau_c/T
       drifts by up to 1 LSB at slow.
     - Risks the intervals row
     - tau = 0.40 T from chains of the CCRO's own inverter; the trim breaks
       ties toward the smaller tau_c.
     - tdc bench prints tau_c - m and tau - m - tau_c at every corner,
       as rows of the project's own; tau is 0.417 to 0.419 T. The trim
       search breaks ties toward the smaller tau_c (trim search tests).
   * - R7
     - About 10 fF on each node needs main inverters of about four units,
       giving up to 4.5 mW in all.
     - Risks the power row
     - CCRO budget 2.2 mW, total 3.5 mW, small fixed loads, separate vddo.
     - ccro bench prints the vddo current (1.48 mA, 1.77 mW at typical);
       tdc bench power row (2.99 mW at typical).
   * - R8
     - Kind models runs no DRC, LVS or extraction, so the drawn core had
       no check.
     - Breaks a requirement of the sign-off check
     - The drawn core gets its layout key and a configuration of kind
       analog of its own.
     - ``signoff run signoff/ccro.toml``: DRC, LVS, extraction, the
       lsb_drawn row, and the planted layout fault caught by LVS.
   * - R9
     - Planted faults that rerun long rows push CI past its target.
     - Risks the CI target
     - Faults aim at short rows, and the tdc bench sets ``minutes``.
     - README records each bench's CPU time. The tdc bench took 39 minutes
       at typical against a 20-minute budget, so ``minutes`` is 60, not
       the planned 40.
   * - R10
     - With sub-LSB steps, quantization alone reaches 1 LSB, so the trim's
       1 LSB test rejected every code.
     - Breaks the trim
     - Steps of 1 LSB, judged after removing each code's median offset.
     - Trim search tests (steps, ties in both orders, truncated and
       garbled captures, a model sweep with a known pass map) and the trim
       bench at typical, where codes 3 to 7 pass every step. The code it
       chooses (5) misses the counter-delay margin rows, so the committed
       code is 7 and trim_committed is *pending* (README, section 2.7).

3. Findings of the second review
================================

The second review read the plan and the specification again. Its three
cases were worked on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A code-density test with random start phase and interval averages
       tap errors: one tap 0.9 LSB late moves the density of any code by
       only about 0.05 LSB, so the dnl row and the tap-load fault it is
       meant to catch pass.
     - Hides the dnl and inl rows
     - DNL and INL are computed from code densities at fixed start phases,
       and from the 30-bin CCRO phase histogram of each half, and the worst
       is reported.
     - model bench: 30-bin phase histograms of each half with the other
       half's strobe held mid-bin (README, section 2.8); a tap moved by
       0.9 LSB reads 0.9 within 0.05 in the model tests.
   * - S2
     - Sampler threshold and offset move each bin edge (rising edges late,
       falling edges early), which no spacing or DNL figure sees.
     - Hides a DNL of about 0.6 LSB
     - A sampler block run under mismatch at every corner, with real CCRO
       edges, gives each sampler's rising and falling decision shift, which
       the model adds to its tap times for both halves.
     - Single-sampler runs on a CCRO-like edge, nominal devices, give a
       shift of the rising against the falling decision of 0.8 ps at
       typical, 9.7 ps at slow_hot and -9.2 ps at fast_cold (about
       1.2 LSB), so the case holds at the corners. The model bench adds
       each comparator's shift under mismatch, from its latch run, and the
       dnl row is missed at slow_hot and slow_cold for that reason
       (*pending*).
   * - S3
     - A mask of only the clk period in which en rose passes codes from a
       CCRO that has run 0.7 ns.
     - Passes codes from an unlocked ring
     - Every conversion up to the end of the first whole clk period after
       en rises is masked (en must be high at the register edge and the two
       before it). The bench starts its first conversion at 16 ns and runs
       70 ns.
     - tdc bench (the first conversion after the mask is valid); logic
       bench cases enable_rise_before_edge and enable_rise_after_edge.

4. Findings of the review of the first cut
==========================================

The review of the first cut found six faults, C1 to C6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A sampler's rising-minus-falling decision shift was −9.2 ps at
       fast_cold and +9.7 ps at slow_hot.
     - Breaks the dnl row
     - Each tap compares its node's gated stage with a partner net from
       the two nodes that fall 1 LSB before and after it rises, through
       identical half gates.
     - sampler bench and the sampler_shift row, 8 samples at every
       corner. Still open after three attempts: 0.427 LSB at typical,
       0.528 at slow_hot, 0.649 at slow_cold and 0.357 at fast_cold
       (*pending*; "ridtdc design failures", entries 27 and 29).
   * - C2
     - No trim code held both counter-delay margins at every corner, and
       τc spread over 3.8 LSB at slow_cold.
     - Breaks the trim rule
     - One precharge header a flip-flop, a balanced NAND and NOR tree,
       τ of 0.417 to 0.419 T in the whole-converter run, trim code 7.
     - tau_c_margin_low and tau_c_margin_high rows at every corner; start
       and stop switch-over rows; counter bench at trim code 7 at four
       corners and at ff, 1.08 V, 125 °C (README). The path is
       still 32.0 to 35.4 LSB, not under half a period.
   * - C3
     - The lock measure failed a locked ring whose spacing left the
       row's range.
     - The lock row did not measure lock
     - Lock is the intended order held to the end with every spacing
       settled within 0.05 LSB.
     - Unit tests of the lock measure (1.55 LSB spacing locks; 0.1 LSB a
       period drift does not).
   * - C4
     - Tap spacing under mismatch reached 0.554 to 1.512 LSB.
     - Breaks the tap spacing rows
     - Duty cycle at the decision level, main devices at 0.15 um in two
       fingers.
     - tap spacing rows over 8 samples at every corner on the extracted
       core; ``make ccro-mismatch`` (32 samples at typical).
   * - C5
     - The clean-clone CI took 62 minutes.
     - Budget
     - T, τc and τ read from the whole run, first conversion after the
       mask, idle sampler load in the ccro bench, xtrtol of 7, KLU.
     - The CPU table of the README: the whole clean-clone ``.ci/run``
       took 18.1 minutes and 129 CPU minutes, tdc runs 11 to 15 minutes,
       ccro runs about 36 s; sampler runs of 45 to 146 s still miss their
       60 s budget.
   * - C6
     - Bench decks named a kit path of one machine.
     - Portability
     - No model line in a committed deck.
     - ``tests/test_decks.py`` over every committed deck.

5. Findings of the review of the drawn release
==============================================

The review of the release with the drawn core, the model and the logic
found seven faults, D1 to D7. D2, D4 and D7 are covered by the next
release, which judges coherence in the bank's own frame and buys back
period margin at the slow corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sense nets crossed at 0.60 V at both slow corners, where the
       lv nmos threshold is about 0.50 V at −40 °C, so the StrongARM's
       input pair had under 0.1 V of overdrive and its cross-coupled pairs
       regenerated in weak inversion. The latch's rise-minus-fall spread
       was 7.8 to 10.6 ps rms at slow_cold against 1.9 to 2.3 ps at
       typical, and dnl was 0.746 LSB at slow_hot and 1.113 LSB at
       slow_cold.
     - Breaks the dnl row at two corners
     - The half gates' win-side pmos is always on and pulls against the
       stack while the window is open, which raises the crossing to 0.71 to
       0.91 V, about 0.25 V above threshold at slow_cold, and the tap
       latches' input pair is 2.0 µm ("ridtdc design failures", entries 39
       to 42).
     - dnl and sampler_shift rows at every corner with mismatch; sense
       crossing and latch spread printed by the model and sampler benches;
       ``make tdc-mismatch`` (README, section 2.1).
   * - D2
     - The counter-delay margin rows measured the count bits at mid-rail,
       while a counter sampler sees a change up to 3.6 LSB later, so the
       rows and the trim search placed the coherent window 2 LSB apart.
     - Risks 30 LSB errors at slow_cold, and breaks the one-code rule
     - Margins measured where coherence is decided, in the bank's own
       frame.
     - Next release (*pending*: trim_committed).
   * - D3
     - The model fixed the node behind each word bit and drove its latches
       with ideal ramps, so an exchange of two word outputs in the bank
       changed no model figure.
     - The model rows could not see a bank wiring slip
     - The model bench runs both bank halves on the ring and strobes them
       15 times over a period. The words give the map from taps to word
       bits and bracket every decision, the model builds its words through
       that map, and each half's instants are moved to the bank's brackets.
     - Rows decision_instants and code_errors at every corner over four
       samples, bank_map at typical, and the planted word slip
       (``tests/faults/bank_word_slip.patch``) on the bank_map row.
   * - D4
     - The LSB at slow_hot was 22.99 ps against 24, with the bank's wiring
       still an estimate of 4 fF a node for a fan-out that is now three
       comparator sites a half and a tap buffer.
     - Risks the lsb row once the bank is drawn
     - Revised wiring estimate and period margin bought back in the core.
     - Next release.
   * - D5
     - τ on vdda had no bound against the ring and counter on vddo.
     - Breaks the intervals row
     - One supply for vddo, vdda and vddd.
     - "ridtdc time-to-digital converter datasheet", section 3. No bench
       splits the supplies.
   * - D6
     - The clean-clone CI took 52.3 minutes against 35. A model run took
       3.2 minutes and the dnl row runs it 16 times, and the planted
       extra-gate fault reran all 16.
     - Budget
     - A sampler search that places its strobes from the sense-net
       crossing, the model's faults aimed at a one-run row, and the
       planted extra gate off the dnl row, and the long single runs
       listed first among the project's own rows. The clean-clone run
       still took 39.3 minutes (commit acdd854); a model bench run stays at
       5.0 to 7.2 minutes, all but about 20 s of it in block runs.
     - The clean-clone ``.ci/run`` and its CPU table (README, section 4)
       (*pending*: ci_time).
   * - D7
     - signoff extracts the core at nominal wiring capacitance at every
       corner; the kit's maximum style gives 23.76 ps at slow_hot against
       23.01 ps.
     - Optimistic slow-corner figures on the row with the least margin
     - Core extracted with the kit's maximum and minimum styles.
     - Next release (*pending*: crossings_run).
