#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py -- kit error histograms, setup curve and glitch waveforms
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import subprocess
import sys

COMPARISON_COLUMNS = [
    "cell", "pin", "edge", "data_slew_ns", "clock_slew_ns", "criterion", "constraint", "value_ps",
    "at_window_end", "implied_clock_to_q_ps", "runs", "shipped_ps", "error_ps", "error_pct",
]
CONSTRAINTS = {"min_dq": ("setup",), "glitch": ("hold",), "pushout": ("setup", "hold")}
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
CURVE_COLUMNS = ["setup_ps", "captured", "clock_to_q_ps", "data_to_q_ps"]
WAVE_COLUMNS = ["time_ps", "clock_v", "data_v", "q_v"]
GLITCH_COLUMNS = ["bench", "hold_ps", "disturbed", "rail_v", "band_v", "enter_by_ps", "excursion_v"]
POINT_FIELDS = [
    "tccq_ps", "boundary_ps", "setup_ps", "tpcq_ps", "hold_ps", "pushout_setup_ps",
    "pushout_setup_clock_to_q_ps", "pushout_hold_ps",
]
PUSHOUT_RATIO = 1.10

# Safety net only; a run that hits it fails
RUN_TIMEOUT = 3600


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} '{text}' is not finite")
    return value


def optional_number(text, where, name, empty=("-",)):
    return None if text in empty else number(text, where, name)


def read_table(path, columns, exact=False):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: not a CSV file ({error})") from None
    if not rows:
        raise PlotError(f"{path}: empty file")
    header = rows[0]
    if len(set(header)) != len(header):
        raise PlotError(f"{path}: repeated column in the header")
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: missing column {', '.join(missing)}")
    if exact and header != columns:
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    records = []
    for line, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(header):
            raise PlotError(f"{path}:{line}: {len(row)} fields, the header has {len(header)}")
        records.append((f"{path}:{line}", dict(zip(header, row))))
    return records


def read_comparison(path):
    rows = []
    seen = set()
    for where, field in read_table(path, COMPARISON_COLUMNS):
        row = {"cell": field["cell"], "pin": field["pin"]}
        if not row["cell"] or not row["pin"]:
            raise PlotError(f"{where}: empty cell or pin")
        if field["edge"] not in TABLES:
            raise PlotError(f"{where}: unknown edge '{field['edge']}'")
        row["edge"] = field["edge"]
        criterion, constraint = field["criterion"], field["constraint"]
        if criterion not in CONSTRAINTS:
            raise PlotError(f"{where}: unknown criterion '{criterion}'")
        if constraint not in CONSTRAINTS[criterion]:
            raise PlotError(f"{where}: criterion {criterion} has no {constraint} constraint")
        row["criterion"], row["constraint"] = criterion, constraint
        for name in ("data_slew_ns", "clock_slew_ns"):
            row[name] = number(field[name], where, name)
            if row[name] <= 0:
                raise PlotError(f"{where}: {name} is not positive")
        for name in ("value_ps", "shipped_ps", "error_ps"):
            row[name] = optional_number(field[name], where, name)
        row["implied_clock_to_q_ps"] = optional_number(
            field["implied_clock_to_q_ps"], where, "implied_clock_to_q_ps", ("-", "none"))
        row["error_pct"] = optional_number(field["error_pct"], where, "error_pct", ("", "-"))
        if row["error_ps"] is not None and (row["value_ps"] is None or row["shipped_ps"] is None):
            raise PlotError(f"{where}: an error without both a value and a shipped value")
        key = (row["cell"], row["pin"], row["edge"], row["data_slew_ns"], row["clock_slew_ns"],
               criterion, constraint)
        if key in seen:
            raise PlotError(f"{where}: second row for the same point, criterion and constraint")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def error_groups(rows):
    """Errors in ps by (criterion, constraint, table), in criterion order."""
    groups = {}
    for criterion, constraints in CONSTRAINTS.items():
        for constraint in constraints:
            for edge, table in TABLES.items():
                values = [row["error_ps"] for row in rows
                          if (row["criterion"], row["constraint"], row["edge"]) == (criterion, constraint, edge)
                          and row["error_ps"] is not None]
                if any((row["criterion"], row["constraint"], row["edge"]) == (criterion, constraint, edge)
                       for row in rows):
                    groups[(criterion, constraint, table)] = values
    if not any(groups.values()):
        raise PlotError("no row has an error against a shipped table")
    return groups


