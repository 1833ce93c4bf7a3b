import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

from railamp import large_step
from railamp import variants

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)")
RUN_LINE = re.compile(r"^(\w+) (\S+)((?: [\w.]+=\S+)*): (.*)$")
SUMMARY = re.compile(r"\w+=\S+?(?:, \w+=\S+?)*(?: and \d+ more)?")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class RecordError(ValueError):
    pass


class Run(NamedTuple):
    bench: str
    corner: str
    changes: dict
    fault: str
    values: dict


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise RecordError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def folder_values(folder):
    # a deck's run prints to run.log, a command bench's to command.log
    log = folder / "run.log"
    if not log.is_file():
        log = folder / "command.log"
    if not log.is_file():
        raise RecordError(f"{folder} has neither run.log nor command.log")
    values = printed_values(log.read_text(errors="replace"))
    post = folder / "post.log"
    if post.is_file():
        values |= printed_values(post.read_text(errors="replace"))
    return values


def agrees(shown, value):
    try:
        number = float(shown)
    except ValueError:
        return False
    return abs(number - value) <= 1e-4 * max(abs(number), abs(value)) + 1e-12


def read_runs(log_path, runs_folder):
    """Every run that signoff sim reported, with its figures read in full from its run folder.

    signoff prints figures to five digits, so they serve only to check that
    the folder belongs to the line.
    """
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise RecordError(f"{log_path}: cannot read ({error.strerror})") from None

    runs = []
    for line in text.splitlines():
        match = RUN_LINE.match(line)
        if not match:
            continue
        bench, corner, changes_text, summary = match.groups()
        point = " ".join([corner, *changes_text.split()])
        changes = dict(word.split("=", 1) for word in changes_text.split())
        if not SUMMARY.fullmatch(summary):
            runs.append(Run(bench, corner, changes, summary, {}))
            continue
        folder = Path(runs_folder) / "spec" / bench / re.sub(r"[^\w.+-]", "_", point)
        values = folder_values(folder)
        for pair in summary.split(", "):
            name, shown = pair.split(" and ")[0].split("=", 1)
            if shown == "none":
                values.pop(name, None)
            elif name not in values or not agrees(shown, values[name]):
                raise RecordError(f"{folder}: {name} does not agree with the line '{line}'")
        runs.append(Run(bench, corner, changes, "", values))
    if not runs:
        raise RecordError(f"{log_path}: no run reported")
    return runs


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def corner_names(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise RecordError("the configuration has no [[corner]] entries")
    return names


def table(header, rows):
    """Aligned columns. A row shorter than the header ends in one cell that spans the rest."""
    rows = [header, *rows]
    widths = [0] * len(header)
    for row in rows:
        for column, cell in enumerate(row if len(row) == len(header) else row[:-1]):
            widths[column] = max(widths[column], len(cell))
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def minutes(seconds):
    return f"{seconds // 60} min {seconds % 60} s"


def heading(options, runs):
    lines = [f"command: {options.command}"]
    if options.commit:
        lines.append(f"commit: {options.commit}")
    cores = re.search(r"(?:^|\s)-j\s*(\d+)", options.command)
    parallel = f", at most {cores[1]} ngspice runs at a time" if cores else ""
    lines.append(f"time: {minutes(options.seconds)} for {len(runs)} runs{parallel}")
    return lines + [""]


# large steps

class Case(NamedTuple):
    corner: str
    load: float
    step: float
    run: Run

    @property
    def settles(self):
        values = self.run.values
        return (
            not self.run.fault
            and values.get("fall_settled") == 1
            and values.get("rise_settled") == 1
            and values.get("oscillating_plateaus") == 0
        )


LARGE_STEP_FIGURES = [
    "excursion_pct", "fall_settled", "settle_fall_ns", "rise_settled", "settle_rise_ns",
    "oscillating_plateaus", "tail_pp_mv", "out1_min_v", "out1_max_v",
]


def large_step_cases(runs, corners):
    cases = []
    for run in runs:
        if run.bench != "large_step":
            raise RecordError(f"unexpected bench {run.bench}")
        if run.corner not in corners:
            raise RecordError(f"corner {run.corner} is not in the configuration")
        if set(run.changes) != {"cload", "vstep"}:
            raise RecordError(f"run at {run.corner} sets {sorted(run.changes)}, not cload and vstep")
        if not run.fault:
            missing = [name for name in LARGE_STEP_FIGURES if name not in run.values]
            if missing:
                run = run._replace(fault=f"no figure {', '.join(missing)}")
        cases.append(Case(run.corner, spice_number(run.changes["cload"]), spice_number(run.changes["vstep"]), run))
    cases.sort(key=lambda case: (corners.index(case.corner), case.load, case.step))
    return cases


def picofarads(load):
    return f"{load * 1e12:g} pF"


def edge_text(values, name):
    if values[f"{name}_settled"] != 1:
        return "no"
    return f"{values[f'settle_{name}_ns']:.0f} ns"


def load_range(cases):
    loads = sorted({case.load for case in cases})
    good = [load for load in loads if all(case.settles for case in cases if case.load == load)]
    if not good:
        return "no load settles every step at every corner"
    first, last = loads.index(good[0]), loads.index(good[-1])
    if loads[first : last + 1] != good:
        return "every step settles at every corner at " + ", ".join(map(picofarads, good)) + " only, not between them"
    if good[0] == good[-1]:
        return f"every step settles at every corner at {picofarads(good[0])} only"
    return f"every step settles at every corner from {picofarads(good[0])} to {picofarads(good[-1])}"


def netlist_source(config, command):
    layout = config.get("library", {}).get("layout")
    if layout and not re.search(r"(?:^|\s)--schematic(?:\s|$)", command):
        return f"the netlist extracted from {layout}"
    return "the schematic"


def large_step_record(options):
    config = read_toml(options.config)
    corners = corner_names(config)
    cases = large_step_cases(read_runs(options.log, options.runs), corners)

    lines = heading(options, cases)
    band = large_step.BAND_FRACTION * 100
    tail = large_step.TAIL_SECONDS * 1e6
    lines += [
        "Every case is a 20 us transient of benches/large_step.sp in the gain of -1, with the output",
        "centred on 0.9 V, a falling and then a rising output edge. An edge settles when the output stays",
        f"within {band:g} % of the step around its final value, the mean of the last {tail:g} us of the plateau,",
        "and the time runs from the input's 50 % point. The excursion is that of the worse edge beyond its",
        "final value, in percent of the step. A sustained oscillation is an output peak-to-peak above",
        f"{large_step.OSCILLATION_VOLTS * 1e3:g} mV over the last {tail:g} us of a plateau, with at least "
        f"{large_step.OSCILLATION_CROSSINGS} crossings of its mean.",
        f"The amplifier is simulated as {netlist_source(config, options.command)}.",
        "",
    ]

    rows = []
    for case in cases:
        prefix = [case.corner, picofarads(case.load), f"{case.step * 1e3:g} mV"]
        values = case.run.values
        if case.run.fault:
            rows.append(prefix + ["run failed: " + case.run.fault])
            continue
        rows.append(prefix + [
            f"{values['excursion_pct']:.1f} %",
            edge_text(values, "fall"),
            edge_text(values, "rise"),
            f"{values['tail_pp_mv']:.3f} mV",
            "yes" if values["oscillating_plateaus"] else "no",
            f"{values['out1_min_v']:.2f} to {values['out1_max_v']:.2f} V",
        ])
    header = ["corner", "load", "step", "excursion", "fall", "rise", "tail p-p", "oscillation", "out1"]
    lines += table(header, rows) + [""]

    rows = []
    for load in sorted({case.load for case in cases}):
        chosen = [case for case in cases if case.load == load]
        failing = [case for case in chosen if not case.settles]
        oscillating = [case for case in chosen if not case.run.fault and case.run.values["oscillating_plateaus"]]
        failed = [case for case in chosen if case.run.fault]
        corners_failing = [name for name in corners if any(case.corner == name for case in failing)]
        rows.append([
            picofarads(load), str(len(chosen)), str(len(chosen) - len(failing)), str(len(oscillating)),
            str(len(failed)), ", ".join(corners_failing) or "none",
        ])
    lines += table(["load", "cases", "settled", "oscillating", "failed runs", "corners with a case that does not settle"], rows)
    lines += ["", f"load range: {load_range(cases)}"]
    return lines, any(case.run.fault for case in cases)


# crossings

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    raise RecordError(f"row {row.get('name')} has neither min nor max")


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    # a lone max of zero or more met only by a negative figure is a sign error, not a pass
    return not ("max" in row and "min" not in row and row["max"] >= 0 and value < 0)


def row_cells(row, runs_by_point, benches, corners):
    bench, _, figure = row["figure"].partition(".")
    if row.get("samples"):
        return ["mismatch row, not run at the crossings"], False
    if bench not in benches:
        return [f"bench {bench} is not run at the crossings"], False
    cells = []
    missing = False
    for corner in corners:
        run = runs_by_point.get((bench, corner))
        if run is None or run.fault:
            cells.append("run failed")
            missing = True
        elif figure not in run.values:
            cells.append("no figure")
            missing = True
        else:
            value = run.values[figure]
            if row.get("corners"):
                cells.append(f"{value:.4g} ({', '.join(row['corners'])} only)")
            else:
                cells.append(f"{value:.4g} {'met' if meets(row, value) else 'missed'}")
    return cells, missing


def rows_table(rows, runs_by_point, benches, corners):
    lines = []
    missing = False
    for row in rows:
        name = row["name"] + " (stretch)" * bool(row.get("stretch"))
        cells, row_missing = row_cells(row, runs_by_point, benches, corners)
        missing |= row_missing
        lines.append([name, row["figure"], limit_text(row), *cells])
    return table(["row", "figure", "limit", *corners], lines), missing


def crossings_record(options):
    config = read_toml(options.config)
    corners = corner_names(config)
    benches = [bench["name"] for bench in config.get("bench", [])]
    limits = read_toml(options.limits).get("spec", [])
    project = read_toml(options.project).get("spec", []) if options.project else []
    if not limits:
        raise RecordError(f"{options.limits} has no [[spec]] rows")
    runs = read_runs(options.log, options.runs)
    runs_by_point = {}
    for run in runs:
        if run.changes:
            raise RecordError(f"run {run.bench} at {run.corner} changes {sorted(run.changes)}")
        if run.corner not in corners or run.bench not in benches:
            raise RecordError(f"run {run.bench} at {run.corner} is not in {options.config}")
        runs_by_point[(run.bench, run.corner)] = run
    absent = [f"{bench} at {corner}" for bench in benches for corner in corners if (bench, corner) not in runs_by_point]
    if absent:
        raise RecordError(f"no run of {', '.join(absent)}")

    lines = heading(options, runs)
    rows = []
    for corner in config["corner"]:
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res')}, cap {corner.get('cap')}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    lines += table(["crossing", "process", "vdd", "temp", "passives"], rows) + [""]

    lines += [f"Rows of {options.limits}", ""]
    limit_lines, missing = rows_table(limits, runs_by_point, benches, corners)
    lines += limit_lines + [""]
    if project:
        lines += [f"Rows of {options.project} (a missing figure here does not fail the record)", ""]
        lines += rows_table(project, runs_by_point, benches, corners)[0] + [""]

    lines += ["Figures", ""]
    rows = []
    for bench in benches:
        names = list(dict.fromkeys(name for corner in corners for name in runs_by_point[(bench, corner)].values))
        for name in names:
            cells = []
            for corner in corners:
                run = runs_by_point[(bench, corner)]
                cells.append("run failed" if run.fault else f"{run.values[name]:.4g}" if name in run.values else "-")
            rows.append([f"{bench}.{name}", *cells])
    lines += table(["figure", *corners], rows)

    faults = [f"{run.bench} at {run.corner}: {run.fault}" for run in runs if run.fault]
    if faults:
        lines += ["", "Failed runs", *faults]
    return lines, bool(faults) or missing


# sweeps of the model

SWEEP_COLUMNS = (
    ("dc_gain_db", "gain dB", "{:.1f}"),
    ("ugf_mhz", "f_un MHz", "{:.1f}"),
    ("pm_deg", "PM deg", "{:.1f}"),
    ("crossover_mhz", "f_c MHz", "{:.2f}"),
    ("settle_ns", "settle ns", "{:.0f}"),
    ("hf_peak_db", "hf peak dB", "{:.1f}"),
    ("doublet1_split", "split 1", "{:.2f}"),
    ("doublet1_over_ugf", "1 / f_un", "{:.2f}"),
    ("doublet2_split", "split 2", "{:.2f}"),
    ("doublet2_over_ugf", "2 / f_un", "{:.2f}"),
)


def sweep_points(runs, corners, sweep):
    """(corner, point, figures) in corner order, the load points of one run or one run a supply."""
    points = []
    for corner in corners:
        chosen = [run for run in runs if run.corner == corner]
        if not chosen:
            raise RecordError(f"no run at corner {corner}")
        if sweep == "supply":
            chosen.sort(key=lambda run: float(run.changes.get("vdd", "nan")))
        for run in chosen:
            if run.fault:
                points.append((corner, run.changes.get("vdd", ""), None, run.fault))
                continue
            if sweep == "supply":
                points.append((corner, f"{run.changes['vdd']} V", run.values, ""))
                continue
            tags = sorted(
                {name.rsplit("_", 1)[1] for name in run.values if name.startswith("ugf_mhz_")},
                key=lambda tag: spice_number(tag),
            )
            if not tags:
                raise RecordError(f"the load sweep at {corner} printed no ugf_mhz_<load>")
            for tag in tags:
                figures = {name: run.values.get(f"{name}_{tag}") for name, _, _ in SWEEP_COLUMNS}
                figures["settled"] = run.values.get(f"settled_{tag}")
                points.append((corner, f"{spice_number(tag) * 1e12:g} pF", figures, ""))
    return points


def sweep_cells(figures):
    cells = []
    for name, _, form in SWEEP_COLUMNS:
        value = figures.get(name)
        if value is None:
            if name == "settle_ns" and figures.get("settled") == 0:
                cells.append("no")
                continue
            raise RecordError(f"figure {name} is missing")
        cells.append(form.format(value))
    return cells


def sweep_record(options):
    config = read_toml(options.config)
    corners = corner_names(config)
    sweep = "load" if options.record == "load-sweep" else "supply"
    runs = read_runs(options.log, options.runs)
    points = sweep_points(runs, corners, sweep)

    lines = heading(options, runs)
    if sweep == "load":
        lines.append("The model at each corner of its supply, over the load capacitance.")
    else:
        lines.append("The model at each corner's process and temperature, over the supply, with 50 pF.")
    lines += [
        "Every point takes its parameters from the block runs of the schematic leaf cells at that point and",
        "the wiring capacitance extracted from the drawn core. f_un is the open-loop unity-gain frequency,",
        "f_c and PM the crossover and phase margin of the gain of -1 loop, settle the linear 400 mV step to",
        "0.1 % (no: not settled in 3 us), hf peak the highest loop gain above four times f_c. A split is the",
        "ratio of a zero to the pole it pairs with, the larger over the smaller, and 1 / f_un and 2 / f_un",
        "the lower of the two against f_un.",
        "",
    ]
    rows = []
    for corner, point, figures, fault in points:
        if figures is None:
            rows.append([corner, point, "run failed: " + fault])
        else:
            rows.append([corner, point, *sweep_cells(figures)])
    header = ["corner", "load" if sweep == "load" else "supply", *(label for _, label, _ in SWEEP_COLUMNS)]
    lines += table(header, rows)
    failed = [point for point in points if point[2] is None]
    return lines, bool(failed)


# single points, each run once

def corner_table(runs, corners):
    """One bench's figures as rows, its corners as columns."""
    benches = {run.bench for run in runs}
    if len(benches) != 1:
        raise RecordError(f"a table by corner takes one bench, not {', '.join(sorted(benches))}")
    by_corner = {}
    for run in runs:
        if run.changes or run.corner not in corners:
            raise RecordError(f"run {run.bench} at {run.corner} is not one of the corners of the configuration")
        by_corner[run.corner] = run
    columns = [corner for corner in corners if corner in by_corner]
    names = list(dict.fromkeys(name for corner in columns for name in by_corner[corner].values))
    rows = []
    for name in names:
        cells = []
        for corner in columns:
            run = by_corner[corner]
            cells.append("run failed" if run.fault else f"{run.values[name]:.4g}" if name in run.values else "-")
        rows.append([name, *cells])
    lines = table(["figure", *columns], rows)
    faults = [f"{run.bench} at {run.corner}: {run.fault}" for run in runs if run.fault]
    if faults:
        lines += ["", "Failed runs", *faults]
    return lines


def points_record(options):
    runs = read_runs(options.log, options.runs)
    config = read_toml(options.config)
    lines = heading(options, runs)
    lines += [f"The amplifier is simulated as {netlist_source(config, options.command)}.", ""]
    if options.by_corner:
        return lines + corner_table(runs, corner_names(config)), any(run.fault for run in runs)
    rows = []
    for run in runs:
        point = " ".join([run.corner, *(f"{name}={value}" for name, value in sorted(run.changes.items()))])
        if run.fault:
            rows.append([run.bench, point, "run failed: " + run.fault])
            continue
        figures = ", ".join(f"{name} = {value:.4g}" for name, value in sorted(run.values.items()))
        rows.append([run.bench, point, figures])
    lines += table(["bench", "point", "figures"], rows)
    return lines, any(run.fault for run in runs)


# design attempts, each a variant run at every corner

# bench, figure, heading, format, and which value is the worst: the highest,
# the lowest, or the largest magnitude
ATTEMPT_COLUMNS = (
    ("noise", "vn_nv", "vn nV/rtHz", "{:.1f}", True),
    ("psrr", "psrr_db", "PSRR dB", "{:.1f}", False),
    ("ac", "dc_gain_db", "gain dB", "{:.1f}", False),
    ("ac", "ugf_mhz", "f_un MHz", "{:.1f}", False),
    ("loop", "pm_deg", "PM deg", "{:.1f}", False),
    ("loop", "gm_boost_min_db", "boost GM dB", "{:.1f}", False),
    ("loop", "hf_peak_boost_db", "boost peak dB", "{:.1f}", True),
    ("kick", "ring_max_mv", "ring mV", "{:.1e}", True),
    ("step", "settle_ns", "step ns", "{:.0f}", True),
    ("step", "excursion_pct", "excursion %", "{:.1f}", True),
    ("step20", "settle_ns", "20 pF ns", "{:.0f}", True),
    ("step_full", "settle_ns", "full ns", "{:.0f}", True),
    ("quiescent", "power_mw", "power mW", "{:.3f}", True),
    ("model", "mirror_pole_over_crossover", "mirror", "{:.2f}", False),
    ("model", "inn_pole_over_crossover", "inn", "{:.2f}", False),
    ("model", "gn_pole_over_crossover", "gn", "{:.2f}", False),
    ("model", "doublet_over_ugf_min", "doublets", "{:.2f}", False),
)
FD_ATTEMPT_COLUMNS = (
    ("fd_step", "rise_overshoot_pct", "rise %", "{:.2f}", True),
    ("fd_step20", "rise_overshoot_pct", "rise 20 pF %", "{:.2f}", True),
    ("fd_step_full", "rise_overshoot_pct", "rise full %", "{:.1f}", True),
    ("fd_step", "settle_ns", "step ns", "{:.0f}", True),
    ("fd_step_full", "settle_ns", "full ns", "{:.0f}", True),
    ("fd_cmloop", "crossover_over_pole", "cm ratio", "{:.2f}", True),
    ("fd_cmloop", "crossover_khz", "cm kHz", "{:.0f}", True),
    ("fd_cmloop", "pm_deg_20p", "cm PM 20 pF", "{:.1f}", False),
    ("fd_cmloop", "pm_deg", "cm PM", "{:.1f}", False),
    ("fd_cmloop", "pm_deg_200p", "cm PM 200 pF", "{:.1f}", False),
    ("fd_vocm_step", "cm_settle_ns", "vocm ns", "{:.0f}", True),
    ("fd_cm_error", "cm_error_abs_mv", "cm error mV", "{:.1f}", True),
    ("fd_powerup", "cm_error_mv", "power-up cm mV", "{:.1f}", "magnitude"),
    ("fd_ac", "dc_gain_db", "gain dB", "{:.1f}", False),
    ("fd_loop", "pm_deg", "PM deg", "{:.1f}", False),
    ("fd_loop", "gm_boost_min_db", "boost GM dB", "{:.1f}", False),
    ("fd_ac", "doublet_split_max", "split", "{:.2f}", True),
    ("fd_ac", "doublet_over_ugf_min", "doublets", "{:.2f}", False),
    ("fd_noise", "vn_nv", "vn nV/rtHz", "{:.1f}", True),
    ("fd_quiescent", "power_mw", "power mW", "{:.3f}", True),
)
SHARE = re.compile(r"share_(\w+)_pct")
SHARE_CORNERS = ("tt", "ff_hot")
SHARES_SHOWN = 6


class Design(NamedTuple):
    columns: tuple
    step_benches: tuple
    typical_bench: str
    noise_bench: str
    offset: bool
    shares_required: bool
    text: str


DESIGNS = {
    "railamp": Design(
        ATTEMPT_COLUMNS, ("step", "step20", "step_full"), "quiescent", "noise", True, True,
        "The noise is the amplifier's own, input-referred at 1 MHz. mirror, inn and gn are the model's poles of "
        "out1d, inn and gn over its loop crossover, and doublets the lower of the two fitted doublets over f_un.",
    ),
    "railamp_fd": Design(
        FD_ATTEMPT_COLUMNS, ("fd_step", "fd_step20", "fd_step_full"), "fd_quiescent", "fd_noise", False, False,
        "rise is the overshoot of the rising output of the 400 mV step (at 50 pF and 20 pF a side) and of the "
        "full-swing step, cm ratio the common-mode crossover over the lower of its gp and out poles, cm PM its "
        "phase margin at 20 pF, 50 pF and 200 pF a side, vocm ns the settling of the output common mode after "
        "a 100 mV step of vocm, power-up cm mV the output common mode against vocm at the end of the power-up "
        "runs, and split and doublets the fitted doublets of the differential open-loop gain. The points of "
        "fd_ac at other supplies are left out of the tables.",
    ),
}


class Attempt(NamedTuple):
    name: str
    runs: list
    problem: str
    offset: list


def offset_samples(folder):
    """vos_mv of every mismatch sample of the offset bench, by corner."""
    samples = {}
    bench = Path(folder) / "spec" / "offset"
    if not bench.is_dir():
        return samples
    for run in sorted(bench.iterdir()):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", run.name)
        if not match:
            continue
        values = folder_values(run)
        if "vos_mv" not in values:
            raise RecordError(f"{run}: no vos_mv")
        samples.setdefault(match[1], []).append(values["vos_mv"])
    return samples


def sample_sigma(values):
    if len(values) < 2:
        raise RecordError(f"{len(values)} offset sample is too few for a sigma")
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def read_attempt(root, name):
    folder = Path(root) / name
    try:
        runs = read_runs(folder / "runs.log", folder / "runs")
        offset = offset_samples(folder / "runs")
    except RecordError as error:
        return Attempt(name, [], " ".join(str(error).split()), {})
    return Attempt(name, runs, "", offset)


def unsettled(run, design):
    return run.bench in design.step_benches and run.values.get("unsettled_edges", 0) > 0


def attempt_cell(run, design, figure, form):
    if run is None:
        return "no run"
    if run.fault:
        return "failed"
    if unsettled(run, design):
        return "no"
    if figure not in run.values:
        return "none"
    return form.format(run.values[figure])


def attempt_worst(by_point, corners, design, bench, figure, form, worst):
    """The worst value over the corners, or a word where a corner has none."""
    chosen = [by_point.get((bench, corner)) for corner in corners]
    if any(run is None or run.fault for run in chosen):
        return "failed"
    if any(unsettled(run, design) for run in chosen):
        return "no"
    if any(figure not in run.values for run in chosen):
        return "none"
    values = [run.values[figure] for run in chosen]
    if worst == "magnitude":
        return form.format(max(values, key=abs))
    return form.format(max(values) if worst else min(values))


def attempts_record(options):
    config = read_toml(options.config)
    corners = corner_names(config)
    design = DESIGNS[options.design]
    names = options.variants.split()
    if not names:
        raise RecordError("no attempt named")
    attempts = [read_attempt(options.runs, name) for name in names]

    # the mismatch samples count as runs, though signoff prints them on one line
    runs = [run for attempt in attempts for run in attempt.runs]
    samples = [value for attempt in attempts for values in attempt.offset.values() for value in values]
    lines = heading(options, runs + samples)
    sampled = ", the offset over the mismatch samples at tt" if design.offset else ""
    lines += textwrap.wrap(
        "Each attempt is written by python3 -m railamp.variants from the leaf netlists and the top level of "
        f"the commit above, and simulated as the schematic at the corners of {options.config} "
        f"({', '.join(corners)}){sampled}. {design.text} A step column reads no where an edge did not settle, "
        "and a column reads failed where a run failed.",
        100,
    )
    lines += ["", "Worst corner of each figure (power at tt)", ""]

    tables = {}
    failed = []
    for attempt in attempts:
        by_point = {}
        for run in attempt.runs:
            if run.changes:
                if design.offset or set(run.changes) != {"vdd"}:
                    raise RecordError(f"{attempt.name}: run {run.bench} at {run.corner} changes {sorted(run.changes)}")
                continue
            by_point[(run.bench, run.corner)] = run
        tables[attempt.name] = by_point
        if attempt.problem:
            failed.append(f"{attempt.name}: {attempt.problem}")
            continue
        for bench, _, _, _, _ in design.columns:
            for corner in corners:
                run = by_point.get((bench, corner))
                if run is None:
                    if bench != design.typical_bench or corner == "tt":
                        failed.append(f"{attempt.name}: no run of {bench} at {corner}")
                elif run.fault:
                    failed.append(f"{attempt.name}: {bench} at {corner}: {run.fault}")
        if design.offset and "tt" not in attempt.offset:
            failed.append(f"{attempt.name}: no offset samples at tt")
        for corner, values in attempt.offset.items():
            if len(values) < 2:
                failed.append(f"{attempt.name}: {len(values)} offset sample at {corner} is too few for a sigma")
    failed = list(dict.fromkeys(failed))

    header = ["attempt", *(label for _, _, label, _, _ in design.columns)] + (["offset mV"] if design.offset else [])
    rows = []
    for attempt in attempts:
        if attempt.problem:
            rows.append([attempt.name, "runs failed: " + attempt.problem])
            continue
        by_point = tables[attempt.name]
        cells = []
        for bench, figure, _, form, worst in design.columns:
            if bench == design.typical_bench:
                cells.append(attempt_cell(by_point.get((bench, "tt")), design, figure, form))
            else:
                cells.append(attempt_worst(by_point, corners, design, bench, figure, form, worst))
        if design.offset:
            offset = attempt.offset.get("tt", [])
            cells.append(f"{sample_sigma(offset):.2f}" if len(offset) > 1 else "failed")
        rows.append([attempt.name, *cells])
    lines += table(header, rows) + [""]

    for attempt in attempts:
        try:
            description = variants.description(attempt.name)
        except variants.VariantError:
            description = "not a variant of railamp.variants"
        lines += textwrap.wrap(f"{attempt.name}: {description}", 100) + [""]
        if attempt.problem:
            lines += [f"runs failed: {attempt.problem}", ""]
            continue
        by_point = tables[attempt.name]
        rows = [
            [corner, *("-" if bench == design.typical_bench and (bench, corner) not in by_point and corner != "tt"
                       else attempt_cell(by_point.get((bench, corner)), design, figure, form)
                       for bench, figure, _, form, _ in design.columns)]
            for corner in corners
        ]
        lines += table(["corner", *(label for _, _, label, _, _ in design.columns)], rows) + [""]
        for corner, values in sorted(attempt.offset.items()):
            if len(values) > 1:
                lines.append(f"offset sigma, {len(values)} mismatch samples at {corner}: {sample_sigma(values):.2f} mV")
        for corner in SHARE_CORNERS:
            run = by_point.get((design.noise_bench, corner))
            if run is None or run.fault:
                continue
            shares = sorted(
                ((SHARE.fullmatch(name)[1], value) for name, value in run.values.items() if SHARE.fullmatch(name)),
                key=lambda item: -item[1],
            )
            if not shares:
                if design.shares_required:
                    failed.append(f"{attempt.name}: noise at {corner} printed no shares")
                continue
            text = ", ".join(f"{name} {value:.1f} %" for name, value in shares[:SHARES_SHOWN])
            lines.append(f"largest shares of the noise power at {corner}: {text}")
        lines.append("")

    if failed:
        lines += ["Failed runs", *failed]
    return lines, bool(failed)


def parser():
    result = argparse.ArgumentParser(prog="python3 -m railamp.records", description="Write a record of signoff sim runs.")
    result.add_argument("record", choices=["large-step", "crossings", "load-sweep", "supply-sweep", "points", "attempts"])
    result.add_argument("--config", required=True, help="the configuration that signoff sim ran")
    result.add_argument(
        "--runs", required=True,
        help="the --out folder of signoff sim; attempts: a folder holding VARIANT/runs and VARIANT/runs.log",
    )
    result.add_argument("--log", help="what signoff sim printed (not for attempts)")
    result.add_argument("--variants", help="attempts: the variants, in order, separated by spaces")
    result.add_argument("--seconds", required=True, type=int, help="time the runs took")
    result.add_argument("--command", required=True, help="the command to name in the record")
    result.add_argument("--commit", default="", help="the commit and state of the tree")
    result.add_argument("--limits", help="crossings: the locked limits")
    result.add_argument("--project", help="crossings: the configuration with the project's own rows")
    result.add_argument("--by-corner", action="store_true", help="points: one bench's figures by corner")
    result.add_argument("--design", choices=sorted(DESIGNS), default="railamp", help="attempts: the amplifier varied")
    return result


def main(argv=None):
    try:
        options = parser().parse_args(sys.argv[1:] if argv is None else argv)
        if options.record == "attempts":
            if not options.variants:
                raise RecordError("attempts needs --variants")
            lines, failed = attempts_record(options)
        elif not options.log:
            raise RecordError(f"{options.record} needs --log")
        elif options.record == "crossings":
            if not options.limits:
                raise RecordError("crossings needs --limits")
            lines, failed = crossings_record(options)
        elif options.record in ("load-sweep", "supply-sweep"):
            lines, failed = sweep_record(options)
        elif options.record == "points":
            lines, failed = points_record(options)
        else:
            lines, failed = large_step_record(options)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"railamp.records: {message}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failed:
        print("railamp.records: some runs failed or printed no figure, see the record", file=sys.stderr)
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
