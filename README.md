# Slipcq

Slipcq characterizes the sequential standard cells of IHP SG13G2 at transistor level and writes Liberty whose setup and hold values name the criterion that produced them. It is a C++17 program on the libngspice shared API. Each worker process loads a cell's testbench decks once into one ngspice session and runs every search of that cell by altering sources and rerunning the transient.

## 1 Criteria

The notes library follows the reference notes (Lab 6: Sequential circuit element characterization, Parts II, IIIa and IIIb).

| Figure | Definition                                                                                      | Search                                   |
|--------|-------------------------------------------------------------------------------------------------|------------------------------------------|
| Tccq   | clock-to-Q with D settled 1 ns plus one data ramp ahead of the clock                            | one transient                            |
| Tsetup | D-to-clock offset of least D-to-Q delay (min_dq)                                                | narrowing sweep to a span of 50 ps       |
| Tpcq   | clock-to-Q at the min_dq setup                                                                  | one transient                            |
| Thold  | least clock-to-D offset at which Q moves less than 5 % of VDD after the late D edge, with Q held at the captured level and with Q captured from the other level | two bisections to 1 ps, the later is written |

The pushout library holds the industrial criterion, kept for comparison with the notes library.

| Figure         | Definition                                                                                   | Search               |
|----------------|----------------------------------------------------------------------------------------------|----------------------|
| Tsetup pushout | D-to-clock offset at which clock-to-Q reaches 1.10 times Tccq                                | bisection to 1 ps    |
| Thold pushout  | clock-to-D offset of the late D edge at which the data pulse's clock-to-Q reaches 1.10 times its clock-to-Q with the late edge 1 ns plus one data ramp after the clock | bisection to 1 ps |

Every flip-flop run raises the clock with a fast preparatory edge that ends at least 1 ns before the first data ramp, and keeps it high until a fast fall that ends 1 ns before the test edge's ramp starts. At slow data slews the hold from the other level and the pushout hold depend on this 1 ns low phase, and a longer one gives an earlier hold. The latch bench opens GATE once with a fast edge that ends 1 ns before the first data ramp or the closing ramp, whichever starts first.

Each criterion also reports the clock-to-Q that it implies: Tpcq for min_dq, the clock-to-Q of a capture whose data window closes at the glitch hold, and the measured clock-to-Q at each pushout point. A capture counts only when Q crosses 50 % of VDD and ends the run within 5 % of VDD of the new level.

