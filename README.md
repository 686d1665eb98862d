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

The library also holds the clock-to-Q and clock-to-Q_N delay and slew tables and the pin capacitances. The clock-to-Q pushout criterion, the other four cells of the plan and the other corners are not built yet. They are listed, with every other open item, in `signoff/pending`.

## 2 Outputs

The outputs listed below are committed. Each report names the run that made it.

| Path                       | Contents                                                              |
|----------------------------|-----------------------------------------------------------------------|
| `lib/typ/`                 | notes library on the refined grids (main job)                         |
| `lib/sample/`              | notes library on the CI sample grid (main job)                        |
| `reports/typ/`             | per-point criteria, kit comparison, data tables, sign-off, budget     |
| `doc/design_review.rst`    | design review table                                                   |

## 3 Use

Two commands set up a fresh machine (Debian packages, the build) and run everything. The first is the main job. It characterizes the refined grid into `lib/typ/` with its reports in `reports/typ/`, rewrites the committed sample in `lib/sample/`, and runs sign-off on the full library.

    bash tools/main_job.sh

The second runs the tests, as CI does. It builds, runs the unit and script tests, characterizes the 2 by 2 sample afresh into `build/sample/`, runs the unseen-point gates, the timed flip-flop paths, the Yosys mapping and the second simulation, runs sign-off, and prints the pending list.

    bash tools/check.sh

The machine must have ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, the kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`.

## 4 Sign-off

The project's sign-off is the machine's `signoff` command (kind `models`, kit `ihp-sg13g2`), configured in `signoff/sample.toml` and `signoff/typ.toml`. Slipcq needs it and writes none of its checks. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

## 5 Single points

Each search can be run alone at any slew pair, printed as `name = value`:

    build/main/slipcq point --data-slew 0.0186 --clock-slew 2.5074 --edge rise
    build/main/slipcq delay --slew 0.3294 --load 0.0648
    build/main/slipcq capacitance
