Design review
=============

The plan was reviewed before the first build. The table below holds each
finding, its severity, the fix, and the test or run that covers it. Rows 11
to 15 were found during the first characterization and changed the design.
Rows 16 to 22 come from a review of those changes by a reviewer who was
given only the requirements and the plan. Rows 23 to 26 are the cases of the
second review of the plan, taken with the pushout criterion, and row 27 was
found while the pushout library was signed off. Rows 28 to 31 are findings
12 to 15 of that review, taken with sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, and
rows 32 and 33 were found while those cells were added. Each was checked
against the plan and the code, and by the shortest run named in its row.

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
     - Not built yet. The latch stands in signoff/pending.
     - None yet.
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
     - Not built yet (latch and pushout stand in signoff/pending).
     - None yet.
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
     - The plan now writes clear and preset arcs, typed by the output's new
       level. They are not built yet and stand in signoff/pending (clear
       and preset of sg13g2_dfrbp_1, and in the rows of the other cells).
     - None yet. The pending rows keep the list from emptying without them.
   * - 24
     - A capture counted on a 50 % crossing alone, so an output that
       crossed and fell back (a latch closing on a marginal storage node)
       would give a setup at which the data is lost.
     - high
     - Every capture, on the capture bench and the data-pulse bench, now
       also needs Q to end the run within 5 % of VDD of the new level. On
       sg13g2_dfrbp_1 no written value moved: the notes libraries of the
       refined grid and the sample are byte-identical to the earlier build's.
       The latch itself is not built yet.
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
       point of sg13g2_dfrbpq_1. The points of the scan, clear and preset
       arc classes come with those arcs (signoff/pending).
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
     - Yosys 0.69 dfflibmap stops with "cannot be legalized" on every scan
       flip-flop of the kit's own Liberty, so the per-cell mapping check
       will fail once sg13g2_sdfbbp_1 is written.
     - medium
     - Not built. The scan cell stands in signoff/pending with this reason.
     - None yet.
