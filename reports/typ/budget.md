# Run budget

## 1 Simulations per constraint point

Each constraint point runs one Tccq transient, a capture-boundary bisection, the narrowing min_dq sweep with its Tpcq run, two glitch-hold bisections (Q held, and Q captured from the other level) with the implied clock-to-Q run, the setup pushout bisection, the hold reference run and the hold pushout bisection. The counts below come from the main job's records of the refined grid (reports/typ/<cell>.summary.txt), rising and falling data edges alike, and are the same for all three cells. The total also counts Tpcq, the glitch hold's clock-to-Q run and the hold reference run.

| Slew pair D / CLK (ns) | Tccq | Boundary | min_dq | Glitch (both levels) | Pushout setup | Pushout hold | Total |
|------------------------|------|----------|--------|----------------------|---------------|--------------|-------|
| 0.0186 / 0.0186        | 1    | 13       | 26     | 26                   | 13            | 13           | 95    |
| 0.0186 / 2.5074        | 1    | 15       | 26     | 30                   | 15            | 15           | 105   |
| 2.5074 / 0.0186        | 1    | 15       | 26     | 32                   | 15            | 16           | 108   |
| 2.5074 / 2.5074        | 1    | 16       | 26     | 32                   | 16            | 16           | 110   |

The mean over the 162 points of each cell (9 by 9 slew pairs, both data edges) is given below, from reports/typ/<cell>.points.csv. The boundary column counts the capture-boundary bisection, which seeds the min_dq sweep.

| Cell              | Tccq | Boundary | min_dq | Glitch | Pushout setup | Pushout hold | Total (least to most) |
|-------------------|------|----------|--------|--------|---------------|--------------|-----------------------|
| `sg13g2_dfrbp_1`  | 1.0  | 14.3     | 26.0   | 29.2   | 14.3          | 14.6         | 102.5 (95 to 110)     |
| `sg13g2_dfrbp_2`  | 1.0  | 14.3     | 26.0   | 29.2   | 14.3          | 14.6         | 102.5 (95 to 110)     |
| `sg13g2_dfrbpq_1` | 1.0  | 14.3     | 26.0   | 29.2   | 14.3          | 14.6         | 102.5 (95 to 110)     |

The scan flip-flop's constraint states were counted the same way over the 162 points of each state. Every state needs the same runs at each slew pair, the same as the other flip-flops at those pairs (the first table above).

| `sg13g2_sdfbbp_1` state | Tccq | Boundary | min_dq | Glitch | Pushout setup | Pushout hold | Total (least to most) |
|-------------------------|------|----------|--------|--------|---------------|--------------|-----------------------|
| D (SCE=0, SCD=0)        | 1.0  | 14.3     | 26.0   | 29.2   | 14.3          | 14.6         | 102.5 (95 to 110)     |
| SCD (SCE=1, D=0)        | 1.0  | 14.3     | 26.0   | 29.2   | 14.3          | 14.6         | 102.5 (95 to 110)     |
| SCE (D=1, SCD=0)        | 1.0  | 14.3     | 26.0   | 29.2   | 14.3          | 14.6         | 102.5 (95 to 110)     |
| SCE (D=0, SCD=1)        | 1.0  | 14.3     | 26.0   | 29.2   | 14.3          | 14.6         | 102.5 (95 to 110)     |

A clear or preset point runs six transients (four side states at the same load on the other output, then the slowest state at the least load and unloaded), and four on sg13g2_dfrbpq_1, which has no other output.

## 2 Seconds per transient

The figures below are the wall time of one `slipcq point` run, pinned to one core with `taskset` while CI ran on two others, divided by its transients (rising data edge, 5 ps maximum step, deck loading included, all three criteria).

| Slew pair D / CLK (ns) | Transients | Wall time (s) | Seconds per transient |
|------------------------|------------|---------------|-----------------------|
| 0.0186 / 0.0186        | 95         | 41.3          | 0.43                  |
| 2.5074 / 2.5074        | 110        | 120.5         | 1.10                  |

## 3 Transient step

`slipcq convergence` (reports/typ/convergence.txt) compares crossing times with a 0.1 ps-step run at the fastest and the slowest slew pair. The searches use the largest step within 0.2 ps, which is 5 ps (worst 0.10 ps; 10 ps gave 0.45 ps). The delay bench uses 1 ps per 10 fF of output load, at least 0.5 ps and at most 5 ps, and its 20, 50 and 80 % crossings lie within 0.039 ps of the 0.1 ps-step run at 1 fF and 23.4 fF.

## 4 Session memory

`slipcq memory --runs 40` (reports/typ/memory.txt) found the resident size of one session unchanged after 40 capture runs (33556 kB after the first run and after the fortieth).

## 5 Main job