Both libraries hold the four flip-flops and the latch listed below. Each has its setup and hold tables on its refined constraint axis, the clock-to-output delay and slew tables of every output (and the latch's D-to-Q tables), the clear and preset arcs of every output, and every input pin's capacitance. The delays, the clear and preset arcs and the capacitances are the same in both libraries.

| Cell              | Outputs  | Constrained pins (side levels)                                  | Constraint axis (ns)         | Load axis of the delay tables (pF) |
|-------------------|----------|-----------------------------------------------------------------|------------------------------|------------------------------------|
| `sg13g2_dfrbp_1`  | Q, Q_N   | D (RESET_B=1)                                                   | 9 points, 0.0186 to 2.5074   | 0.001 to 0.3                       |
| `sg13g2_dfrbp_2`  | Q, Q_N   | D (RESET_B=1)                                                   | 9 points, 0.0186 to 2.5074   | 0.001 to 0.6 (double drive)        |
| `sg13g2_dfrbpq_1` | Q        | D (RESET_B=1)                                                   | 9 points, 0.0186 to 2.5074   | 0.001 to 0.3                       |
| `sg13g2_sdfbbp_1` | Q, Q_N   | D (SCE=0, SCD=0), SCD (SCE=1, D=0), SCE (D=1, SCD=0 and D=0, SCD=1) | 9 points, 0.0186 to 2.5074 | 0.001 to 0.3                    |
| `sg13g2_dlhq_1`   | Q        | D (none)                                                        | 9 points, 0.0186 to 2.5074   | 0.001 to 0.3                       |

A pin with more than one side state (SCE of the scan cell) is searched in each, and each state has its own setup and hold groups, conditioned by `when` on the levels that tell the states apart (`D & !SCD` and `!D & SCD`, with the matching `sdf_cond`). OpenSTA checks both and uses the larger after interpolating each. The larger of the states taken at each grid point would not interpolate as one table, because the larger state changes inside some intervals. The reports list both states. An SDF file written from these groups holds conditional SCE checks, which do not annotate a simulation model whose SCE check is unconditional. The output sense of each state comes from the cell's next-state function, so SCE rising with D=1, SCD=0 is searched on a falling Q.

The clear and preset arcs run from RESET_B (and SET_B on the scan cell) to each output, typed by the output's new level: RESET_B to Q is `clear` and RESET_B to Q_N is `preset`, and the reverse holds for SET_B. They are measured with the clock idle, from the state in which the output changes. At each point the slowest of four side states (clock idle low or high, data pin low or high) is taken with the other output at the same load, and that state is then run with the other output at the least load and unloaded. The written delay is the largest of those three runs, and the written slew the largest of all six.

The latch `sg13g2_dlhq_1` is transparent while GATE is high. Its test edge is GATE falling, setup and hold are `setup_falling` and `hold_falling`, and every implied delay is a D-to-Q, because Q has followed D before GATE closes. Its delay arcs are D to Q (`combinational`, positive unate, through the open latch) and GATE to Q (`rising_edge`). The three criteria take the latch forms listed below.

| Latch figure   | Definition                                                                                     |
|----------------|------------------------------------------------------------------------------------------------|
| Flat D-to-Q    | D-to-Q with D a settle time and one ramp ahead of the closing edge (the Tccq column of the reports) |
| Tsetup         | latest data edge whose D-to-Q lies at most 1 ps above the flat value, by the narrowing sweep     |
| Thold          | the glitch hold of the flip-flops, on the latch bench                                           |
| Tsetup pushout | offset at which D-to-Q reaches 1.10 times the flat value                                         |
| Thold pushout  | least offset at which Q stays within 10 % of VDD of the captured level after GATE falls          |

Recovery, removal, pulse width, the scan cell's non-sequential SET_B and RESET_B checks and the other corners are not built yet. They are listed, with every other open item, in `signoff/pending`.

## 2 Outputs

The outputs listed below are committed. Each report names the run that made it.

| Path                       | Contents                                                              |
|----------------------------|-----------------------------------------------------------------------|
| `lib/typ/`                 | notes and pushout libraries on the refined grids (main job), and `arc_record.tsv`, the worst unseen-point error of every written arc |
| `lib/sample/`              | both libraries on the CI sample grid (main job), a CI artifact on a 2 by 2 constraint sub-grid with delays on every other shipped slew, and not a library for timing |
| `reports/typ/`             | per-point criteria of every constrained state, three-way comparison with histograms, kit comparison of the delays and of the clear and preset arcs (`<cell>.async.csv`), data tables, sign-off, budget |
| `doc/design_review.rst`    | design review table                                                   |

## 3 Use

Two commands set up a fresh machine (Debian packages, the build) and run everything. The first is the main job. It characterizes the five cells on the refined grid into `lib/typ/` with their reports in `reports/typ/`, checks every written arc at its unseen points against direct runs into `lib/typ/arc_record.tsv` and writes the libraries again with any arc that missed left out, rewrites the committed sample of `sg13g2_dfrbp_1` and `sg13g2_dlhq_1` in `lib/sample/`, and runs sign-off on the full library.

    bash tools/main_job.sh

The second runs the tests, as CI does. It builds, runs the unit and script tests, characterizes the 2 by 2 sample of one flip-flop and the latch afresh into `build/sample/`, reruns a fixed job list on one worker against it byte for byte, checks the per-arc record against the committed libraries, runs the unseen-point gates, the timed paths, the Yosys mapping and the second simulation, runs sign-off, and prints the pending list. The per-arc record check fails when a written arc has no row, when a row's hash differs from the written arc, when a row is over its bound, or when OpenSTA builds no arc for a written timing group.

    bash tools/check.sh

The plots of the reference notes are drawn as PNG into `build/plots/` and are not committed. They are the error histograms of each criterion against the shipped tables (from `reports/typ/sg13g2_dfrbp_1.comparison.csv`), the D-to-Q delay against setup offset at D and CLK 0.0186 ns with the three criteria marked, and the glitch waveforms at that point's hold. They use Debian's python3-matplotlib, which `tools/setup.sh` installs.

    make plots

The machine must have ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, the kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`.

## 4 Sign-off

The project's sign-off is the machine's `signoff` command (kind `models`, kit `ihp-sg13g2`). Slipcq needs it and writes none of its checks. Sign-off judges each cell once per corner, so each library has its own configuration, as listed below.

| Configuration                  | Library                               | Run                                         |
|--------------------------------|---------------------------------------|---------------------------------------------|
| `signoff/sample.toml`          | fresh sample, notes                   | whole in CI, with `[[rebuilt]]` and the planted faults |
| `signoff/sample_pushout.toml`  | fresh sample, pushout                 | whole in CI                                 |
| `signoff/typ.toml`             | `lib/typ/`, notes                     | whole in the main job, liberty and reference in CI |
| `signoff/typ_pushout.toml`     | `lib/typ/`, pushout                   | whole in the main job, liberty and reference in CI |
 Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

## 5 Single points

Each search can be run alone at any slew pair, printed as `name = value`:

    build/main/slipcq point --data-slew 0.0186 --clock-slew 2.5074 --edge rise
    build/main/slipcq delay --slew 0.3294 --load 0.0648
    build/main/slipcq delay --related RESET_B --slew 0.3294 --load 0.0648
    build/main/slipcq point --cell cells/sg13g2_sdfbbp_1.toml --pin 'SCE(D=1,SCD=0)' --data-slew 0.0186 --clock-slew 0.0186 --edge rise
    build/main/slipcq point --cell cells/sg13g2_dlhq_1.toml --data-slew 0.0186 --clock-slew 0.0186 --edge rise
    build/main/slipcq delay --cell cells/sg13g2_dlhq_1.toml --related D --slew 0.3294 --load 0.0648
    build/main/slipcq capacitance
    build/main/slipcq curve --data-slew 0.0186 --clock-slew 0.0186 --from-ps 80 --to-ps 140 --count 40

Every command takes `--cell cells/<name>.toml` (default `sg13g2_dfrbp_1`). `slipcq jobs --grid refined` prints the job keys of a cell's grid. A job list of a grid, one job a line as in `tests/cases/determinism/jobs.txt`, is run and printed as records by `slipcq rerun --grid sample --jobs FILE`. A characterization that was stopped, or whose grid gained points, is completed by `slipcq characterize --resume`, which keeps the stored records in `--run-root` and runs only the jobs they lack. It must only be used where the benches and searches have not changed since the stored records were made, because nothing in a record names the code that made it.

`tools/carry_records.py` rebuilds a cell's records from the committed libraries and per-point reports (each record marked `carried`), so that `--resume` can add jobs or cells to a library whose run folders are gone. It carries the constraint, delay, capacitance and, with `--async`, the clear and preset records. The table values are read exactly from the libraries, and the other figures at the reports' 0.01 ps. A pin with several side states (SCE of sg13g2_sdfbbp_1) is carried state by state from the timing group whose `when` names the levels of the state's label (`D & !SCD` for `SCE(D=1,SCD=0)`), and a library that holds one group for several states is refused. A table that the per-arc record left out of the library is carried from its report alone. A latch is carried from its `setup_falling` and `hold_falling` tables and its D-to-Q and GATE-to-Q arcs. Error columns of the reports written from carried records, and the error medians taken from them, can differ by 0.01 in the last digit from the run that made them.