def read_point(text):
    values = {}
    for line in text.splitlines():
        if " = " not in line:
            raise PlotError(f"slipcq point: unparsed line '{line}'")
        name, value = line.split(" = ", 1)
        values[name.strip()] = value.strip()
    point = {}
    for name in POINT_FIELDS:
        if name not in values:
            raise PlotError(f"slipcq point: no {name}")
        point[name] = number(values[name], "slipcq point", name)
    for search in ("boundary", "setup", "hold", "pushout_setup", "pushout_hold"):
        if values.get(f"{search}_ok") != "1":
            raise PlotError(f"slipcq point: {search} search did not succeed")
        point[f"{search}_at_window_end"] = values.get(f"{search}_at_window_end") == "1"
    return point


def read_curve(path):
    samples = []
    for where, field in read_table(path, CURVE_COLUMNS, exact=True):
        setup = number(field["setup_ps"], where, "setup_ps")
        if field["captured"] == "1":
            samples.append((setup, number(field["clock_to_q_ps"], where, "clock_to_q_ps"),
                            number(field["data_to_q_ps"], where, "data_to_q_ps")))
        elif field["captured"] == "0" and field["clock_to_q_ps"] == field["data_to_q_ps"] == "none":
            samples.append((setup, None, None))
        else:
            raise PlotError(f"{where}: garbled capture fields")
    if not samples:
        raise PlotError(f"{path}: empty curve")
    if all(sample[1] is None for sample in samples):
        raise PlotError(f"{path}: no offset of the curve captures")
    return samples


def read_wave(path):
    columns = {name: [] for name in WAVE_COLUMNS}
    for where, field in read_table(path, WAVE_COLUMNS, exact=True):
        for name in WAVE_COLUMNS:
            columns[name].append(number(field[name], where, name))
    time = columns["time_ps"]
    if len(time) < 2:
        raise PlotError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path}: time does not increase")
    return columns


def read_verdicts(path):
    verdicts = {}
    for where, field in read_table(path, GLITCH_COLUMNS, exact=True):
        bench = field["bench"]
        if bench not in ("held", "other") or bench in verdicts:
            raise PlotError(f"{where}: unknown or repeated bench '{bench}'")
        if field["disturbed"] not in ("0", "1"):
            raise PlotError(f"{where}: disturbed is not 0 or 1")
        verdicts[bench] = {
            "hold_ps": number(field["hold_ps"], where, "hold_ps"),
            "disturbed": field["disturbed"] == "1",
            "rail_v": number(field["rail_v"], where, "rail_v"),
            "band_v": number(field["band_v"], where, "band_v"),
            "enter_by_ps": optional_number(field["enter_by_ps"], where, "enter_by_ps"),
            "excursion_v": optional_number(field["excursion_v"], where, "excursion_v"),
        }
    if set(verdicts) != {"held", "other"}:
        raise PlotError(f"{path}: needs one row for each of held and other")
    return verdicts


