# Run budget

## 1 Simulations per constraint point

Each constraint point runs one Tccq transient, a capture-boundary bisection, the narrowing min_dq sweep with its Tpcq run, and two glitch-hold bisections (Q held, and Q captured from the other level) with the implied clock-to-Q run. The counts below come from the main job's run of the refined grid (reports/typ/sg13g2_dfrbp_1.summary.txt), rising and falling data edges alike.

| Slew pair D / CLK (ns) | Tccq | Boundary | min_dq | Glitch (both levels) | Total |
|------------------------|------|----------|--------|----------------------|-------|
| 0.0186 / 0.0186        | 1    | 13       | 26     | 26                   | 68    |
| 0.0186 / 2.5074        | 1    | 15       | 26     | 30                   | 74    |
| 2.5074 / 0.0186        | 1    | 15       | 26     | 32                   | 76    |
| 2.5074 / 2.5074        | 1    | 16       | 26     | 32                   | 77    |

## 2 Seconds per transient

The figures below are the wall time of one `slipcq point` run on one otherwise idle core, divided by its transients (rising data edge, 5 ps maximum step, deck loading included).

| Slew pair D / CLK (ns) | Transients | Wall time (s) | Seconds per transient |
|------------------------|------------|---------------|-----------------------|
| 0.0186 / 0.0186        | 68         | 26.8          | 0.39                  |
| 2.5074 / 2.5074        | 77         | 78.9          | 1.02                  |

## 3 Transient step

`slipcq convergence` (reports/typ/convergence.txt) compares crossing times with a 0.1 ps-step run at the fastest and the slowest slew pair. The searches use the largest step within 0.2 ps, which is 5 ps (worst 0.10 ps; 10 ps gave 0.45 ps). The delay bench uses 1 ps per 10 fF of output load, at least 0.5 ps and at most 5 ps, and its 20, 50 and 80 % crossings lie within 0.039 ps of the 0.1 ps-step run at 1 fF and 23.4 fF.

## 4 Session memory

`slipcq memory --runs 40` (reports/typ/memory.txt) found the resident size of one session unchanged after 40 capture runs (33612 kB after the first run and after the fortieth).

## 5 Main job and CI

The main job's refined grid (257 jobs: 128 constraint points, 126 delay points, 3 pin capacitances) took 1302 s on 6 workers of an 8-core machine.

The table below gives the steps of one run of `.ci/run` in a clean clone of commit 1c3a223, pinned to 2 cores with `taskset -c 0,1`, with an empty HOME and CI=true. The whole run took 25 min 5 s (1505 s), against the 60 min limit. Set-up and the build, with a cold compiler cache, took the remaining 94 s. The hold-bracket step was added after this run.

| Step                                   | Seconds |
|----------------------------------------|---------|
| Unit and script tests (ctest)          | 11      |
| Sample characterization, 2 workers     | 642     |
| Unseen constraint and delay points     | 136     |
| Timed flip-flop paths                  | 54      |
| Yosys mapping                          | 1       |
| Second simulation                      | 340     |
| `signoff run` on the sample, 2 faults  | 225     |
| `signoff run --only liberty,reference` | 1       |
| Pending list                           | 1       |
