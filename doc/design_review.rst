Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and who worked concrete
failing cases through it. A second review of the plan brought five more cases (S1 to S5). Each row below
gives the failing case, its severity, the fix and the test or run that covers it. A row whose cover is
"not covered yet" has its part on the sign-off's pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - DR1
     - high
     - All twelve demux flops on one phase while the six slicers change at four phases 62.5 ps apart: with
       25 ps setup and hold the keep-outs cover the whole 250 ps, so no sampling phase is legal.
     - First rank captures each slicer half a WCK after its own clock, with a resolving stage on the edge
       path, then 1:2 onto ``ck2``. ``clkbuf`` gives the demux four phases.
     - The sign-off bench ``demux``: the clock path, slicers and demux with seed-1 mismatch through all 64 codes at
       every corner and both wire loads, every flop timed on the interpolator's own clocks (rows ``demux_setup``,
       ``demux_hold``, ``ck2_lost_cycles`` and their wire-2 rows, ``tests/test_demux_sweep.py``).
       ``bench/characterise/demux_bench.py`` in ``make margins``: six transistor slicers with seed-1 mismatch and
       the demux at every corner and both wire loads, edge inputs of 0.1 mV on each edge slicer's own trip,
       every flop's setup and hold slack and the outputs against the slicers' own decisions bit for bit. On
       commit 2163240 every flop kept 10.8 ps or more beyond its 25 ps and no bit differed (``doc/demux_bench.md``).
       ``tests/test_demux_bench.py`` covers the slack, the comparison at a latency and the record. The lane's
       error rows.
   * - DR2
     - high
     - A binary code decoded inside the interpolator toggles six bits at 31 to 32 and 63 to 0; skew shows a
       wrong code for picoseconds and can make a runt ``ckd`` edge that clocks the code register itself.
     - The logic decodes the code into a registered ``sel[31:0]`` bus (16 units, 2-bit Gray), so exactly
       one wire toggles a step.
     - ``phase_loop_tb`` walks all 64 codes and the wrap both ways and checks one ``sel`` wire a step. The
       lane counts every edge of ``ckd``, ``ckdb``, ``cke`` and ``ckeb`` and fails on a missing or extra one
       (``pi_edge_faults``). The sign-off ``pi`` bench counts every edge of the four clocks over all 64 codes and the
       wrap at every corner with seed-1 mismatch (none missing or extra in CI's run of 02b2e47).
   * - DR3
     - high
     - ``vref`` and the thresholds were fixed fractions of VDDQ while the pad levels are VDDQ minus fixed
       steps moved by the termination's spread: ``vref`` sits 21 mV off the true mid level at ``ss_hot``.
     - ``references`` is a fine-tapped ladder with ``vref_code`` (64 steps of about 1.1 mV) and ``scale``
       (16 steps), both trained.
     - ``bench/characterise/references_bench.py`` in ``make margins`` at every corner and both wire loads
       (``vref`` against code, tap spacing against ``scale``, ``vref`` at the code nearest the pad's mid level
       through the channel's DC path and the spread termination, within 0.51 mV in the sweep of ``make margins`` of 2026-12-22).
       ``lane_errors_wire2`` is met at every corner on the codes that training found on the model, with seed-1
       mismatch (CI's run of ed822f2: ``vref`` within 1.8 mV of the pad's mid level at every point).
   * - DR4
     - medium
     - ``zero`` shorted the replica's outputs, so the replica's own offset never entered calibration.
     - ``zero`` ties the replica's inputs to ``vref`` and leaves its outputs live.
     - Built in ``references``. The model bench measures the replica's offset with ``zero`` set and seed-1
       mismatch (``zero_threshold_mv``), and calibration on the model trims it with the slicers' and the CTLE's.
       The lane bench measures each slicer's own threshold on transistors with its trained trim and seed-1
       mismatch at every point (CI's run of ed822f2).
   * - DR5
     - high
     - The lane ran with trims found on slicer-alone draws, missing the CTLE's offset, and its devices drew
       other mismatch than the block decks.
     - A device's draw depends only on the seed and its instance path; the lane bench measures its own
       front-end table.
     - ``bench/lib/mismatch.py`` draws every device from the seed and its full instance path
       (``tests/test_mismatch.py``), and the model bench's decks name the lane's blocks as the lane does, so a
       device has the same draw in each of them. The lane deck runs with the same draws on the codes found on
       its own tables at every point (CI's run of ed822f2).
   * - DR6
     - high
     - Two words of loop latency let the code wander three codes at rest and gave 17 to 21 ps of peak
       sampling error at the jitter-tolerance points.
     - Latency at most 1.5 word clocks (votes counted in the 2 GHz domain, ``sel`` registered straight to
       the interpolator).
     - ``phase_loop_tb`` measures 0.75 word clocks from the ``ck2`` edge that takes a word's last bits to
       the ``sel`` update. The model's loop error and the jitter-tolerance rows: not covered yet.
   * - DR7
     - high
     - Lock after four reversals in 16 updates is reached by noise; random votes declared lock in 94 % of
       starts.
     - Lock when the code spans at most 6 codes over 32 updates with two reversals, provisional until pair
       alignment succeeds.
     - The logic's bench around the model (``rtl``): ``acquire_all`` trains from each of the 64 start codes
       and ``random_votes`` runs with the edge slicers replaced by random bits, which must end in the
       acquisition time-out without lock or data. The plan's rule failed that case, so the rule changed (see
       the review of the logic's changes below).
   * - DR8
     - high
     - A self-seeding checker fed all -1 symbols seeds PRBS7 with its lock-up state and reports zero errors
       on a dead lane.
     - The checker never seeds from the lock-up state and flags a stuck input; the lane bench compares
       decisions with the symbols sent and prints the checker's count beside its own.
     - ``tests/test_measurements.py`` (an all -1 decision stream against PRBS sent gives errors);
       ``prbs_check_tb`` (all -1, all +1, all-zero and repeated-word streams never seed and raise ``stuck``,
       for PRBS7, 15 and 31); the lane fails when the two counts disagree.
   * - DR9
     - high
     - A 6-bit trim with a 2 mV step covers only 28 to 41 mV at ``ff_cold`` because the pair's gm spreads
       1.5 to 2.2 times over corners, short of the CTLE's and replica's offsets.
     - 7-bit trim, code 64 as zero, step about 1.3 mV, thermometer MSBs.
     - The slicer's block bench prints step and range at every corner and both wire loads, and the ``offset``
       bench the trim's steps and reach with seeds 1 to 8, both in ``make margins`` (margin table of the
       datasheet, the sweep of ``make margins`` of 2026-12-22). Both miss their budgets (pending ``slicer_budgets``, ``offset_trimmed``).
   * - DR10
     - medium
     - Squared phases into the mixer give 7 to 10 ps steps, and unit mismatch adds 1.6 ps.
     - Slew-limited, near-triangular phases from ``wck_rx``.
     - ``bench/characterise/pi_sweep.py`` at tt without mismatch (datasheet). The sign-off ``pi`` bench with seed-1
       mismatch at every corner: largest step 6.37 to 9.05 ps against 6 ps (CI's run of 02b2e47), not met. With
       wire loads doubled 6.42 to 8.53 ps, and the bench stops at ss_hot on its settling check (the sweep of ``make margins`` of 2026-12-22, pending
       ``pi_bench_ss_hot_wire2``).
   * - DR11
     - medium
     - The CI budget was low by 1.7 times; a 200-bit deck cannot hold 86 checked symbols after latency and
       seeding.
     - 12-word lane decks, faults aimed at single-corner rows, every bench logs its CPU time.
     - The lane prints ``symbols_checked`` (168 to 172 at every point) and ``cpu_seconds`` (806 to 891 s a
       point); a whole CI run took 29 minutes on 8 cores (datasheet).
   * - S1
     - high
     - The demux's extra edge stage delays edge bits by two symbols, so the phase detector pairs each
       symbol with the edge sample of an older boundary and votes at random, while every row still passes.
     - The data path is delayed equally in the demux, and every ``q`` bit is defined by its symbol or
       boundary.
     - The lane checks every edge bit against the sign of the CTLE output at its own sampling instant (rows
       ``edge_bits_tt`` and ``edge_checks_tt``). On the typical lane's own waveforms, the same bits shifted by
       two boundaries give 81 faults in 144.
   * - S2
     - high
     - Replica taps at ``vref`` +- ``scale`` x 87.5 mV are 175 mV apart, so the thresholds come out at the
       +1 level itself rather than the eye centre.
     - Taps at ``vref`` +- ``scale`` x 43.75 mV.
     - ``bench/parts/references_dc.sp``; rows ``threshold_upper_tt`` and ``threshold_lower_tt`` hold each
       threshold within 3 mV of its eye centre in the lane. On trained codes the worse upper and lower slicers
       sit -23.9 and +26.2 mV off at tt (CI's run of ed822f2), because of M1, so both stay pending.
   * - S3
     - high
     - ``rstn`` holds the demux divider, so ``ck2`` stops during reset; synchronous resets then never see
       a clock, and a power-up ``sel`` with cancelling phases keeps ``ckd`` dead.
     - Every flop of the logic resets asynchronously, ``sel`` to a legal code, with the release
       synchronised.
     - ``deser_tb`` and ``phase_loop_tb`` reset with ``ck2`` stopped. ``tb/rx_reset_tb.sv`` resets the whole
       ``rx_logic`` in Icarus with ``ck2`` stopped and counts every unknown output bit, the read port at
       every address included (row ``rtl_reset_unknowns``).
   * - S4
     - high
     - An override from code 0 to 32 moves all 16 units at once, toggling 32 wires and corrupting the clock
       that runs the logic.
     - An override is a target, reached one code a word along the shorter way round.
     - ``phase_loop_tb`` checks the override walk and at most one ``sel`` wire a word.
   * - S5
     - medium
     - ``vref`` training needs the far end at the mid level and acquisition needs PRBS, with no handshake,
       so acquisition can time out on a good link.
     - Before each step the sequencer shows the wanted pattern in status and waits for a register write.
     - Case ``handshake`` of the logic's bench: ``go`` is written 5000 words after each wait begins and the
       far end changes its pattern 20 words after the write; no state change or flag while waiting, and
       training reaches data with ``vref`` within 2 mV of the pad's middle level. ``train_seq_tb`` checks
       that the time-outs count from the write.

Review of the changes made while building
-----------------------------------------

The first transistor lane changed the plan in seven places: resistor tails in the CTLE, resistive summing DACs
in the threshold generator, equal latency through the demux, asynchronous reset with a search step and a
target-stepping override in the logic, a resistor trim in the slicer, the clock path's circuits and the lane
bench's start-up. A reviewer who had no part in them worked failing cases through the changed plan, partly by
arithmetic and partly with block simulations at the corners. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R1
     - high
     - The upper and lower thresholds are always +-(vthp - vthn), but the resistor-tail CTLE's two eyes differ
       (level spacings 139.5 and 202.2 mV at ``ff_hot``), and the slicers' trip point moves with the output
       common mode, which follows the level. At ``ff_hot`` the best single ``scale`` leaves each threshold
       about 22 mV from its eye centre, against 3 mV. Calibration at equal common mode sees neither effect.
     - Restore the CTLE's linearity to the 10 % budget, or give the upper and lower slicers their own
       threshold codes set by their own scans, trained at the operating common mode.
     - Rows ``threshold_upper_tt`` and ``threshold_lower_tt`` at tt; the lower row and ``ctle_linearity``
       stand on the pending list. Not covered at the other corners yet.
   * - R2
     - high
     - The slicer's input pairs are 4 fins, so sigma is 13 mV a device and about 26 mV input-referred; with
       the CTLE and replica about 27 mV in the lane. Against a +-60 mV range about 4 % of draws rail, and at
       least one of 48 offset draws does so in 86 % of seed sets.
     - Larger input pairs, or a wider trim range at a step still at most 2 mV.
     - The ``offset`` bench at every corner (CI's run of 02b2e47): sigma 36.9 to 39.7 mV over 48 draws and a worst
       residual of 28.0 to 50.1 mV against 8 mV, not met. A redesign with 16-fin pairs and a gm-tracking trim (not in
       the design) showed that the 6-fin latch pair is the largest term, 24.8 of 29.3 mV sigma at tt, so larger
       input pairs alone cannot meet the budget, and its kickback rose to 27 to 50 mV (Design failures, Slicer).
   * - R3
     - high
     - The interpolator's largest step is 6.10 ps at ``ff_hot`` without mismatch, already over the 6 ps limit,
       and its 1-fin units add mismatch.
     - Less nonlinearity at ``ff_hot`` and unit devices sized for the mismatch share.
     - ``bench/characterise/pi_sweep.py`` shows it without mismatch. With seed-1 mismatch hand runs of ``bench/benches/pi.py``
       miss 6 ps at every corner (6.37 to 9.05 ps). A pass-gate redesign, started from a supply ramp, met 4.97
       to 5.34 ps where it could be measured, but its duty-cycle error broke the lock rule at tt or the edge
       bits at ss_hot, so it is not in the design (Design failures, Clock path). The sign-off ``pi`` bench in CI's run of
       02b2e47 gives the same 6.37 to 9.05 ps.
   * - R4
     - medium
     - The -16.2 ps duty-cycle error at ``ss_cold`` puts even and odd samples 8.1 ps either side of their eye
       centres when the votes balance, against a 4 ps share. The acquisition stand-in assumes ``ckdb`` at
       exactly 125 ps, so it cannot show this.
     - Duty-cycle correction after the squarer; separate ``ckd`` and ``ckdb`` tables in the model.
     - Not covered yet (pending ``pi_duty_cycle``).
   * - R5
     - medium
     - The search step is gated only by hold and override. Between read bursts the pad idles at VDDQ, no vote
       comes, and the code walks one step every 16 words: 0.97 UI after 1 us.
     - Allow the search only during acquisition; hold the loop in data mode when a word has no outer
       transition.
     - ``phase_loop_tb`` (no search step in 200 vote-free words with ``search_en`` low) and case ``idle``
       of the logic's bench (500 words of an idle bus in data mode leave the code where it was).
   * - R6
     - medium
     - The vref node settles with a 12.7 ns time constant at ``ss_hot``, so a sequencer stepping one code a
       word runs about six codes ahead of vref.
     - Wait at least 12 words a vref step and 30 after the first jump; give the model the vref pole.
     - ``train_seq`` waits 30 words before the first vref count and 12 after each step, and the model lags
       ``vref`` and the thresholds with the references' time constant (cases ``train_tt`` and ``handshake``).
       The model bench measures the time constant at its own corner, which CI runs at tt only; the ss_hot
       figure waits for ``make model-corners``.
   * - R7
     - medium
     - The typical lane rows are met with design-default codes and no mismatch, while the specification's
       lane uses the codes the logic found on the model, with seed-1 mismatch.
     - Run the lane with trained codes and mismatch.
     - Built: every lane point trains on the model and runs with seed-1 mismatch, and every lane row is met
       (CI's run of ed822f2).
   * - R8
     - low
     - The checker seeds from one 24-bit word, which cannot seed PRBS31; the lane bench compares the checker's
       count with its own only as zero against nonzero.
     - Seed PRBS31 over two words; compare the counts over the symbols both checked.
     - ``prbs_check_tb`` seeds PRBS15 and PRBS31 over two words at four symbol offsets and four seeds each.
       The lane still compares the two counts as zero against nonzero; the count comparison comes with the
       trained lane.
   * - R9
     - low
     - The CTLE's peaking at tt is 7.45 dB, 0.05 dB inside the 7.5 dB limit.
     - Centre it at 7.0 dB.
     - Row ``ctle_peaking`` through the model bench, which drives the CTLE as the lane does (the channel's
       40 ohm into the termination) with the six slicers as its load. There it read 7.93 dB at tt, so the
       degeneration capacitor went from 240 to 150 fF. The fault ``ctle_cdeg_decade`` (capacitor a decade
       off) must fail the row.

The reviewer found these sound: the ``sel`` decode and override walk (one wire a step, the wrap included), the
asynchronous reset without ``ck2``, the sign of the votes and the carry of the last boundary into the next
``ck2`` cycle, the PRBS7 checker's seeding rules, the loop latency through demux and logic (about 1.3 word
clocks), the demux slack with a behavioural slicer, and the ranges of ``vref`` and ``scale``.

Review of the first transistor lane
-----------------------------------

The first lane was read as a whole at a design review: every block netlist, the lane deck, the measuring script,
the sign-off configuration, and the waveforms of a whole CI run at the typical corner. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - L1
     - high
     - The eye height is taken at the phase that maximises the smaller eye (198 ps after launch at tt), while
       the loop centres the data clocks on the eye's width, 30 ps later, where the smaller opening is 122 mV
       against 162 mV. A loop settled 40 ps off would pass every row.
     - The lane and the model print the smaller opening at the loop's own data sampling phase and that
       phase's distance from the middle of the eye's width.
     - The lane bench prints ``loop_opening_mv`` and ``loop_phase_error_ps`` at every point: 87.8 to 154.4 mV,
       and -19.8 to +15.9 ps from the middle of the open span (CI's run of ed822f2). ``tests/test_measurements.py`` covers
       ``eye_middle`` and ``openings_at_instants`` with asymmetric eyes in both orders. The lane also prints the
       model's own loop phase and its opening there (``model_loop_opening_mv``), and ``doc/margin_scan.png``
       draws the smaller opening against sampling phase, transistors beside the model, at both wire loads of the
       corner where it is smallest at the loop's phase (ff_hot, 82.4 mV, in the sweep of ``make margins`` of 2026-12-22; ``tests/test_margin_scan.py``).
   * - L2
     - high
     - A loop whose votes or interpolator run the wrong way walks about a code a word; in a 12-word deck that
       is 39 ps, inside the half-width, so no symbol fails.
     - The model's loop uses the interpolator's measured code-to-delay table; the lane prints the code every
       word and its largest distance from the start.
     - The model takes the sampling instants from the measured interpolator table (``pi.txt``), and the logic
       fault ``votes_swapped`` (early and late swapped) fails ``rtl_failures``. The lane bench prints
       ``code_excursion``, -4 to +2 codes at the eight points (CI's run of ed822f2), and the model bench the code's span over
       2000 words at rest (``rest_code_span``).
   * - L3
     - medium
     - Nothing shows which block draws what; the four ramp capacitors of ``wck_rx`` alone may take 1.6 mW.
     - Each block on its own supply source in the lane deck, energy tabulated by block.
     - The lane deck meters every block on a 0 V source of its own and fails when the blocks miss the supplies
       by 1 % (``tests/test_lane_deck.py``). ``wck_rx`` takes 0.083 to 0.142 pJ/bit of the 0.142 to 0.264
       pJ/bit (CI's run of ed822f2, datasheet, The lane). The margin table gives every block's energy against
       its share of the budget at every corner and both wire loads (the sweep of ``make margins`` of 2026-12-22); ``wck_rx`` misses its share at
       both fast corners (pending ``wck_rx_energy``).
   * - L4
     - medium
     - The lane deck spends its CPU in device evaluation (about 1300 BSIM-CMG devices, 70 % of them in the
       interpolator and the demux), so options gain little.
     - Fewer devices for the same function where the design allows, never a weaker row.
     - Not covered yet (pending ``lane_cpu``).
   * - L5
     - medium
     - Superposition of the pulse alone reads the eye about 16 % high (188 mV against 162 mV at tt), because
       the CTLE's level-dependent gain costs more than the channel's ISI.
     - The model maps each sample through the CTLE's measured DC level curve after superposition.
     - Built in the model (``ctle_dc.txt``), whose tables the model bench now measures at its own corner. On
       the lane's own pattern and codes the model's eye lies within -4.2 to +9.4 % of the transistors' at seven
       points but 25.6 % high at ff_hot with wire loads doubled (CI's run of ed822f2), where the curve compresses the outer
       levels twice; pending ``model_eye_agreement``.
   * - L6
     - low
     - One measuring script holding every bench would pass 2000 lines, with each bench reaching into the
       others' helpers.
     - ``measure.py`` reads the corner and dispatches; each bench is its own module, shared parts in one.
     - ``bench/`` is split by role: ``measure.py`` reads the corner and dispatches to one module a sign-off
       bench in ``bench/benches/``, which draw on the measuring library in ``bench/lib/`` (simulator runner,
       measurements, tables, mismatch, jitter-tolerance search) and never on each other (V14).

Review of the logic's changes to the plan
-----------------------------------------

Building the logic changed the plan's lock rule (windows of 256 words, no search step inside one), started
calibration 30 words after ``park`` and ``zero``, held the loop during the ``scale`` scan, fixed the handshake's
details, the checker's seeding and the register map, and added a manual mode for the transistor deck. A reviewer with
no part in these worked failing cases through them, by arithmetic and with its own runs of the closed-loop bench on
modified copies of the demonstration tables. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - T1
     - high
     - A loop tracking sinusoidal jitter during acquisition never meets the span rule: with 0.07 UIpp or more at
       2 MHz (0.3 UIpp at 10 MHz) every 256-word window fails and training ends in the acquisition time-out,
       while the same loop, trained clean, runs 1 UIpp at 2 MHz without error. No window length passes both
       this and random votes, since raw span grows with tracked jitter as it does with a random walk.
     - Judge lock on a property a random walk lacks, such as the share of steps that reverse.
     - Not covered yet (pending ``lock_rule_jitter``). Training is specified on a quiet link, and the
       jitter-tolerance search starts from a trained loop.
   * - T2
     - medium
     - The lock window sat in CTRL beside the pulse bits, so a plain write of start or go set the 32-word window,
       at which random votes reached data in 12 of 12 seeds; thresholds of 4 to 15 also let them through.
     - The window moved to the LOOP register. The rule is sized for the reset settings (threshold 2, 256 words).
     - Case ``random_votes`` at the reset settings. Other settings are not covered and stand as a limit in the
       datasheet's training section.
   * - T3
     - high
     - A far end idling at its top level until the request reaches it drove ``vref_code`` up on saturated counts;
       the first count on the middle level reversed and stopped the search up to 19 mV off with no flag.
     - The search stops on its second reversal (or an even split).
     - Case ``handshake``: the far end idles high and answers each go 100 words late; ``vref`` must end within
       2 mV of the pad's middle level. ``train_seq_tb`` covers the approach from above and below.
   * - T4
     - medium
     - Acquisition and alignment run at the reset ``scale`` (9). On a channel whose +1 level lies below that
       threshold no outer transition is seen, no vote comes, and acquisition times out.
     - Step ``scale`` coarsely when acquisition sees no vote, or scan it on outer-level counts first.
     - Not covered yet (pending ``scale_before_acquisition``). The transistor lane decided every symbol at
       ``scale`` 9 at all eight points of the CI run of commit 07251ac.
   * - T5
     - high
     - The transistor deck runs on the reset values of the registers (trims 64, ``vref_code`` 32, ``scale`` 9),
       not on the codes found on the model.
     - Drive the deck's trims, ``vref_code``, ``scale`` and start code from training on the model.
     - Built: the lane bench trains on its own tables and drives the deck from the codes found (CI's run of ed822f2).
   * - T6
     - medium
     - Both edge slicers beyond the trim range: training went on, declared lock and reached data on a loop that
       could not track (81 symbol errors in 14400 with 0.5 UIpp at 2 MHz).
     - An edge slicer's ``cal_fail`` ends training in FAIL with its own flag.
     - Case ``edge_stuck``.
   * - T7
     - low
     - The bench's check of acquisition from all start codes took the distance to the lock code modulo 64 on
       codes already reduced modulo 32, so 31 and 0 read as 31 apart.
     - Distance taken modulo 32.
     - Case ``acquire_all`` passes on both the typical and the demonstration tables.
   * - T8
     - low
     - A go written during calibration was dropped without a trace, and training waited in WAIT_MID for good.
     - Still dropped, and flagged.
     - Case ``handshake`` writes one go during calibration and expects that flag alone.
   * - T9
     - low
     - Clearing ``manual`` left the lane in data on the reset values of the trims and references.
     - Leaving manual mode goes to IDLE.
     - Case ``manual``.

The reviewer found these sound: a locked loop with 12 to 42 ps of data-dependent spread in the edge crossings, or 2
to 8 ps rms random jitter, meets the rule in its first window; random votes never met it in 16 seeds of 16 windows at
the reset settings; ``go`` to data took 770 to 1026 words against the 4096-word acquisition time-out; the calibration
wait leaves about 1 mV of a 120 mV threshold step; the checker never seeded at the wrong pair phase over every start
position of PRBS7 and PRBS15; the reset test with the clock stopped; and the loop latency of about 2.6 ns against
the 3 ns bound.

Review of the model bench
-------------------------

The model bench reads the plan's Model section with choices of its own: nominal trim shape plus each lane
slicer's offset at code 64, the replica's offset through ``zero_threshold_mv``, the Q allowance as the only random
jitter, the loop's error against its own mean phase at rest, the search's ramps, chirps and narrowing, and the long
run's placement. A reviewer with no part in the bench worked failing cases through these choices, with its own
seed-1 tables at tt (made by the bench's own functions) and its own runs of the model testbench on copies. Its
findings follow; none is covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - M1
     - high
     - A slicer's offset changes once its references sit at the working thresholds. With seed-1 mismatch at code
       64, the upper slicers tripped -6.7 to +11.1 mV and one -18.7 mV away from the model's prediction, the lower
       ones up to +15.3 mV, against +0.6 mV for nominal slicers. Calibration runs with the thresholds at zero and
       cannot see this, and neither can the offset row as the plan defines its bench.
     - Measure each lane slicer's trip with its references at the working thresholds (two or three ``scale``
       codes, edge slicers with both references at ``vthp``) and apply it in the model while ``zero`` is clear;
       decide in the design how calibration covers it.
     - The lane bench measures each slicer's trip with its trained trim and its references at their lane levels at
       every point and prints it against its own eye's centre (CI's run of ed822f2: up to 43 mV at ss_hot). The
       model does not apply it yet (pending ``slicer_offset_at_threshold``).
   * - M2
     - medium
     - Each slicer's own mismatch enters only at code 64; at codes 18 and 100 the real trips differ from the
       table's shape plus that offset by up to 5.8 and 4.1 mV.
     - Measure each slicer at three codes and fit its own gain and offset.
     - Not covered yet (pending ``model_trim_table``).
   * - M3
     - medium
     - The long run gates nothing: its error count is printed but no check fails on it (3 errors at 3.0 UIpp
       still gave a clean verdict). At 1 UIpp the 27-boundary run moves the loop little (14.8 against 13.6 ps at
       rest), the eight placements repeat three cases, and the loop steps almost every word, so "words after a
       step" is always 0. The jitter jobs run PRBS31, whose longest run of 77 boundaries fails from 2.48 UIpp at
       2 MHz, though at 1.6e-10 a bit it is rarer than 1e-9.
     - Check the long run's errors, run it at the narrowed tolerance, use PRBS31's longest run that is
       likelier than 1e-9 a bit (about 64 boundaries), and shift each placement.
     - Not covered yet (pending ``model_long_run``).
   * - M4
     - medium
     - The tolerance depends on the pattern's seed and the bisection's path: over eight PRBS31 seeds 2.51 to 2.73
       UIpp at 2 MHz and 0.352 to 0.424 UIpp at 100 MHz, and trials near the edge pass and fail out of order. The
       row points are printed but not gated.
     - Narrow over several seeds and report the smallest; report the largest amplitude below which every trial
       held; fail the bench when a row point fails; add a period to each trial.
     - Not covered yet (pending ``jtol_seeds``). Both rows hold over all eight seeds with margin.
   * - M5
     - medium
     - The tables took 1447 CPU s at tt, 1175 of them in the interpolator sweep, against 8 CPU minutes planned for
       the whole bench.
     - Fewer devices in the interpolator (as L4 asks), or a shorter sweep.
     - Wall time only: the table's sweep now runs in eight parts of eight codes beside the other table decks, and
       agrees with the single sweep within 0.03 ps at tt (hand run of ``bench/lib/tables.py``, no mismatch). The CPU
       is not covered yet (pending ``lane_cpu``).
   * - M6
     - low
     - Measuring each data clock from its own mean hides the static lock offset (the instants rest 2.7 and 4.1 ps
       after the static eye's centre) and the even and odd spacing (``ckdb - ckd`` runs 121.1 to 128.9 ps); the
       budget's duty term reads only ``cke - ckd``.
     - Report the instants against the static eye's centre and take the duty term from all three spacings.
     - Not covered yet (with L1).
   * - M7
     - low
     - The budget never flags a term over its allowance (the loop's 14 ps at rest against 6 ps), has no term at
       100 MHz, adds allowances rather than measurements, and counts the replica's offset with ``zero`` set
       (4.1 mV) as trim residual.
     - Flag terms over budget, add the 100 MHz term, and separate the replica's offset.
     - Not covered yet (pending ``loop_rest_error``).
   * - M8
     - low
     - The trip after a 1 is 3.3 to 3.9 mV above the trip after a 0; the table keeps the mean.
     - Keep both and use the previous decision.
     - Not covered yet (pending ``slicer_decision_memory``).
   * - M9
     - low
     - The peaking row passes while the peak's frequency and the DC gain are only printed. On the intermediate
       design the reviewer ran (150 fF), the peak sat at 5.93 GHz.
     - Print them against the plan's figures.
     - The model bench prints ``ctle_peak_ghz`` and ``ctle_dc_gain_db``; no limit is held. The landed design
       (1100 ohm, 270 fF) peaks at 4.5 GHz.

The reviewer found these sound: every one of the lane's 1298 devices draws the same value in all nine table decks
and in the lane's own transform; calibration cancels the CTLE's and the replica's offsets as the model sees them;
the Q allowance sits on the jittered launch times as the specification reads it, and one 2500-word window covers
the pattern's ISI; the long run is really sent, within 8 symbols of the jitter's zero crossing, with alternating
slopes; training reaches data, and running the bench at tt alone matches its rows.

Review of the proposed slicer change
------------------------------------

To meet the offset budget (R2) we proposed replacing the StrongARM with a double-tail comparator: 16-fin input and
threshold pairs in a first stage that integrates on two precharged nodes, a second stage with its own tail and
latch, and a trim DAC of switched copies of the input device so that the step follows the pair's gm. The budget
would then count the second stage divided by the first stage's gain (taken as at least 4), giving about 13.7 mV
of slicer sigma and 21 to 24 mV with the CTLE and the replica. A reviewer who had no part in the proposal worked
it by hand from the specification, the plan, the kit's model card and the datasheet's figures, with no
simulation. Its gains and overdrives are stated assumptions. The change is not built. Rows C1 to C5 block it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - C1
     - high
     - Code 64 is zero, so one side has only 63 steps. 4 sigma of 23.4 mV is 93.6 mV, while 63 steps of
       1.47 mV give 92.6 mV. A step window of 1.4 to 2.0 mV gives 88.2 mV at its low end, so the step and the
       range can hold together only with a corner spread of at most 1.35.
     - State the rule as 63 times the smallest step against 4 sigma at every corner, with sigma recomputed after
       C2 to C5.
     - Not covered yet: the ``offset`` bench prints each corner's smallest and largest single step and both
       one-sided ranges.
   * - C2
     - high
     - The DAC's own mismatch was taken as 2 mV with no derivation. Fins switched beside a 16-fin pair each carry
       26 mV, about 1.6 mV at the input, and a range of 94 mV needs tens of conducting fins, so the DAC alone
       could reach 13 mV. Fin weights off by about a quarter make single steps over 2 mV, or backward, at the
       thermometer boundaries.
     - Give the DAC's fin count and bias in the plan, count sigma from the conducting fins, and hold the mean
       step and the largest single step apart.
     - Not covered yet: the ``offset`` bench with mismatch on the DAC, every boundary's codes in CI and all 128
       codes in a make target.
   * - C3
     - high
     - Only the second stage's input pair was counted. The latch's NMOS and PMOS pairs also set the trip, and in
       the StrongARM a latch pair reaches the input with a coefficient of 1.35 to 1.65. The first stage's gain
       may fall to about 2.8 at ff, and DAC current on the shared tail lowers it further. Then sigma_total is
       about 25 mV and 4 sigma about 101 mV.
     - Count every second-stage device with a measured coefficient and use the worst corner's gain.
     - A trial double tail, measured that way at tt, ss_cold and ff_hot, gave a first-stage gain of 1.1 to 2.1
       and a latch PMOS term larger than the second stage's input pair (Design failures, Slicer). Not covered
       for a design yet.
   * - C4
     - high
     - The first stage's nodes still swing rail to rail behind 16 fins of gate-drain overlap. Scaled from
       today's 7.5 mV with 4 fins, kickback would be about 30 mV on each input, and about as much on the
       reference lines, which have no limit.
     - Decide whether the 3 mV is per input or differential at the other slicers' instants (the Vertical budget
       reads it as differential, and today's slicer kicks 0.76 mV differentially). If per input, show a swing
       limit (tail cut at the decision, or a cascode) before building.
     - The trial double tail kicked 12 to 32 mV on each input behind 1 kohm (0.6 to 1.2 mV differentially).
       Today's slicer, read differentially at the CTLE output with the real CTLE driving it, in the slicer's
       block bench at every corner and both wire loads (the sweep of ``make margins`` of 2026-12-22, margin table of the datasheet). The reference
       lines are held by ideal sources there, so their kickback is not covered yet.
       Not covered yet: the slicer bench with the CTLE's own output impedance and six slicers, reading each
       input, the difference 62.5 and 125 ps later, and the reference lines.
   * - C5
     - high
     - At the working thresholds each threshold device sits 26 to 34 mV off the common mode. The mismatch
       weights change, and a fixed trim current meets a smaller gm, so the trip moves 4 to 10 mV from where
       calibration at zero left it. A third to a half of lanes would have a data slicer more than 8 mV off.
     - A per-slicer correction found by a trim scan on live data after the ``scale`` scan, kept apart from
       calibration's code, with range left for it.
     - Not covered yet (pending ``slicer_offset_at_threshold``).
   * - C6
     - medium
     - The Vertical budget's terms (8, 2, 3, 3 and 9 mV) leave 5 mV of a 30 mV half-eye, and decision memory and
       the shift at threshold add about 13 mV more.
     - Add both terms and state the eye at which the budget closes.
     - Not covered yet (pending ``slicer_decision_memory``).
   * - C7
     - medium
     - Clock-to-q has 2.6 ps of margin at ss today, the aperture already misses 4 ps, and a second stage needs a
       local clock inverter in series with the decision. Power scaled by fins comes to 50 to 65 uW against 60.
     - Show them before building.
     - The slicer's block bench in ``make margins`` prints clock-to-q with 10 mV and 0.1 mV in, the aperture and
       the power at every corner and both wire loads (the sweep of ``make margins`` of 2026-12-22, margin table of the datasheet). The aperture and,
       at ss_hot with wire loads doubled, the clock-to-q miss (pending ``slicer_budgets``).
   * - C8
     - medium
     - Larger pairs add about 5 fF to each CTLE output and double each slicer's clock load, while the clock
       buffer's rise already reaches 22 ps at ss_cold against 20 ps. The CTLE's peaking must be tuned again.
     - List the blocks the change touches.
     - Not covered yet: the model bench's peaking and the interpolator sweep at ss_cold with the new loads.
   * - C9
     - low
     - The 6.25 mV step at ss_hot is a segment-weight error. The mean step spreads only 1.20 times over corners.
       4 sigma of the earlier redesign is 134 to 140 mV, not 124.
     - Correct the reasons for gm tracking.
     - Not covered yet (with C2).
   * - C10
     - medium
     - Slicers drawn alone never come near the range, and a sigma from 48 draws is known only to within 20 %.
     - Check the range against 4 times 1.21 times the measured sigma, with a front-end offset of the lane's sigma
       added to each draw.
     - Not covered yet: the ``offset`` bench.
   * - C11
     - low
     - Doubling the slicer's devices adds 288 to the lane's 1298, about a fifth more CPU a point.
     - Keep the device count in the proposal.
     - The lane's ``cpu_seconds``.

Review of the logic, the model and the block benches
----------------------------------------------------

The landed project was read again as a whole: the slicer, references, CTLE and clock-path netlists, the logic, the
model and its benches, the sign-off configuration and the pending list, with short decks on the slicer and the
interpolator and trials of the kit's stock flow on the logic. V1 to V8 are answered by revision 2 of the plan
(slicer trim through the threshold pair, an interpolator of rising edges with current-set ramps, the logic's
clocking and host port, threshold training on each eye), which is built after every part of the specification
stands. V9 to V14 are repairs of the benches and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - V1
     - high
     - The slicer's own sigma is about 36 mV (pairs 25.7 mV, the latch's NMOS pair 24.8 mV at the input), the
       worst of 48 draws about 90 mV, while the trim covers -90.9/+71.4 mV at tt and +57.8 mV at ``ff_cold`` with
       steps up to 6.25 mV at ``ss_hot``.
     - Revision 2: trim through the threshold pair, an 8-bit DAC a slicer, range at least +-180 mV and step at
       most 2 mV at every corner.
     - Not covered yet (revision 2). The ``offset`` bench prints today's raw and trimmed offsets and the trim's
       step and range at every corner.
   * - V2
     - high
     - At a 120 mV threshold the four pair devices' weights move from 1.0 to 0.76 to 1.34, so a slicer
       calibrated at zero moves about 7 mV sigma at its working threshold (worst of 32 about 19 mV).
     - Revision 2: each data slicer's code is scanned on PRBS after pair alignment and set to the middle of its
       own error-free range.
     - Not covered yet (revision 2).
   * - V3
     - high
     - The interpolator's units act as comparators on their own ramps, the steps bunch at ff (7.01 ps at
       ``ff_cold`` without mismatch) and ``ckdb`` rides two thresholds, so its duty cycle spreads -30 to +10 ps.
     - Revision 2: four rising-edge cores with rotated inputs, ramps set by a mirrored current, a 17-wire ``sel``.
     - Not covered yet (revision 2). The ``pi`` bench prints today's figures at every corner.
   * - V4
     - high
     - The word clock is a counter bit that its own logic reads, and the stock flow balanced the counter's
       half-adders as clock sinks.
     - Revision 2: a divider register that no logic reads, a generated clock, the multicycle in the constraints.
     - The ``flow`` bench's rows (the word clock generated on ``deser_i.word_clock_buffer/Y`` at 2000 ps, setup
       and hold met at both corners with the multicycle of 2 and 3); ``tb/deser_tb.sv`` checks at every word that
       the word and vote registers load at least two ``ck2`` cycles before the word clock and hold two after it,
       which a copy clocked from the other divider bit fails (155 failures, design session).
   * - V5
     - high
     - Word-clock logic reads ``ck2`` registers and gets half its period; the checker's ripple counts miss by up to
       1.8 ns at the slow corner.
     - Revision 2: words re-registered on the word clock, balanced adder trees, a pipelined vote path.
     - The ``flow`` bench's setup row at the slow corner. A first flow run of the revised logic still missed by
       up to 900 ps, because the platform maps every adder onto its full-adder cell; with adders built from gates
       and the vote count registered in pair sums, every path meets (datasheet, Implementation).
       ``tb/phase_loop_tb.sv`` measures 1500 ps from the capture of a word's last bits to the ``sel`` change.
   * - V6
     - high
     - The register port samples the host on the word clock, whose phase moves with every step, so writes can
       split and reads can tear.
     - Revision 2: a host clock, a synchronised request and acknowledge, toggled pulses, a counter snapshot.
     - Logic case ``host_async`` in the ``rtl`` bench: the host at 1733 ps against the 2000 ps word clock, 600
       accesses spread over every 100 ps of the word, every write landing once (go and restart pulses one word
       each), 298 reads of SYMBOLS never torn, one of them across the carry from 0x0000ffd0 to 0x00010050 (run of
       4fbbdf4); a copy whose snapshot misses SYMBOLS fails it (hand run). The reset test reads every address
       through the port. The flow constrains the crossings (``flow/rx_logic.sdc``).
   * - V7
     - medium
     - The ``scale`` scan holds the loop, so training fails under 2 MHz jitter that data mode holds.
     - Revision 2: scan with the loop live, and a lock rule on reversals and turns that a loop tracking jitter
       meets and random votes do not.
     - Logic cases ``train_jitter_2mhz`` (0.3 UIpp) and ``train_jitter_100mhz`` (0.1 UIpp), each with 1 ps rms random
       jitter, reach data and hold 2048 words without error; ``random_votes`` at three seeds never locks; the bench
       prints the closest windows on each side (``lock_*``). Hand runs reached data up to 1.5 UIpp at 2 MHz.
   * - V8
     - medium
     - The calibration time-out cannot fire, because the successive approximation always ends first.
     - Revision 2: the time-out on a host-clock watchdog of a word heartbeat; the dead word-clock time-out removed.
     - Logic case ``clock_stop_cal`` (as R2-5).
   * - V9
     - high
     - No random jitter reached the sampling instants, so the loop's votes never saw the 1 ps rms, and each
       jitter-tolerance trial ran one PRBS31 seed while seeds alone move the result by more than the search's
       resolution.
     - Seeded 1 ps rms jitter on every sampling instant, data and edge, beside the Q allowance; every trial on
       four PRBS31 seeds, failing if any seed errs; the bench prints what the estimate assumes.
     - ``tests/test_model.py``: a small bench spreads the sampling instants 1 ps rms within 10 % for a fixed seed
       (0.994 ps data, 1.002 ps edge over 16 000 instants, design session), 0 with the jitter off, and 2 ps fails
       the test. ``tests/test_jtol.py``: a trial that errs only on its fourth seed fails. The model bench at tt in
       CI's run of 02b2e47: 2.57 and 0.352 UIpp on four seeds a trial, printed with what they assume.
   * - V10
     - medium
     - The logic's bench ran on tables that today's generator no longer makes, with nothing tying them to
       today's netlists.
     - Tables regenerated, with a fingerprint of the netlists and the generator in every file; the ``rtl`` bench
       refuses tables whose fingerprint differs.
     - ``tests/test_tables.py`` and ``tests/test_rtl.py``: a changed netlist changes the fingerprint and the
       ``rtl`` bench refuses the old tables naming both; a set without the line is refused. ``tests/cases/model_tt``
       was measured again and the ``rtl`` bench passed on it (431 checks, none failed, design session and CI).
   * - V11
     - medium
     - The CTLE fault failed ``ctle_peaking`` only after the model bench's whole table set, about 2000 s.
     - A ``ctle`` bench of its own.
     - The ``ctle`` bench at every corner in CI. In patched copies at tt (design session) the CTLE fault gave
       0.678 dB and the termination fault 20.9 dB, each in about 2 CPU s; CI's fault check on 02b2e47 caught both on
       ``ctle_peaking``, with the logic's fault, in 103 s.
   * - V12
     - medium
     - The model bench ran eight table decks beside signoff's own benches, so the same lane decks took 503 to
       1117 CPU s from one run to another.
     - Every bench runs its decks one after another; signoff schedules the benches.
     - The table decks and the ``offset`` bench's decks run one after another in their bench's process; each
       bench's CPU from CI's whole run of ca4b375 is in the datasheet (lane points 997 to 1130 s). The model's
       interpolator table now takes one sweep of every code and the wrap, 1194 CPU s at tt against 1687 s in eight
       parts from reset (``make model-tables``, design session), with its other tables unchanged to the digit.
   * - V13
     - medium
     - The lane's own count turns an upper-without-lower decision into a 0, and its correlation has no floor.
     - An invalid code counts as an error, the correlation needs a floor and the latency must fall in its range.
     - ``tests/test_measurements.py``: ``test_swapped_slicer_pair_gives_an_error_for_every_zero`` (an upper and a
       lower decision swapped in every slot give one error for every 0 sent), ``test_dead_lane_fails_the_correlation_floor``
       (all -1 and all 0), ``test_stream_with_a_tenth_flipped_fails_the_correlation_floor``,
       ``test_latency_of_the_typical_run_lies_in_its_range`` (lags -8 and -4 pass, -9 and -3 fail) and
       ``test_real_lane_log_decodes_aligns_and_meets_its_latency`` on an excerpt of a lane run's log. The lane bench
       takes the expected latency from its first ``ck2`` cycle and its own pulse peak at every point.
   * - V14
     - low
     - The energy takes the termination from a typed-in 40 ohm, the lane deck and the table decks ran at
       different simulator options, ``bench/`` held an import circle, and the symbol counters saturate.
     - One set of options, ``bench/`` split by role, the termination on its own supply and 32-bit counters.
     - ``tests/test_layout.py`` (no import circle, the library imports no bench). One set of options: reltol 2e-3
       in the sign-off's ``[spice]`` line for every deck, after an interpolator part at tt gave phases within
       0.005 ps of the default for 11 % less CPU (design session). The lane deck now meters every block, the
       termination included, on a 0 V source of its own (``tests/test_lane_deck.py``, and a 3 ns deck at tt with the
       plain and the metered lane side by side in a design session: node voltages within 0.004 mV, the blocks within
       0.00002 % of the supplies, the termination's own source equal to the typed 40 ohm's figure). The 32-bit
       counters are not covered yet (revision 2).

Review of the proposed ``vref`` range
-------------------------------------

The model at every corner found that ``vref`` training stops at ``ff_hot`` on code 63, because the channel's
6.65 ohm of DC resistance lifts the pad's mid level to 0.799 VDDQ, the top of the references' 0.70 to 0.80 VDDQ. We
proposed 0.70 to 0.84 VDDQ in the same 64 steps, with the taps' code legs rescaled so that the thresholds stay at
``vref`` +- ``scale`` x 87.5 mV. A reviewer who had no part in the proposal worked it through on a copy of the
references netlist in its own run folder: the DAC and pad levels at every corner, the front end's offsets over seeds
1 to 16, the replica's headroom, the real ``train_seq`` in Icarus against the measured DAC tables, the lane bench at
``ss_hot`` with wire loads doubled and the model bench at ``ss_hot`` and ``ff_hot`` (seed 1). Rows VR1 to VR3
blocked it as proposed, and what was built is the review's own fix: 0.72 to 0.82 VDDQ, the default at code 19 and
acquisition from ``scale`` 4.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - VR1
     - high
     - The design-default code 32 moves to 0.7715 VDDQ, 21.8 mV above the pad's mid level at ``ss_hot`` (8.2 mV
       today), so the untrained lane's CTLE output sits at -30.1 mV for the mid level. The lane bench at ``ss_hot``
       with wire 2 then finds 3 of 155 edge bits against the output's sign and its thresholds 18.1 and 35.2 mV
       off their eye centres, so ``lane_errors_wire2`` gets no figure there.
     - Keep the default at today's voltage (code 23 of 0.70 to 0.84 VDDQ, or code 19 of 0.72 to 0.82), the logic's
       reset and the bench's default together, or run the lane on trained codes.
     - Built with 0.72 to 0.82 VDDQ: code 19 (0.750 VDDQ) in ``train_seq``, ``regs`` and the benches' default
       together, and the lane now runs on the codes that training found on the model at every point (the lane bench
       in CI). ``tb/train_seq_tb.sv`` checks the reset and reload values, and fails 17 checks against the old ones.
   * - VR2
     - medium
     - Steps of up to 1.557 mV at tt, 1.479 at ss and 1.634 at ff, and a search that ends up to 1.1 steps from its
       target, give 2.32 mV at ``ss_hot`` and 2.17 mV at ``ss_cold`` at the CTLE output, against the 2 mV that the
       vertical budget gives ``vref`` after training. The model at ``ss_hot`` trained to 1.635 mV above the pad
       (2.28 mV at the output).
     - A range of 0.72 to 0.82 VDDQ, which keeps today's step (0.957 to 1.166 mV) and leaves 11.8 mV at
       ``ss_hot`` and 15.0 mV at ``ff_hot``, or a 7-bit DAC.
     - Built. The lane bench's own tables (seed 1, design session) give steps of 1.026 to 1.111 mV at tt and 1.072
       to 1.166 mV at ``ff_hot`` with wire loads doubled, and codes 0 and 63 at 529.9 and 602.4 mV there around a
       pad mid level of 587.5 mV; every lane point prints its trained ``vref`` error.
   * - VR3
     - high
     - The range alone does not make ``ff_hot`` train. With ``vref`` reached (code 45, 0.6 mV from its target), the
       CTLE's levels at the output are -209, -1 and +133 mV, so at the reset ``scale`` 9 the +1 level lies 12 mV
       above the upper threshold, and acquisition and alignment time out (flags 12 after 4412 words).
     - A lower reset ``scale`` (with 4, ``ff_hot`` trained in 1288 words and rested with no error in 32 000
       symbols, ``ss_hot`` unchanged, in a copy of the logic), a coarse ``scale`` choice before alignment, or a
       CTLE whose level spacings agree within their 10 % budget (134 against 208 mV here).
     - Built with the reset ``scale`` at 4. The model bench at ``ff_hot`` trained in 1538 words and rested with no
       error in 32 000 symbols, and at ``ss_hot`` in 1271 words (seed 1, design session, in a copy with only this
       change); the lane bench at ``ff_hot`` with wire loads doubled trained in 1545 words and ran its transistor
       deck with no symbol error (design session). The pending rows ``scale_before_acquisition`` and
       ``ctle_linearity`` still hold the two causes.
   * - VR4
     - low
     - The pad's +1 level is VDDQ and its swing at least 295 mV, so no mid level lies above about 0.80 VDDQ, yet
       the codes up to 0.84 VDDQ set the step, and at 0.84 VDDQ the replica's upper input device is in triode at
       every ``scale`` at ``ff_hot``.
     - A range that ends near 0.82 VDDQ.
     - Built (0.82 VDDQ at code 63). The replica's headroom at the top code was not measured again.

The reviewer found these sound: the wider range covers the pad's mid level at every corner with 24 to 30 mV to
spare; calibration with the CTLE parked and ``zero`` set cancels the CTLE's and the replica's offsets (up to 6.6 and
10.7 mV raw over 16 seeds), so they move the training target by at most 0.26 mV; the DAC stays monotonic with its
time constant unchanged; and the search ends within its time-out at every corner (at most 495 words against 1024).
It did not run the model with the new range at tt, ``ss_cold`` or ``ff_cold``, the lane at other points, the
0.72 to 0.82 range in the model or the lane, or the block benches at the new default.

Review of the trained lane
--------------------------

The trained lane was read again as a whole at a design review: the lane bench and its tables, the model's front end,
the references and the training logic, the sign-off configuration and the pending list, with a whole CI run in a
clean clone and short decks at ``ff_hot`` with wire loads doubled. TL1 to TL5 are answered by revision 3 of the plan
(the model's CTLE as an equation model of its own circuit, and the references' tables at the operating point), TL10
by a settled lane deck. The figures in the last column come from ``signoff sim`` of the lane at all eight points on
commit ecaf6dd (schematic, seed-1 mismatch, trained codes) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - TL1
     - high
     - The model's eye height agreed while its levels did not: at tt its outer levels reached about +-225 mV where
       the transistors' reach +-290 mV, and at ``ff_hot`` with wire loads doubled its eye was 25.6 % too large. A
       static level curve behind a linear filter cannot give the CTLE's level-dependent gain at speed.
     - Revision 3: the CTLE in the model is its own circuit (``model/ctle_model.sv``), five nodes integrated by BDF2
       at 1 ps from the netlist's resistors and capacitors and the devices' DC currents and terminal charges.
     - The lane bench prints both waveforms' eye centres, heights, level edges and outer crossings at each data
       clock's own instants, held by project rows at every point. ``model_eye_agreement`` is met at every point with
       wire loads doubled (0.14 to 0.67 %; it was +25.6 % at ``ff_hot``). Heights are within 1.9 mV, outer edges
       within 2.1 mV and crossings within 0.2 ps at every point. The upper eye's centre misses its 1 mV at three
       points (1.05 to 1.29 mV, pending ``model_centre_upper_wire1`` and ``_wire2``).
   * - TL2
     - high
     - Every front-end table was measured at ``vref_code`` 19, while training puts the lane at codes 12 to 50, and
       the CTLE's curve and the threshold of ``scale`` 7 move with the code.
     - ``vref`` is an input of the model's CTLE equations, and the ``scale`` and zero-threshold tables are taken at
       the code nearest the pad's mid level, which is measured first.
     - ``tests/test_model.py``: the model's operating points against the transistors' DC sweep at codes 0, 32 and 63
       within 2.5 mV (1.6 mV at most, at the top of the pad's swing, on the tt tables), and the output's move between
       codes against the sweep's within 1 mV (0.54 mV). The table comments name the code. A side-by-side run at tt
       and ``ss_hot`` moved the ``scale`` table by +0.6 to +1.3 and -0.5 to -1.0 mV.
   * - TL3
     - high
     - The trained thresholds lean toward zero, 13 to 43 mV from their eyes' centres.
     - Revision 3 first, then the slicer's revision 2, which trains each data threshold on its own eye.
     - ``threshold_upper_tt`` and ``threshold_lower_tt``, still pending (-30.1 and +26.9 mV at tt); the lane prints
       every data slicer's error at every point. The model's centres now sit within 1.3 mV of the transistors', so
       what remains is the slicers' trip at their working thresholds, which revision 2 trains out.
   * - TL4
     - medium
     - The agreement's pending reason quoted figures that no bench prints.
     - The lane bench prints the level edges and eye centres of both waveforms; pending reasons quote printed
       figures only.
     - Read in ``signoff/pending``: every model row's reason names its run and figures printed there.
   * - TL5
     - medium
     - The trained ``vref`` was checked against the model only.
     - The lane prints the trained ``vref`` on transistors minus the pad's mid level measured on transistors at the
       same point.
     - ``vref_at_pad_mid_wire1`` and ``_wire2`` at every point: -0.84 to +1.84 mV.
   * - TL6
     - medium
     - CPU moves with the machine, and the interpolator's sweeps dominate.
     - The references by operating points, the trim search to 0.1 mV, the CTLE's tables from one DC deck in place of
       the pulse-mid and level-curve decks, and the lane's CPU by deck in the datasheet.
     - Side-by-side runs on one machine: the references' decks from 33 to 6 CPU s and the trim deck from 86 to 65 s at
       tt, the tables moving by at most 0.003 mV (``vref``) and 0.1 mV (trim). The model bench's interpolator at every
       fourth code: see the datasheet. The model itself costs more (pending ``model_cpu``).
   * - TL7
     - medium
     - ``pi.sp`` and ``demux.sp`` are written by programs, and the lane bench imports the model bench's runner.
     - With the interpolator's revision 2, hand-written hierarchical netlists.
     - Not covered yet (comes with the interpolator's revision 2).
   * - TL8
     - low
     - ``make lane`` and ``make model`` reported success when the bench failed.
     - Both keep the bench's exit status (the plot is still drawn), and ``make lane``, ``make model`` and ``make test``
       install the Python packages first.
     - Read in the Makefile; ``make model-vs-lane`` draws ``doc/model_vs_lane.png``.
   * - TL9
     - high
     - With a negative zeroed threshold the model's level-order check fired on the lag out of ``zero`` and stopped
       the lane bench before its deck.
     - The check judges the threshold's target.
     - ``tests/test_model.py``: leaving ``zero`` from -20 mV gives no assertion, and a ``scale`` whose threshold is
       negative still gives one.
   * - TL10
     - high
     - The lane deck started with ``uic`` from the nominal lane's point, so ``vref`` drifted over the compared
       symbols (-0.61 mV at ``ss_hot`` with wire loads doubled, -0.97 mV at tt).
     - The deck runs without ``uic``, every node held by ``.ic`` (the front end from its own mismatched operating
       point), so the transient's operating point solves only the devices' internal nodes (Design failures, Lane
       bench).
     - ``vref_drift_wire1`` and ``_wire2`` at every point: -0.02 to -0.09 mV against 0.1 mV.
   * - TL11
     - high
     - With ``ckdb`` 95 ps after ``ckd`` the divider, looping through a retimer on ``ckdb``, lost ``ck2`` cycles.
     - The divider loops on ``ckd`` alone.
     - The ``demux`` bench's rows at both wire loads.

Review of revision 2
--------------------

Revision 2 of the plan (slicer trim through the threshold pair, an interpolator of rising edges, the logic's clocking
and host port, threshold training on each eye) was reviewed before any of it was built. The logic's part is built;
the slicer's and the interpolator's are not yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R2-1
     - high
     - Each data slicer's eye scan runs on the model, whose trips come from a table taken at zero threshold, so the
       codes handed to the lane miss the working-threshold shift (7 mV sigma, 19 mV worst of 32).
     - The lane's front-end table measures each data slicer's trip at its working threshold.
     - Not covered yet (the slicer's revision 2). The lane prints each data slicer's threshold error on
       transistors at every point (pending ``threshold_upper_tt`` and ``threshold_lower_tt``).
   * - R2-2
     - high
     - A pulse-sum model with one gain makes two equal eyes, and at ``ss_cold`` overstates the smaller one by
       15.7 mV.
     - The model maps every sample through the CTLE's measured three-level curve; the CTLE keeps a 10 % spacing
       budget.
     - ``model_eye_agreement`` at every corner with wire loads doubled (the margin table); the spacing budget is
       pending ``ctle_linearity``.
   * - R2-3
     - medium
     - A current DAC from the unspread ``iref`` spreads 1.35 with the resistors alone against a 1.41 window, and
       its 0.2 uA units sit near threshold.
     - A resistor DAC whose steps are ratios of a fixed fraction of VDDQ.
     - Not covered yet (the slicer's revision 2).
   * - R2-4
     - medium
     - Duty-cycle and data-to-edge errors become differences between independent cores, about 4.1 ps at 3 sigma
       with 2-fin units against +-2 ps.
     - Units and squarers sized for matching between cores, quadrature within +-0.5 ps.
     - Not covered yet (the interpolator's revision 2).
   * - R2-5
     - high
     - The word clock is ``ck2`` divided by four, so with no WCK, a dead buffer or ``rstn`` holding the demux every
       word-domain time-out stops, and host accesses wait for good.
     - A watchdog in the host clock's domain on a heartbeat that toggles every word sets a flag, ends calibration
       or training with its time-out flag and releases pending accesses; asynchronous resets in the word domain.
     - Logic cases ``clock_stop_cal`` (``ck2`` stopped in calibration: the time-out and lost-clock flags readable
       within the watchdog's 64 host cycles, FAIL with the flag once ``ck2`` returns) and ``clock_stop_reset``
       (``ck2`` stopped through reset: no unknown output, no access hangs), in the ``rtl`` bench; copies of the
       register port with the abort held at zero or a 400-cycle limit fail ``clock_stop_cal`` (hand runs).

Review of revision 3
--------------------

Revision 3 was reviewed before it was built (rows R3-1 to R3-4, the last three superseded by the equation model),
and the prototypes that changed it added R3-5 and R3-6.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - R3-1
     - high
     - Inner level edges allowed +-5 mV let both edges of an eye move its centre 5 mV, and the threshold-placement
       terms then add to about 7.4 mV against 3 mV.
     - Each eye's centre within +-1 mV and height within +-5 mV at each data clock's own instants, outer edges
       +-10 mV, crossing +-1 ps; the terms in the threshold-placement line.
     - The lane's project rows at every point (figures under TL1). The threshold-placement sum is in the datasheet.
   * - R3-2
     - high
     - (superseded) A transition set at one ``vref`` code misses the lane at the trained code.
     - The equation model takes ``vref`` as an input.
     - Covered by TL2's tests.
   * - R3-3
     - high
     - (superseded) A sum of step responses integrates their residuals.
     - The equation model integrates the circuit.
     - Superseded.
   * - R3-4
     - low
     - (superseded) Six chained response decks cost three times today's pulse decks.
     - One DC deck of the devices.
     - The ``ctle_devices`` deck takes 5 to 10 CPU s a corner (table figures ``cpu_ctle_devices_s``).
   * - R3-5
     - high
     - The lane deck started off its mismatched point.
     - The lane starts from its own mismatched front end.
     - As TL10.
   * - R3-6
     - medium
     - Without the pad switch and the pair's bias-dependent capacitances the model's centres were 5 to 14 mV off.
     - Both are in the equation model: the switches' current and charge against pad and gate, the pair's
       terminal charges against bias.
     - ``tests/test_model.py``: the transistors' step at tt (within 2.5 mV, 0.6 mV rms), which a copy with ``c_deg``
       10 % high fails; the lane's centre and height rows.