def last_crossing(time, value, level):
    for index in range(len(time) - 1, 0, -1):
        before, after = value[index - 1], value[index]
        if (before - level) * (after - level) <= 0 and before != after:
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
    return None


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError(f"matplotlib is missing from {sys.executable} "
                        "(Debian's python3-matplotlib serves /usr/bin/python3)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.savefig(path, dpi=110)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise PlotError(f"{path}: nothing written")
    print(f"wrote {path}")


def bin_edges(values):
    low, high = min(values), max(values)
    for width in (1, 2, 5, 10, 20, 50, 100, 200, 500):
        if (high - low) / width <= 25:
            break
    first = math.floor(low / width)
    last = math.floor(high / width) + 1
    return [index * width for index in range(first, last + 1)]


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def draw_histograms(groups, path, title):
    plt = pyplot()
    keys = list(groups)
    columns = 2
    rows = (len(keys) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(11, 3.2 * rows), squeeze=False)
    for index, key in enumerate(keys):
        axis = axes[index // columns][index % columns]
        criterion, constraint, table = key
        values = groups[key]
        axis.set_title(f"{criterion} {constraint}, {table}")
        axis.set_xlabel("error against the shipped table (ps)")
        axis.set_ylabel("points")
        if not values:
            axis.text(0.5, 0.5, "no point with a shipped value", ha="center", va="center",
                      transform=axis.transAxes)
            continue
        counts, _, _ = axis.hist(values, bins=bin_edges(values), color="tab:blue", edgecolor="black")
        axis.set_ylim(0, 1.3 * max(counts))
        axis.yaxis.get_major_locator().set_params(integer=True)
        middle = median(values)
        axis.axvline(middle, color="tab:red", linestyle="--", label=f"median {middle:.2f} ps")
        axis.axvline(0, color="gray", linewidth=0.8)
        axis.legend(title=f"{len(values)} points", fontsize=8)
    for index in range(len(keys), rows * columns):
        axes[index // columns][index % columns].axis("off")
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def draw_curve(samples, point, path, title):
    plt = pyplot()
    captured = [sample for sample in samples if sample[1] is not None]
    lost = [sample[0] for sample in samples if sample[1] is None]
    setups = [sample[0] for sample in captured]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(10, 8), sharex=True)

    # D-to-Q
    top.plot(setups, [sample[2] for sample in captured], "o-", markersize=3, label="D-to-Q")
    ceiling = max(sample[2] for sample in captured)
    if lost:
        top.plot(lost, [ceiling] * len(lost), "x", color="black", label="no capture")
    least = point["setup_ps"] + point["tpcq_ps"]
    top.plot([point["setup_ps"]], [least], "*", color="tab:red", markersize=12,
             label=f"min_dq: D-to-Q {least:.1f} ps")
    top.set_ylabel("D-to-Q delay (ps)")

    # Clock-to-Q
    bottom.plot(setups, [sample[1] for sample in captured], "o-", markersize=3, label="clock-to-Q")
    if lost:
        bottom.plot(lost, [max(sample[1] for sample in captured)] * len(lost), "x", color="black",
                    label="no capture")
    bottom.axhline(point["tccq_ps"], color="gray", linestyle=":", label=f"Tccq {point['tccq_ps']:.1f} ps")
    bottom.axhline(PUSHOUT_RATIO * point["tccq_ps"], color="tab:green", linestyle=":",
                   label=f"{PUSHOUT_RATIO:.2f} Tccq")
    bottom.plot([point["setup_ps"]], [point["tpcq_ps"]], "*", color="tab:red", markersize=12,
                label=f"Tpcq {point['tpcq_ps']:.1f} ps")
    bottom.plot([point["pushout_setup_ps"]], [point["pushout_setup_clock_to_q_ps"]], "D", color="tab:green",
                label=f"pushout clock-to-Q {point['pushout_setup_clock_to_q_ps']:.1f} ps")
    bottom.set_ylabel("clock-to-Q delay (ps)")
    bottom.set_xlabel("setup offset, D 50 % ahead of CLK 50 % (ps)")

    # Criteria
    marks = [("capture boundary", "boundary", "black", "-."),
             ("min_dq setup", "setup", "tab:red", "--"),
             ("pushout setup", "pushout_setup", "tab:green", "--")]
    for label, search, color, style in marks:
        value = point[f"{search}_ps"]
        flag = ", at window end" if point[f"{search}_at_window_end"] else ""
        for axis in (top, bottom):
            axis.axvline(value, color=color, linestyle=style, linewidth=1,
                         label=f"{label} {value:.1f} ps{flag}" if axis is top else None)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def draw_waves(held, other, verdicts, point, path, title):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(10, 11))
    hold = verdicts["held"]["hold_ps"]
    start = min(-300.0, hold - 200.0)
    names = {"held": "Q held at the captured level", "other": "Q captured from the other level"}

    for axis, bench, wave in ((axes[0], "held", held), (axes[1], "other", other)):
        verdict = verdicts[bench]
        axis.plot(wave["time_ps"], wave["clock_v"], label="CLK", color="tab:gray")
        axis.plot(wave["time_ps"], wave["data_v"], label="D", color="tab:blue")
        axis.plot(wave["time_ps"], wave["q_v"], label="Q", color="tab:red")
        rail, band = verdict["rail_v"], verdict["band_v"]
        axis.axhspan(rail - band, rail + band, color="tab:red", alpha=0.12, label="5 % band")
        axis.axvline(point["hold_ps"], color="black", linestyle="--", linewidth=1,
                     label=f"glitch hold {point['hold_ps']:.1f} ps")
        axis.axvline(point["pushout_hold_ps"], color="tab:green", linestyle="--", linewidth=1,
                     label=f"pushout hold {point['pushout_hold_ps']:.1f} ps")
        if verdict["enter_by_ps"] is not None:
            axis.axvline(verdict["enter_by_ps"], color="tab:purple", linestyle=":", linewidth=1,
                         label="Q inside the band by")
        state = "disturbed" if verdict["disturbed"] else "undisturbed"
        axis.set_title(f"{names[bench]}, late D edge at {verdict['hold_ps']:.1f} ps: {state}")
        axis.set_xlim(start, wave["time_ps"][-1])
        axis.set_xlabel("time from the CLK test edge at 50 % (ps)")
        axis.set_ylabel("voltage (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="center right")

    # Held Q close up, where the hump is far below the band
    verdict = verdicts["held"]
    shown = [index for index, time in enumerate(held["time_ps"]) if time >= start]
    axes[2].plot([held["time_ps"][index] for index in shown],
                 [1e3 * (held["q_v"][index] - verdict["rail_v"]) for index in shown], color="tab:red")
    axes[2].axvline(point["hold_ps"], color="black", linestyle="--", linewidth=1)
    axes[2].set_xlim(start, held["time_ps"][-1])
    largest = verdict["excursion_v"]
    axes[2].set_title(f"Q held: excursion from its rail, largest {1e3 * largest:.3f} mV, "
                      f"band {1e3 * verdict['band_v']:.0f} mV")
    axes[2].set_xlabel("time from the CLK test edge at 50 % (ps)")
    axes[2].set_ylabel("Q minus rail (mV)")
    axes[2].grid(True, alpha=0.3)
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command):
    print("running " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise PlotError(f"{command[0]}: not found; build with bash tools/setup.sh") from None
    except subprocess.TimeoutExpired:
        raise PlotError(f"{' '.join(command[:2])}: no answer within {RUN_TIMEOUT} s") from None
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command[:2])} exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def point_plots(arguments):
    out = arguments.out
    slews = ["--data-slew", arguments.data_slew, "--clock-slew", arguments.clock_slew,
             "--edge", arguments.edge, "--pin", arguments.pin, "--cell", arguments.cell,
             "--corner", arguments.corner, "--run-root", arguments.run_root]
    text = run([arguments.slipcq, "point"] + slews)
    with open(os.path.join(out, "point.txt"), "w", encoding="utf-8") as handle:
        handle.write(text)
    point = read_point(text)

    first = point["boundary_ps"] - arguments.before_ps
    last = max(point["setup_ps"], point["pushout_setup_ps"]) + arguments.after_ps
    waves = os.path.join(out, "waves")
    curve = run([arguments.slipcq, "curve"] + slews +
                ["--from-ps", f"{first:.3f}", "--to-ps", f"{last:.3f}", "--count", str(arguments.count),
                 "--hold-ps", f"{point['hold_ps']:.3f}", "--waves", waves])
    curve_path = os.path.join(out, "curve.csv")
    with open(curve_path, "w", encoding="utf-8") as handle:
        handle.write(curve)
    samples = read_curve(curve_path)
    if len(samples) != arguments.count:
        raise PlotError(f"{curve_path}: {len(samples)} offsets, {arguments.count} asked for")

    held = read_wave(os.path.join(waves, "held.csv"))
    other = read_wave(os.path.join(waves, "other.csv"))
    verdicts = read_verdicts(os.path.join(waves, "glitch.csv"))

    # The late D edge must sit where the hold mark is drawn
    for name, wave in (("held", held), ("other", other)):
        edge = last_crossing(wave["time_ps"], wave["data_v"], 0.5 * max(wave["clock_v"]))
        if edge is None or abs(edge - point["hold_ps"]) > 0.5:
            raise PlotError(f"{name} waveform: late D edge at {edge} ps, not at the glitch hold "
                            f"{point['hold_ps']:.3f} ps")

    where = (f"{os.path.basename(arguments.cell).removesuffix('.toml')} {arguments.pin} {arguments.edge}, "
             f"D {arguments.data_slew} ns, CLK {arguments.clock_slew} ns")
    draw_curve(samples, point, os.path.join(out, "setup_curve.png"), f"Capture bench across setup, {where}")
    draw_waves(held, other, verdicts, point, os.path.join(out, "glitch_waves.png"),
               f"Glitch benches at the glitch hold, {where}")


