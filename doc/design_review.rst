Design review
=============

The plan was reviewed before the first build. The table below holds each
finding, its severity, the fix, and the test or run that covers it. Rows 11 to
15 were found during the first characterization and changed the design. Rows
16 to 22 come from a review of those changes by a reviewer who was given only
the requirements and the plan. Rows 23 to 26 are the cases of the second
review of the plan, taken with the pushout criterion, and row 27 was found
while the pushout library was signed off. Rows 28 to 31 are findings 12 to 15
of that review, taken with sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, and rows 32 and
33 were found while those cells were added. Rows 34 to 44 come with the scan
flip-flop and the clear and preset arcs: row 34 is finding 11 of the second
review, rows 35, 36 and 38 to 42 are findings of a review of this work by a
reviewer given only the requirements and the plan, and rows 37, 43 and 44 were
found while the build ran. Rows 45, 46, 48 and 49 were found while the CI
budget was measured on 2 cores, and row 47 while the latch benches were built.
Rows 50 to 55 and 60 were found while the latch joined the libraries, the CI
sample and the gates, and rows 56 to 59 come from a review of those changes by
a reviewer given only the requirements and the plan. Row 61 was found by
unseen points off the diagonal of the scan cell's intervals. Rows 2, 10, 23,
24, 31, 33, 35, 36, 42 and 51 were updated. Each was checked against the plan and the code, and by
the shortest run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Hold bracket started at minus one clock ramp. At D 2.5074 ns, CLK
       0.0186 ns both ends passed and no hold was found.
     - high
     - Bracket from minus (0.5 ns plus one data ramp plus one clock ramp) to
       1 ns plus one data ramp. Both ends are simulated first, with at most
       three counted widenings.
     - The case tests/cases/hold_bracket.csv, checked on the fresh sample
       by tests/gates/hold_bracket.py (D 2.5074 ns, CLK 0.0186 ns, both
       edges below -200 ps). Bisection widening tests in test_search.cpp.
   * - 2
     - Least D-to-Q on the latch falls on a random point of the plateau.
     - high
     - The flat D-to-Q is taken from one run with D a settle time and one
       ramp ahead of the closing edge. The sweep keeps the latest data
       edge whose D-to-Q lies at most 1 ps above it, and that point of the
       last round is the setup. A D-to-Q under the flat value counts as
       inside (row 52).
     - SearchPlateau tests of test_search.cpp (1 ps just inside and just
       past, a dip under the flat value, the later of two plateau points in
       both value orders). The second simulation of the latch at D 0.0186 ns,
       GATE 0.3505 ns, at the written setup and 5 ps before it, both data
       edges.
       The latch points of the unseen step and the latch rows of the
       per-arc record.
   * - 3
     - The two hold criteria constrained opposite D edges.
     - high
     - Every hold bench is keyed on its late D edge. A hold
       rise_constraint is the late rising edge.
     - Second simulation of the glitch hold and the pushout hold with the
       late D edge rising and falling at D 0.0186 ns, CLK 2.5074 ns
       (tests/second_sim/second_sim.py), where the shipped rise and fall
       holds differ.
   * - 4
     - CI budget overran by hours.
     - high
     - Fast preparatory edges, runs that stop 0.5 ns plus 3 Tccq after the
       later edge, a sweep seeded at the capture boundary, a step from the
       convergence study, a 2 by 2 constraint sample.
     - reports/typ/budget.md (runs per point, seconds per run, CI wall time
       on 2 cores).
   * - 5
     - A slow clock could not complete a cycle before the test edge.
     - medium
     - Only the test edge has the index slew. A bench with non-increasing
       times or a clock that misses a rail is an error before any run.
     - StimulusBuild and StimulusCheck tests at D 0.0186 ns, CLK 2.5074 ns.
   * - 6
     - Session memory grew by 3 MB per run.
     - high
     - Only measured nodes are saved, and each plot is destroyed after its
       vectors are copied.
     - SessionTest.PlotsAreFreed (40 runs), and reports/typ/memory.txt.
   * - 7
     - A 95 % glitch threshold cannot be caught by a simulated hold.
     - high
     - The fault is caught by the glitch measurement on a Q waveform that
       humps to 25 % of VDD.
     - MeasureGlitch.HumpOfQuarterSupplyIsDisturbed, run by the
       glitch_threshold_95 fault of signoff/sample.toml.
   * - 8
     - A wrong-half bisection ended on an error, not a value.
     - high
     - Every search returns its offset with a window-end flag.
     - Bisection tests with a known root (SearchBisect.FindsKnownRoot,
       PushoutSearch.FindsKnownRootWithItsClockToQ). The planted fault
       bisection_wrong_half of signoff/sample.toml runs both these tests and
       the one-point pushout second simulation, which compares the returned
       offset whether or not it is flagged.
   * - 9
     - The shipped 4 by 4 constraint grid misses 5 ps between points.
     - high
     - Constraint tables use the refined grid that splits the first interval
       of each axis in three.
     - Unseen-point gate (tests/gates/unseen.py) with points in the first
       interval of each axis and the last interval on both.
   * - 10
     - The latch's pushout hold had nothing to measure.
     - high
     - The latch's pushout hold is the least offset at which Q stays within
       10 % of VDD of the captured level after GATE falls, on the glitch
       bench. Its implied delay is the D-to-Q of the pulse capture that
       closes there.
     - LatchPushoutHold test of test_pushout.cpp (10 % band just inside and
       just past). The second simulation of the latch's pushout hold at D
       0.0186 ns, GATE 0.3505 ns, both data edges, and the hold items of sign-off
       on the sample's and the full pushout library.
   * - 11
     - The glitch hold searched only with Q already at the captured level.
       At D 0.0186 ns, CLK 0.0186 ns it gave -93.7 ps, and sign-off's own
       simulation found the cell still failing at -88.6 ps from the other
       level of Q, because the slave's charge helps a marginal master.
     - high
     - The glitch hold is searched from both levels of Q, and the later is
       written. From the other level, Q must enter the 5 % band around the
       captured level inside the window and stay there.
     - signoff run signoff/sample.toml (arcs, hold items) and the second
       simulation of both levels.
   * - 12
     - The delay bench measured the test edge while the outputs were still
       slewing from the preparatory capture into loads above 100 fF (CLK-Q
       fall 707 ps against 732 ps at 135 ps, 240 fF).
     - high
     - The clock stays high after the preparatory edge for 12 ns per pF of
       the largest output load, and each delay is the slowest of the other
       outputs' loads that sign-off simulates (same load, least load, none).
     - signoff run signoff/sample.toml (arcs, delay items).
   * - 13
     - A 2 by 2 delay table misses sign-off's 5 % bound between points by
       up to 16 %.
     - medium
     - The sample keeps the shipped 7 by 7 delay grid and samples only the
       constraint grid.
     - signoff run signoff/sample.toml (arcs, between-point items).
   * - 14
     - The convergence study checked 50 % crossings at the search load only.
       At 1 fF and the fastest clock, the 5 ps step left the output slews
       up to 0.52 ps from a 1 ps-step run.
     - medium
     - The delay bench's step scales with the output load (1 ps per 10 fF,
       at least 0.5 ps, at most the searches' step). The study also checks
       the 20, 50 and 80 % crossings of the delay bench at the least and the
       search load against a 0.1 ps step.
     - slipcq convergence (reports/typ/convergence.txt, delay part).
   * - 15
     - Flip-flop to flip-flop path with no wire load: the slew at the
       capture flop's D pin from OpenSTA is above ngspice of the same path
       (17 to 24 % in the first build, +12.3 % with the 1 ps step of the
       current gate, +10.8 % from sg13g2_dfrbpq_1 into sg13g2_dfrbp_2),
       because the real pin slows the edge less than its charge-over-swing
       capacitance does.
     - low
     - None in the characterizer. One Liberty capacitance per pin cannot
       model it. The arrival, which is the timed figure, meets 10 % and
       fails CI when it misses. The slew stays in the gate as a listed miss
       that the gate prints as MISS, and does not fail CI.
     - tests/gates/timed_paths.py (MISS lines).
   * - 16
     - The other-level glitch run used the pulse's early edge at a fixed
       1 ns plus one data ramp ahead of the clock, so at the bracket's far
       end the late edge came first and the bench was rejected.
     - high
     - The captured level arrives a settle time and one ramp ahead of the
       earlier of the test edge and the late edge.
     - HoldPulse.ValidAcrossTheBracketAtTheSlowestPair (both ends and three
       widenings at D and CLK 2.5074 ns), and the sample run with holds at
       every point.
   * - 17
     - CI budget with the second hold search, the refined delay grid and
       the slowest-of-three delay rule.
     - high
     - Measured on 2 cores rather than estimated. The determinism check is
       not built (signoff/pending).
     - reports/typ/budget.md (wall time of .ci/run on 2 cores).
   * - 18
     - The other-level hold could sit where Q only just enters the band
       before the window ends, so the window set the value.
     - medium
     - Q must enter the band one Tccq before the window ends. The second
       simulation applies the same rule.
     - HoldSettled.EnteringAfterTheLimitIsDisturbed, and the second
       simulation's hold checks at D 0.0186 ns, CLK 2.5074 ns.
   * - 19
     - The unseen glitch gate must use both levels.
     - medium
     - No change needed. The gate runs the same constraint job, which
       writes the later level.
     - tests/gates/unseen.py.
   * - 20
     - A bench could measure an edge that starts from a node still moving.
     - medium
     - Every bench checks that the measured output is within 0.1 % of VDD
       of its rail when the test ramp starts, else the run fails.
     - Every characterization run (no sample point failed it).
   * - 21
     - The slowest-of-three rule named delays only.
     - low
     - Delays and transitions each take their own slowest variant. The
       unseen-delay gate's direct runs use the same rule.
     - tests/gates/unseen.py, delay part.
   * - 22
     - A flag or failure of the earlier hold level was dropped when the
       later level was written.
     - low
     - A failure or window-end flag of either level carries over to the
       written hold.
     - HoldLater tests, both orders.
   * - 23
     - Reset-to-Q and set-to-Q delay arcs were neither planned nor pending,
       so a reset path through Q would be untimed in OpenSTA with every
       listed check passing.
     - high
     - Every flip-flop now has its clear and preset arcs from RESET_B (and
       SET_B on sg13g2_sdfbbp_1) to each output, measured with the clock
       idle from the state in which the output changes, on the cell's delay
       grid.
     - Reset and set paths of tests/gates/timed_paths.py (through Q and
       Q_N, with sta_preset_clear_arcs_enabled set and "No paths found" a
       failure), the clear and preset points of the unseen step, and the
       per-arc record.
   * - 24
     - A capture counted on a 50 % crossing alone, so an output that
       crossed and fell back (a latch closing on a marginal storage node)
       would give a setup at which the data is lost.
     - high
     - Every capture, on the capture bench and the data-pulse bench, now
       also needs Q to end the run within 5 % of VDD of the new level. On
       sg13g2_dfrbp_1 no written value moved: the notes libraries of the
       refined grid and the sample are byte-identical to the earlier build's.
       The latch's capture, plateau and pulse runs use the same rule.
     - CaptureHeld tests (4.9 % and 5.1 %, both edges, a crossing that falls
       back), and the stays-captured check of the second simulation.
   * - 25
     - Only a few points of one cell are checked against direct runs, so a
       wrong or stale constraint of a cell outside the sample would ship.
     - high
     - The main job checks every written arc of lib/typ at its three kinds
       of unseen point and commits one row per arc with its worst error,
       bound and hash (lib/typ/arc_record.tsv). Its first record missed on
       the falling pushout hold at D and CLK 1.8852 ns (sg13g2_dfrbp_1
       -5.09 ps, sg13g2_dfrbp_2 -5.33 ps), so the constraint grid gained
       1.8852 ns. CI checks the record against the committed libraries.
     - The arc_record step of tools/check.sh, and test_arc_record.py.
   * - 26
     - A preparatory clock edge tied to 1 ns before the data edge leaves a
       high pulse of 69 ps at the fastest slews and a 100 ps setup, and the
       search would find where that pulse starts to work.
     - medium
     - Already handled by the bench. The preparatory pulse is high for at
       least 0.5 ns and moves earlier with the data edge, and every run
       fails unless Q sits on the old level when the test ramp starts. The
       bench check now also rejects a high phase below 0.5 ns.
     - StimulusCheck.PreparatoryHighTimeLimit (0.500 and 0.499 ns) and
       StimulusBuild.PreparatoryPulseKeepsItsHighTimeAtFastestSlews (setups
       of 100, 0 and -400 ps). No point of the main job's refined grid failed
       the settled check; that run was made before the high-phase check was
       added, and the CI sample runs with it.
   * - 27
     - Both libraries in one sign-off configuration. Sign-off stopped with
       an error, because the corner held sg13g2_dfrbp_1 twice, once in each
       library.
     - medium
     - One configuration per library (sample.toml and sample_pushout.toml,
       typ.toml and typ_pushout.toml). The rebuilt comparison of both
       sample libraries and the planted faults stand once, in sample.toml.
     - signoff run of all four configurations (reports/typ/signoff.txt and
       signoff_pushout.txt, both SIGNOFF PASS), and the CI steps
       signoff_sample, signoff_sample_pushout, signoff_full and
       signoff_full_pushout.
   * - 28
     - A capacitance matched to a driver's slew could reach neither OpenSTA
       (a range is read at its maximum) nor sign-off (charge over swing
       within a factor of 1.35).
     - high
     - One charge-over-swing value per edge stays. Fanout paths are timed
       against ngspice, and the method changes only where one misses 10 %
       on its arrival. None does. The clock arrival at four CLK pins behind
       sg13g2_buf_1 is the closest, at +8.28 %, because the four pins load
       the buffer like 10.8 fF against the 15.0 fF written.
     - Fanout cases of tests/gates/timed_paths.py (a kit buffer into four D
       pins and into four CLK pins).
   * - 29
     - A per-library checksum made the per-arc record stale whenever an arc
       was left out, and could not judge a delay arc held by both
       libraries.
     - medium
     - Each row holds the hash of its own table group (template, indices,
       values, criterion). A delay row's hash must match the group in each
       library. A left-out arc stands in signoff/pending by name with its
       error.
     - test_arc_record.py (a changed arc, a missing row, a left-out arc, an
       arc shared by both libraries), and ArcMisses tests of the writer.
   * - 30
     - The CI budget had no room for determinism, the new cells' second
       simulations and the new timed paths.
     - high
     - Each was measured on 2 cores. The second simulations share one pool
       of workers, and determinism reruns four jobs on one worker against
       the sample's records.
     - reports/typ/budget.md.
   * - 31
     - Nothing in CI ran the benches of a cell outside the sample.
     - medium
     - CI's fixed unseen list holds one constraint point and one delay
       point of sg13g2_dfrbpq_1, one point each of SCD and of both SCE
       states of sg13g2_sdfbbp_1 (the larger of the two states against
       OpenSTA), and one clear and one preset point.
     - The unseen step of tools/check.sh.
   * - 32
     - Two cells whose delay grids have the same size but other load axes
       would share one template name.
     - medium
     - A template of the same size on other indices is written under a
       name of its own (slipcq_delay_7x9_1 for sg13g2_dfrbp_2's 0.6 pF
       axis).
     - LibraryTemplates.SameSizeOnOtherLoadsGetsVariantName.
   * - 33
     - Yosys 0.69 dfflibmap stops with "cannot be legalized" on a flip-flop
       whose next_state is the scan mux, so the per-cell mapping check
       would fail once sg13g2_sdfbbp_1 is written.
     - medium
     - The scan cell is written with a test_cell group (next_state D with
       SCE low). The mapping gate maps through that view and ties SCE and
       SCD low on every instance, after checking the view against the ff
       group with the scan enable idle.
     - tests/gates/mapping.py on every written library, test_mapping.py.
   * - 34
     - Asynchronous arcs typed by pin (finding 11 of the second review):
       RESET_B falling drives Q_N high, so a `clear` group on Q_N yields no
       OpenSTA arc and no warning, and four arcs vanish.
     - high
     - The timing type follows the output's new level (RESET_B to Q
       `clear`, RESET_B to Q_N `preset`, the reverse for SET_B), with the
       sense from whether pin and output move alike. The per-arc record's
       check fails a written group for which OpenSTA builds no arc, or builds
       it from the wrong edge of the pin.
     - CellAsync and LibraryAsync tests, the clear-on-a-rising-output cases
       of test_arc_record.py, and the timed reset paths through Q_N.
   * - 35
     - The scan cell's four constraint states cost four times a flip-flop's
       searches at about 1.6 times its transient cost, which did not fit the
       main job's run time on the corner's 9-point axis.
     - medium
     - A cell may have a coarser axis of its own, and the per-arc record
       then also judges its constraint tables at the corner indices that the
       axis leaves out, on the diagonal (third review, finding 1). A table
       that misses is left out and listed. sg13g2_sdfbbp_1 has the
       corner's 9-point axis (row 61), so every cell does.
     - arc_record.py omitted_points tests, and the scan cell's record rows.
   * - 36
     - SCE's output polarity depends on D and SCD, and "the later setup"
       could be read as the smaller of the two states (finding 15). A CI
       point per state compared alone with OpenSTA would fail a correct
       build or pass a build that writes the smaller state.
     - medium
     - Each state has its own setup and hold groups under a `when`, and
       OpenSTA checks the larger (row 61). A failed or flagged state leaves
       the timing type out for both states. The unseen step and the record
       run both states and compare the larger with OpenSTA, printing both.
     - LibraryStates tests (each state's own group), the both-orders tests of
       test_unseen.py and test_arc_record.py, and the SCE point of the
       unseen step.
   * - 37
     - The earlier build's run folders were lost, so the three earlier
       cells' constraint and clock-to-Q tables could not be written again
       from records, and rerunning them did not fit the run time.
     - medium
     - tools/carry_records.py rebuilds their records from the committed
       libraries (exact table values) and per-point reports, each marked
       carried, and only their new clear and preset jobs were simulated. The
       bench changes of this issue (side sources altered and saved) do not
       move a value: the CI sample, characterized afresh with the new code,
       must match the committed sample through `[[rebuilt]]`.
     - test_carry_records.py (the rebuilt libraries are byte-identical to
       the committed ones), the sample's `[[rebuilt]]`, and the per-arc
       record's direct runs of every carried arc.
   * - 38
     - A clear or preset run of the scan cell could leave SCE, SCD or the
       other asynchronous pin at a level from an earlier job, so that the
       stored value or the arc is not the one intended (third review,
       finding 4).
     - medium
     - Every clear and preset run sets every other input to its side level
       (SCE and SCD low, the other asynchronous pin released) and fails when
       a saved side node leaves its level by more than 0.1 % of VDD.
     - SideLevels tests; the side check runs on every clear and preset job.
   * - 39
     - D is searched with SCD low and SCD with D low. If the unused mux leg
       loaded the used one, the other level would be the slower state
       (third review, finding 5).
     - medium
     - Measured at D and CLK 0.0186 ns. D with SCD high moved no value by
       more than 0.02 ps, because SCD's leg is cut off from the mux node by
       the SCE-gated transistor. SCD with D high moved the glitch hold by
       +4.67 ps (rise) and -1.56 ps (fall), the pushout hold by +4.67 and
       -2.33 ps, and the setups by -1.7 to -3.1 ps, because D's transistor
       next to the mux node connects an inner node of the unused leg. The
       second SCD state (D high) is not built yet and stands in
       signoff/pending with these figures. CLK to Q with SCE high moved no
       delay or slew by more than 0.6 ps (0.2 %).
     - The other-level runs (slipcq point and delay with an edited copy of
       the cell description), figures in the closing note of the issue.
   * - 40
     - The CI sample leaves out sg13g2_dfrbp_1's clear and preset arcs, so
       CI does not rebuild them (third review, finding 6).
     - medium
     - None in CI. The plan's section 9 counts clear and preset among the
       arc classes that no sample cell exercises. Their 588 runs on the
       sample's 7 by 7 grid at the fine delay step would add about 25 min
       on 2 cores. CI re-simulates one clear and one preset point instead,
       and signoff/pending holds the row.
     - The clear and preset points of the unseen step.
   * - 41
     - Side levels checked at two instants would miss a pulse on a side pin
       between them (third review, finding 7).
     - low
     - Every saved sample of every side node is checked over the run.
     - SideLevels.WithinATenthOfAPercentPassesAndJustPastFails.
   * - 42
     - The state of a clear or preset point was chosen by delay, so a larger
       slew of another state was thrown away (third review, finding 8).
     - low
     - The written slew is the largest of every run of the point. The first
       records of sg13g2_dfrbp_1 mixed both forms, and RESET_B to Q_N's
       rise_transition then missed its unseen-point bound (+15.1 % at 1 fF,
       where CLK low gives 35.5 ps and CLK high 24.8 ps). Its 126 clear and
       preset points were run again with the fix and pass (+1.4 % worst).
       The 189 clear and preset points of sg13g2_dfrbp_2 and
       sg13g2_dfrbpq_1 were run again in the same form. Every delay printed
       as before, and 137 slews grew, by up to 16.8 ps (RESET_B to Q_N
       rising of sg13g2_dfrbp_2 at 0.3294 ns and 17 fF, 56.2 to 72.9 ps).
     - The per-arc record of the clear and preset arcs.
   * - 43
     - A clear or preset point ran four side states at each of three other
       loads, twelve runs at the fine delay step, which did not fit the run
       time.
     - medium
     - The slowest side state is taken with the other output at the same
       load, and only that state is run at the other two loads (six runs).
     - The records' slowest_state field, and sign-off's arcs check of the
       clear and preset tables.
   * - 44
     - A table that the per-arc record leaves out (SCE's setup_rising
       rise_constraint of the scan cell) made OpenSTA find no check at CI's
       fixed point and the second simulation find no written value, so both
       steps failed on a correct build.
     - high
     - The unseen step and the second simulation read which tables each
       library writes. A left-out table whose pending row names it is
       printed as listed, while its direct searches still run; one without a
       row fails. The SCE setup of the second simulation is listed this way,
       because both of its rising tables are left out.
     - LeftOutTableTest of test_unseen.py, the LISTED lines of both steps.
   * - 45
     - The plain ngspice runs of the second simulation and the timed paths
       ran with as many OpenMP threads as the process could use, because
       ngspice sets its thread count when it loads a circuit and ignores
       OMP_NUM_THREADS. Two such runs on two cores took 37.5 s against
       2.5 s with one thread each (delay deck of sg13g2_dfrbp_2 at 216 fF),
       and .ci/run took 66 min on 2 cores at 14e2669.
     - high
     - Each run folder's copy of the kit's spiceinit ends with
       ``set num_threads=1``, as the library session already asks. The
       second-simulation step fell from 16 min 12 s to 4 min 36 s on two
       cores.
     - RunnerTest of test_second_sim.py, SpiceinitTest of
       test_timed_paths.py, and the CI run of reports/typ/budget.md
       section 6.
   * - 46
     - The unseen gate's own test parsed the kit's 1.7 MB Liberty file
       eight times per gate run, 171 s of the unit step on one core.
     - medium
     - Each library text is parsed once per process.
     - The unit step time of reports/typ/budget.md section 6.
   * - 47
     - A latch bench on the flip-flop timeline would change D while the
       latch is closed, so Q would follow the opening edge instead of D,
       and Q's old level would be checked at the closing edge, after Q has
       already followed D.
     - high
     - The latch timeline opens GATE once with a fast edge, a settle time
       ahead of the first data edge and of the closing ramp, and Q's old
       level and its crossing are taken from the start of the first data
       ramp. A bench that breaks these rules is an error before any run.
     - StimulusLatch tests of test_stimulus.cpp (opening just inside and
       just past the settle time, a flip-flop timeline refused).
   * - 48
     - With the other output's least load equal to the point's own load,
       the delay and clear and preset jobs ran the same transient twice.
     - low
     - The coinciding load runs once; every written value is the same.
     - The CI sample, rebuilt byte for byte against lib/sample.
   * - 49
     - The planted bisection fault's probe check built the whole unit-test
       program in each copy of the project on one core. Every test source
       names the source folder, so the compiler cache served none of them,
       and the clean copy's check alone took 326 s of the sample's sign-off
       on 2 cores.
     - medium
     - The check builds a program of its own from the search and pushout
       tests, which name no folder, so the main build leaves their objects
       in the cache. The check in a copy with the fault applied took 10.5 s
       and still failed on the two pushout roots and the bisection root.
     - The faults check of signoff run signoff/sample.toml in CI.
   * - 50
     - With the latch in the CI sample at the shipped 7 by 7 delay grid,
       the 2-core CI run was estimated above 60 minutes. The latch's sample
       took a quarter of sg13g2_dfrbp_1's (270.6 s against 1087.6 s on 3
       workers), and the run of a8bae61 had 8 min 28 s of margin.
     - high
     - The sample's delay tables keep every shipped load and every other
       shipped slew (0.0186, 0.174, 0.6408 and 2.5074 ns), which removes
       three of the seven costly 1 fF points per arc. Sign-off's check
       between grid points passed with a worst 2.2 % on that grid, and
       failed at 5.4 % on 4 by 4 (CLK to Q_N rising of sg13g2_dfrbp_1). No
       check was dropped. The full library keeps its refined grids.
     - signoff run signoff/sample.toml (arcs, between items) and the CI run
       of reports/typ/budget.md section 6.
   * - 51
     - The committed libraries could not be written again with the latch
       added. Their run folders were gone, and the carried records lacked
       the clear and preset arcs, the scan cell's two SCE side states and
       the tables that the per-arc record left out.
     - medium
     - tools/carry_records.py carries all three. Each side state comes from
       its own `when` group (row 61), and a left-out table comes from its
       report alone.
       Written from the carried records, the four flip-flops' libraries came
       out byte-identical, and report error columns moved by 0.01 ps at
       most.
     - test_carry_records.py (both orders of the state groups, a report
       figure off its own state's table, a left-out table, a clear arc
       carried, a garbled or short clear report).
   * - 52
     - The latch's min_dq band was two-sided. At D and GATE 0.0186 ns,
       rising, D-to-Q dips 1.9 ps under the flat value and comes back into
       the band between 106.8 and 110.6 ps, so the written setup (129.0 ps)
       depended on whether a sweep sample fell into that window. Sign-off's
       own simulation of the full notes library failed the falling setup at
       D 0.1293 ns, GATE 0.0186 ns (152.7 ps written, the cell working at
       106.9 ps).
     - high
     - The band is one-sided: a D-to-Q under the flat value counts as
       inside, because a faster D-to-Q is no degradation. On the sample the
       rising setup at D and GATE 0.0186 ns went from 129.0 to 107.2 ps
       (kit 102.7 ps), and the falling setup at D and GATE 2.5074 ns from
       276.5 to -7.0 ps (kit -11.8 ps). Every latch constraint job was run
       again.
     - SearchPlateau.DipUnderTheFlatValueDoesNotMoveTheResult, the one-sided
       min_dq check of the second simulation, and signoff run
       signoff/typ.toml.
   * - 53
     - The latch's pushout hold has no implied D-to-Q where a pulse closing
       at that offset does not capture (26 of 162 points, at slow GATE),
       and the reports printed it as a missing record.
     - low
     - The reports print none there, as for the glitch hold.
     - ReportPoints.PushoutHoldWithoutCapturePrintsNone.
   * - 54
     - The library comments named only the flip-flop criteria, though
       finding 10 puts the latch's 10 % hold into the comment.
     - medium
     - A library that holds a latch names the latch forms of its setup and
       hold in its comment.
     - LibraryLatch.CommentNamesTheLatchFormsOnlyWhereALatchIsWritten.
   * - 55
     - OpenSTA reports a latch's setup only in the time borrowing section of
       a path that ends at the opening GATE edge, and builds D to Q as a
       latch arc, so the query scripts found neither and the unseen step
       and the per-arc record could not check the latch.
     - high
     - The constraint query reads the latch setup from the time borrowing
       section and checks that the path ends at the opening edge for setup
       and the closing edge for hold. The delay query takes the GATE to Q
       arc and, with D as the related pin, the latch's D to Q arc.
     - Latch tests of test_sta_queries.py against the kit's sg13g2_dlhq_1
       tables, and LatchTest of test_unseen.py.
   * - 56
     - A hump of D-to-Q above the flat value on the falling edge, mirroring
       the rising dip, could reopen a gap in the one-sided band, so that
       the setup would again depend on where the sweep samples fell.
     - medium
     - No change. Dense sweeps of D-to-Q in 2 ps steps (slipcq curve, 101
       offsets each) at D and GATE 0.0186 ns and at D 2.5074 ns, GATE
       0.0186 ns found the falling hump (up to 2.4 ps and 3.0 ps above the
       flat value) but never back under 1 ps above it, so every offset
       below the written setup lies outside the band. The rising dips
       (1.9 ps and 1.8 ps under the flat value) lie inside it.
     - SearchPlateau.DipUnderTheFlatValueDoesNotMoveTheResult, and the
       unseen-point latch rows of the per-arc record.
   * - 57
     - With the one-sided band, a flat value that reads high would move the
       setup toward the capture boundary without a flag.
     - medium
     - No change. The same dense sweeps show D-to-Q within 0.3 ps of the
       flat value over at least 80 ps of offsets above the band's end at
       both slew pairs, so the flat run sits on the plateau. The second
       simulation's point mode checks Slipcq's flat D-to-Q within 1 ps.
     - The latch point of the second simulation.
   * - 58
     - On the sample's delay sub-grid the kit's own tables would miss 5 %
       at 1.263 ns and 1 fF (CLK to Q_N rising of sg13g2_dfrbp_1), a point
       that sign-off's between-point check does not probe.
     - low
     - The sample stays a CI artifact, and its note says that its delays
       keep every other shipped slew. The full library keeps every shipped
       slew.
     - The sample's note, LibraryLatch and CornerTyp tests.
   * - 59
     - The four flip-flops of the full library come from carried records,
       so nothing showed that the current code still gives their values.
     - high
     - CI compares every value of the fresh sample with the committed full
       library at the same points, and fails on any difference. The other
       three flip-flops were run again once at the four corner slew pairs
       (see the closing figures of reports/typ/budget.md section 5). Record
       versions that refuse carried records belong to the next issue of the
       plan (architecture section 12).
     - tests/gates/sample_agrees.py in CI, test_sample_agrees.py.
   * - 60
     - On the latch the implied D-to-Q of each hold is taken from the pulse's
       first data edge, which passes the open latch a settle time before
       GATE closes, so it always equals the other edge's flat D-to-Q (198.9
       and 229.9 ps at D and GATE 0.0186 ns). Only whether the pulse still
       captures depends on the hold.
     - low
     - No change, because the latch's implied delay is defined as a
       D-to-Q. The reports print none where the pulse does not capture
       (row 53).
     - The implied D-to-Q checks of the second simulation's latch point
       (point mode), which match Slipcq within 0.006 ps.
   * - 61
     - SCE tables held the larger state per point, not bilinear where it
       changes (13.7 ps at D 2.2, CLK 1.6 ns, unseen gate on 15766d9).
     - high
     - Per-state `when` groups, OpenSTA taking the larger, on the 9-point
       axis.
     - arc_record_points.tsv, LibraryStates.