The records of the committed libraries were made in parts on an 8-core machine whose cores were shared by all of them and by the project's other work, so the wall times below are those of shared runs. The README's first command, which makes all of it in one pass, was not run end to end.

The latch was characterized on its refined grid with the current code. The four flip-flops kept their records, rebuilt from the committed libraries and reports by `tools/carry_records.py` (constraint, delay, capacitance, and clear and preset records, with the scan cell's two SCE states and its left-out tables), because their run folders were gone. The libraries and reports were then written from the stored records of all five cells with `--reuse`. The four flip-flops' cell groups came out byte-identical to the earlier libraries, and the error columns of their reports moved by 0.01 ps at most, because the carried figures other than the table values hold the reports' two decimals.

The scan cell's axis then gained 0.1293, 0.3505 and 1.8852 ns (design review row 61). Its 288 earlier constraint records and the records of the other four cells were carried again from the committed files, and the 360 new constraint jobs ran with `slipcq rerun` in two parts, the two SCE states first. The libraries and reports were written from the stored records of all five cells with `--reuse`. The other four cells' groups came out byte-identical, and their reports moved by 0.01 in the last digit at most. The eight SCE arcs were recorded on a library written before the D and SCD jobs had ended, with those pins' groups left out. Its SCE groups are byte-identical to those of the final library in both files, so their hashes hold.

| Run                                               | Jobs (constraint, delay, capacitance, clear and preset) | Workers | Wall time (s) |
|---------------------------------------------------|----------------------------------------------------------|---------|---------------|
| `sg13g2_dlhq_1`, refined grid, first pass         | 162, 126, 2, 0                                           | 5       | 2161          |
| `sg13g2_dlhq_1`, constraint jobs again (one-sided band, design review row 52) | 162, 0, 0, 0                 | 6       | 1497          |
| Sample grid, `sg13g2_dfrbp_1` and `sg13g2_dlhq_1` | 8 and 8, 98 and 98, 3 and 2, 0                           | 3       | 1088 and 271  |
| Sample latch constraint jobs again                | 8, 0, 0, 0                                               | 2       | 290           |
| Per-arc record of the latch's 16 arcs             | 6 constraint and 6 delay points                          | 3       | 174           |
| `sg13g2_dfrbp_2` and `sg13g2_dfrbpq_1`, clear and preset jobs again (largest slew of every run) | 0, 0, 0, 126 and 63 | 8 | 259 and 95 |
| Per-arc record of those two cells' 34 arcs        | every arc of both cells                                  | 8       | 190           |
| Sign-off of the full notes and pushout libraries  |                                                          | 8       | about 150 each |
| `sg13g2_sdfbbp_1`, new points of the 9-point axis, both SCE states | 180, 0, 0, 0                            | 7       | 4472          |
| `sg13g2_sdfbbp_1`, new points of the 9-point axis, D and SCD       | 180, 0, 0, 0                            | 7       | 3702          |
| Per-arc record of the 8 SCE arcs (5 points each)  | 20 constraint points                                     | 3       | about 1380    |
| Per-arc record of the 16 D and SCD arcs           | 12 constraint points                                     | 8       | 333           |

The sample's records hold the full 7 by 7 delay grid, of which the committed sample writes every other slew (design review row 50). The latch's record rows, and the rows of the two cells whose clear and preset jobs ran again, were merged into `lib/typ/arc_record.tsv` with `arc_record.py merge`, and `arc_record.py check` passed on all 110 arcs of the five cells. A row's hash covers its template's name, so those two cells were recorded on a library that lists them in the order that gives their templates the names of the full library (a first record in the other order was discarded). Only their three slew rows changed: the clear fall transition of `sg13g2_dfrbpq_1` went from +9.162 % to -0.478 % at its worst unseen point.

The carried flip-flops were run again once at the four corner slew pairs with both data edges (`slipcq rerun`), against their carried records. On `sg13g2_dfrbp_2` and `sg13g2_dfrbpq_1` every written setup, hold, delay and slew printed as before, and only the reports' Tccq moved, by at most 0.005 ps. The clear fall transition of `sg13g2_dfrbpq_1` at 0.0186 ns and 1 fF came out 15.102 ps against the carried 13.716 ps, because the carried slew was that of the slowest-delay state. The clear and preset jobs of both cells were therefore run again in the current form: every delay printed as before, and 137 of their slew entries grew, by up to 16.8 ps (design review row 42). On `sg13g2_sdfbbp_1` (D at the four pairs, SCD and both SCE states at 0.0186 ns, both edges) every value lay within 0.005 ps of its carried record, which holds the reports' two decimals wherever the library holds the larger side state. These reruns took 10, 10 and 14 jobs on 2 workers each.

Earlier builds of the flip-flops are listed below, as the records were made.

| Cell              | Jobs run (constraint, delay, capacitance, clear and preset) | Workers | Wall time (s) |
|-------------------|--------------------------------------------------------------|---------|---------------|
| `sg13g2_dfrbp_1`  | 0, 0, 0, 126                                                 | 8       | 363           |
| `sg13g2_dfrbp_2`  | 0, 0, 0, 126                                                 | 2       | 1810          |
| `sg13g2_dfrbpq_1` | 0, 0, 0, 63                                                  | 2       | 466           |
| `sg13g2_sdfbbp_1` | 288, 126, 6, 0                                               | 6       | 8810          |
| `sg13g2_sdfbbp_1` | 0, 0, 0, 126 (SET_B)                                         | 2       | 2359          |
| `sg13g2_sdfbbp_1` | 0, 0, 0, 126 (RESET_B)                                       | 6       | 516           |

## 6 CI

The table below gives the steps of four runs of `.ci/run` in a clean clone on the same 8-core machine. Each was pinned to 2 cores with `taskset`, with an empty HOME and CI=true. The 60-minute limit holds for the whole run, including set-up and the build.

| Commit    | Machine load on the other six cores                                    | Whole run          | Set-up and build |
|-----------|------------------------------------------------------------------------|--------------------|------------------|
| `14e2669` | second-simulation and ngspice trials, then the run of 37cb96f           | 4886 s (81 min 26 s) | 197 s          |
| `37cb96f` | latch characterization on 4 workers, sign-off and unit-test runs        | 3655 s (60 min 55 s) | 191 s          |
| `a8bae61` | none                                                                   | 3092 s (51 min 32 s) | 204 s          |
| `d7e7452` | none                                                                   | 2873 s (47 min 53 s) | 170 s          |

The steps of each run are given below, in seconds.

| Step                                                 | 14e2669 | 37cb96f | a8bae61 | d7e7452 |
|------------------------------------------------------|---------|---------|---------|---------|
| Unit and script tests (ctest)                        |     208 |     116 |     111 |     164 |
| Sample characterization, 2 workers                   |    1497 |    1347 |    1234 |    1062 |
| Sample against lib/typ, value by value               |       - |       - |       - |       1 |
| Determinism, 4 jobs on 1 worker                      |     123 |     113 |      92 |      85 |
| Hold bracket case                                    |       0 |       0 |       0 |       0 |
| Per-arc record against lib/typ                       |       1 |       1 |       1 |       1 |
| Unseen points against lib/typ                        |     464 |     571 |     512 |     479 |
| Timed paths                                          |     194 |     155 |     148 |     137 |
| Yosys mapping                                        |       4 |       3 |       3 |       3 |
| Second simulation                                    |     903 |     261 |     173 |     243 |
| `signoff run` on the sample, notes, 4 faults         |    1257 |     866 |     590 |     497 |
| `signoff run` on the sample, pushout                 |      33 |      27 |      19 |      27 |
| `signoff run --only liberty,reference`, notes        |       3 |       2 |       2 |       2 |
| `signoff run --only liberty,reference`, pushout      |       2 |       2 |       3 |       2 |
| Pending list                                         |       0 |       0 |       0 |       0 |

The first and second runs shared the machine with other work, so they show the direction of each change rather than its size. The runs of a8bae61 and d7e7452 had the machine to itself. The run of d7e7452, with sg13g2_dlhq_1 in the sample and in every gate, is the figure against the limit, with 12 min 7 s of margin. All four ended "14 passed, 0 failed" or, at d7e7452, "15 passed, 0 failed", with SIGNOFF PASS on the sample and its pushout library.

At d7e7452 the sample writes its delay tables on every other shipped slew (design review row 50), so each arc runs 28 delay points instead of 49, and the sample step fell by 172 s although it gained the latch. The latch added its unseen points (about 34 s), its timed paths, its mapping, and its second simulation (70 s, most of it the two `slipcq point` runs of the point case, which alone print the implied D-to-Q). The unit step grew by 53 s with the latch's gate tests.

The plain ngspice decks of the second simulation and of the timed paths now run one thread each (design review row 45), which took the second simulation from 903 s to 173 s. The same decks serve the planted faults' one-point checks. The bisection fault's probe check now builds only its own tests (row 49), and together the two changes took the sample's sign-off from 1257 s to 590 s. The unit step lost 97 s when the unseen gate's test parsed each library once (row 46).

The same commit 14e2669 took 3973 s on the machine that measured the plan's CI budget (architecture, section 11), against 4886 s here under load. This machine is the slower of the two: its sample step took 1234 s unloaded, against 1018 s there. Sample characterization is now the largest step. Single points timed on this machine (about 80 s per constraint point on one core, 51 s for both outputs of one delay point at 1 fF) put about three quarters of its 2468 core-seconds in the 98 delay jobs of the 7 by 7 grid. Each of those runs with the other output at two or three loads, and the 1 fF column runs at the least step of 0.5 ps.
