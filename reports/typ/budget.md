# Run budget

## 1 Simulations per constraint point

Each constraint point runs one Tccq transient, a capture-boundary bisection, the narrowing min_dq sweep with its Tpcq run, two glitch-hold bisections (Q held, and Q captured from the other level) with the implied clock-to-Q run, the setup pushout bisection, the hold reference run and the hold pushout bisection. The counts below come from the main job's run of the refined grid (reports/typ/sg13g2_dfrbp_1.summary.txt), rising and falling data edges alike. The total also counts Tpcq, the glitch hold's clock-to-Q run and the hold reference run.

| Slew pair D / CLK (ns) | Tccq | Boundary | min_dq | Glitch (both levels) | Pushout setup | Pushout hold | Total |
|------------------------|------|----------|--------|----------------------|---------------|--------------|-------|
| 0.0186 / 0.0186        | 1    | 13       | 26     | 26                   | 13            | 13           | 95    |
| 0.0186 / 2.5074        | 1    | 15       | 26     | 30                   | 15            | 15           | 105   |
| 2.5074 / 0.0186        | 1    | 15       | 26     | 32                   | 15            | 16           | 108   |
| 2.5074 / 2.5074        | 1    | 16       | 26     | 32                   | 16            | 16           | 110   |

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

## 5 Main job and CI

The main job's refined grid (257 jobs: 128 constraint points by all three criteria, 126 delay points, 3 pin capacitances) took 1710 s on 6 workers of an 8-core machine, while other runs shared the machine. Its sample grid (109 jobs) took 335 s on the same 6 workers. Both libraries are written from one set of records.

The table below gives the steps of one run of `.ci/run` in a clean clone of commit 8861dc0, pinned to 2 cores with `taskset -c 0,1`, with an empty HOME and CI=true. The whole run took 39 min 10 s (2350 s), against the 60 min limit. Set-up and the build, with a warm compiler cache, took the remaining 93 s.

| Step                                          | Seconds |
|-----------------------------------------------|---------|
| Unit and script tests (ctest)                 | 17      |
| Sample characterization, 2 workers            | 745     |
| Hold bracket case                             | 1       |
| Unseen constraint and delay points            | 156     |
| Timed flip-flop paths                         | 89      |
| Yosys mapping                                 | 1       |
| Second simulation                             | 490     |
| `signoff run` on the sample, notes, 4 faults  | 743     |
| `signoff run` on the sample, pushout          | 12      |
| `signoff run --only liberty,reference`, both  | 2       |
| Pending list                                  | 1       |

The first build's run (commit 1c3a223, before the pushout criterion) took 1505 s. Against it, the sample took 103 s more with the pushout searches and the second simulation 150 s more with the pushout checks. Sign-off's planted faults took 731 s against 225 s, because one of the two new faults runs the one-point second simulation on a fresh build of a faulted copy, and the existing point-check fault now also runs the pushout decks.

A second run of the same kind, on commit 4e02993 (the same searches after a refactor of the plot benches), took 2519 s. Its longest steps took 651 s (sample), 202 s (unseen points), 691 s (second simulation) and 766 s (sign-off on the sample), so the same work varies by up to 200 s a step between runs.