def main(argv):
    parser = argparse.ArgumentParser(description="Plots of the kit comparison and of one slew point")
    parser.add_argument("--comparison", default="reports/typ/sg13g2_dfrbp_1.comparison.csv")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--slipcq", default="build/main/slipcq")
    parser.add_argument("--run-root", default="build/plots/run")
    parser.add_argument("--corner", default="corners/typ.toml")
    parser.add_argument("--cell", default="cells/sg13g2_dfrbp_1.toml")
    parser.add_argument("--pin", default="D")
    parser.add_argument("--edge", default="rise", choices=["rise", "fall"])
    parser.add_argument("--data-slew", default="0.0186", help="ns")
    parser.add_argument("--clock-slew", default="0.0186", help="ns")
    parser.add_argument("--count", type=int, default=40, help="setup offsets of the curve")
    parser.add_argument("--before-ps", type=float, default=20.0, help="curve start ahead of the boundary")
    parser.add_argument("--after-ps", type=float, default=100.0, help="curve end beyond the later setup")
    parser.add_argument("--histograms-only", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        os.makedirs(arguments.out, exist_ok=True)
        groups = error_groups(read_comparison(arguments.comparison))
        draw_histograms(groups, os.path.join(arguments.out, "histograms.png"),
                        f"Error against the shipped tables, {os.path.basename(arguments.comparison)}")
        if not arguments.histograms_only:
            point_plots(arguments)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
