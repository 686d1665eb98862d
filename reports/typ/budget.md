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

The main job's records of the refined grid were made in two parts on 6 workers of an 8-core machine that other runs shared. The first part ran the 8 by 8 constraint grid, and the second (`slipcq characterize --resume`) ran only the 34 constraint jobs per cell that the added 1.8852 ns index brought, keeping the stored records of the rest. The libraries and reports were then written from the stored records with `--reuse`. The README's first command, which makes all of it in one pass, was not run end to end in this form.

| Cell              | Jobs (constraint, delay, capacitance) | 8 by 8 grid (s) | Added 1.8852 ns index (s) | Sum (s) |
|-------------------|----------------------------------------|-----------------|---------------------------|---------|
| `sg13g2_dfrbp_1`  | 162, 126, 3                            | 1710            | 515                       | 2225    |
| `sg13g2_dfrbp_2`  | 162, 126, 3                            | 1376            | 501                       | 1877    |
| `sg13g2_dfrbpq_1` | 162, 63, 3                             | 1486            | 451                       | 1937    |
| All three         |                                        | 4572            | 1467                      | 6039    |

The sg13g2_dfrbp_1 grid of 8 by 8 was run in the previous build with the same benches. A delay job of the Q-only cell runs each output edge once, because there is no other output whose load could slow it. The per-arc record (`tests/gates/arc_record.py record`, 44 arcs of the two libraries at 3 unseen points each, 18 constraint points and 9 delay points) took 193 s on 8 workers. The sample grid (109 jobs) took 335 s on 6 workers in the previous build and was not rerun, because its cell and benches did not change.

## 6 CI

The table below gives the steps of one run of `.ci/run` in a clean clone of commit 696ef26, pinned to 2 cores with `taskset -c 0,1`, with an empty HOME and CI=true, while other runs used the other six cores. The whole run took 48 min 49 s (2929 s), against the 60 min limit. Set-up and the build took the remaining 95 s.

| Step                                                  | Seconds |
|-------------------------------------------------------|---------|
| Unit and script tests (ctest)                         | 36      |
| Sample characterization, 2 workers                    | 716     |
| Determinism, 4 jobs on 1 worker                       | 69      |
| Hold bracket case                                     | 1       |
| Per-arc record against lib/typ                        | 0       |
| Unseen points, 6 constraint and 5 delay points        | 221     |
| Timed paths, 8 paths                                  | 77      |
| Yosys mapping, each flip-flop of each library         | 2       |
| Second simulation, 3 points and 1 delay               | 931     |
| `signoff run` on the sample, notes, 4 faults          | 760     |
| `signoff run` on the sample, pushout                  | 18      |
| `signoff run --only liberty,reference`, both          | 3       |
| Pending list                                          | 0       |

Against the run of commit 8861dc0 (2350 s, sg13g2_dfrbp_1 alone), the second simulation took 441 s more with the point of sg13g2_dfrbpq_1 and the delay of sg13g2_dfrbp_2 in the same pool of 2 workers, and the unseen step 65 s more with its point of sg13g2_dfrbpq_1 and the later last-interval point. Determinism added 69 s and the new timed paths none, because their benches were shortened. Earlier runs showed the same step varying by up to 200 s between runs, so the margin to 60 min is about 11 min.
