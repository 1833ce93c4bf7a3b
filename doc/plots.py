import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

# the script runs as doc/plots.py, so the project's root is put on the path
# by hand to reach the measurement package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from railamp import measure, records  # noqa: E402
from railamp.wrdata import Wrdata, WrdataError  # noqa: E402

WIDTH_IN = 6.4
HEIGHT_IN = 4.2
DPI = 100
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:orange"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class PlotError(ValueError):
    pass


class Run(NamedTuple):
    corner: str
    conditions: str
    netlist: str
    load: str
    folder: Path


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


def find_runs(folders, bench):
    """Corner runs of a bench in folders written by signoff sim --out, typical corner first."""
    runs = []
    for folder in folders:
        folder = Path(folder)
        bench_folder = folder / "spec" / bench
        if not bench_folder.is_dir():
            raise PlotError(f"{folder}: no run of bench {bench} ({bench_folder} is missing)")
        # points that a row adds to a corner (tt_vdd_1.62) are left out
        corners = [
            path for path in bench_folder.iterdir()
            if path.is_dir() and not re.search(r"_[a-z]+_[-+\d.]+[a-z]*$", path.name)
        ]
        if not corners:
            raise PlotError(f"{bench_folder}: no corner folders")
        runs.extend(read_run(corner) for corner in corners)

    names = [run.corner for run in runs]
    if len(set(names)) != len(names):
        raise PlotError(f"a corner is given twice: {', '.join(sorted(names))}")
    if len(runs) > len(COLOURS):
        raise PlotError(f"{len(runs)} corner runs, at most {len(COLOURS)} fit one plot")
    return sorted(runs, key=lambda run: (run.corner != "tt", run.corner))


def read_run(run):
    deck_path = run / "run.sp"
    deck = read_text(deck_path)
    title = re.match(r"\*\s*run at\s+(.+)", deck)
    if not title:
        raise PlotError(f"{deck_path}: the title line does not name the corner")
    fields = [field.strip() for field in title.group(1).split(",")]
    conditions = [field for field in fields if re.fullmatch(r"[-+\d.]+ [VC]", field)]
    if len(conditions) != 2:
        raise PlotError(f"{deck_path}: the title line does not give the supply and the temperature")
    load = re.search(r"^cload\s+out\s+\S+\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    if not load:
        raise PlotError(f"{deck_path}: no load capacitor cload on out")
    value = load.group(1)

    # the fixture gives the load as a parameter, which the deck's last .param line sets
    parameter = re.fullmatch(r"\{(\w+)\}", value)
    if parameter:
        settings = re.findall(rf"^\.param\b.*?\b{parameter.group(1)}\s*=\s*([^\s{{}}]+)", deck, re.MULTILINE | re.IGNORECASE)
        if not settings:
            raise PlotError(f"{deck_path}: no .param sets the load {value}")
        value = settings[-1]
    load_pf = spice_number(value) * 1e12

    # signoff writes the netlist it simulated beside the deck, with a
    # comment line that names a Magic extraction
    cells = read_text(run / "cells.spice")
    extracted = re.search(r"^\*\s*railamp, extracted by magic", cells, re.MULTILINE | re.IGNORECASE)
    netlist = "extracted" if extracted else "schematic"

    return Run(run.name, ", ".join(conditions), netlist, f"{load_pf:g} pF", run)


def analysis_stop(run, analysis):
    """Stop value of the deck's ac or tran line, so that a truncated run is caught."""
    deck = read_text(run.folder / "run.sp")
    patterns = {
        "ac": r"^\s*ac\s+\w+\s+\S+\s+\S+\s+(\S+)",
        "tran": r"^\s*tran\s+\S+\s+(\S+)",
    }
    match = re.search(patterns[analysis], deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PlotError(f"{run.folder / 'run.sp'}: no {analysis} line")
    return spice_number(match.group(1))


def read_data(run, name, scale, analysis):
    path = run.folder / name
    if not path.is_file():
        raise PlotError(f"{path}: missing (the simulation did not write it)")
    data = Wrdata(path)
    values = data.real(scale)
    stop = analysis_stop(run, analysis)
    if values[-1] < stop * (1 - 1e-6):
        raise PlotError(f"{path}: {scale} ends at {values[-1]:g} where the deck runs to {stop:g}")
    return data


def caption(runs, bench):
    netlists = sorted({run.netlist for run in runs})
    loads = sorted({run.load for run in runs})
    corners = ", ".join(f"{run.corner} ({run.conditions})" for run in runs)
    return f"{bench} bench, {' and '.join(netlists)} netlist, gain of -1 into {' and '.join(loads)}: {corners}"


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path} was not written")


# open-loop response

def bode(folders, output):
    runs = find_runs(folders, "ac")
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))

    for run, colour in zip(runs, COLOURS):
        data = read_data(run, "ac.txt", "frequency", "ac")
        frequency = data.real("frequency")
        out, inp, inn = (data.complex(name) for name in ("v(out)", "v(inp)", "v(inn)"))
        figures = measure.ac_figures(frequency, out, inp, inn)
        gain = out / (inp - inn)
        unity_hz = figures["ugf_mhz"] * 1e6

        label = f"{run.corner}: {figures['dc_gain_db']:.1f} dB, unity gain at {figures['ugf_mhz']:.1f} MHz"
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, label=label)
        phase_axis.semilogx(frequency, measure.unwrapped_phase_deg(gain), color=colour)
        for axis in (magnitude_axis, phase_axis):
            axis.axvline(unity_hz, color=colour, linestyle=":", linewidth=1)
        magnitude_axis.plot(unity_hz, 0, "o", color=colour, markersize=4)
        phase_axis.plot(unity_hz, figures["ugf_phase_deg"], "o", color=colour, markersize=4)

    magnitude_axis.axhline(0, color="grey", linewidth=0.8)
    magnitude_axis.set_ylabel("|A| (dB)")
    magnitude_axis.legend(fontsize=8, loc="lower left")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Open-loop gain A = v(out) / (v(inp) - v(inn))", fontsize=10)
    figure.text(0.5, 0.01, caption(runs, "ac"), ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


# step response

def step(folders, output, window_ns=600, zoom_mv=2.0):
    runs = find_runs(folders, "step")
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    directions = None
    bands_mv = {}
    steps_mv = set()
    longest_ns = 0.0

    for run, colour in zip(runs, COLOURS):
        data = read_data(run, "step.txt", "time", "tran")
        time, out, source, edges = measure.step_record(
            data.real("time"), data.real("v(out)"), data.real("v(vin_src)")
        )
        if len(edges) != 2:
            raise PlotError(f"{run.folder / 'step.txt'}: {len(edges)} input edges where two are expected")
        rising = [edge.rising for edge in edges]
        if directions is None:
            directions = rising
        elif rising != directions:
            raise PlotError(f"{run.folder / 'step.txt'}: the input edges are not in the order of {runs[0].folder}")
        steps_mv.add(round(1e3 * (source.max() - source.min())))

        for column, edge in enumerate(edges):
            band = 1e-3 * abs(source[edge.end] - source[edge.start])
            final = out[edge.end]
            seconds, settled = measure.settling_time(time, out, edge, band)
            if not settled:
                raise PlotError(f"{run.folder / 'step.txt'}: the edge at {edge.time * 1e9:.0f} ns does not settle")

            longest_ns = max(longest_ns, seconds * 1e9)

            window = slice(edge.start, edge.end + 1)
            since = (time[window] - edge.time) * 1e9
            axes[0, column].plot(since, out[window], color=colour, label=f"{run.corner}: {seconds * 1e9:.0f} ns")
            axes[1, column].plot(since, (out[window] - final) * 1e3, color=colour)
            axes[1, column].axvline(seconds * 1e9, color=colour, linestyle=":", linewidth=1)
            bands_mv[column] = max(bands_mv.get(column, 0.0), band * 1e3)

    # an inverting amplifier, so a rising input edge is a falling output
    for column, rising in enumerate(directions):
        axes[0, column].set_title("falling output" if rising else "rising output", fontsize=9)
        axes[0, column].legend(fontsize=8, title="settled to 0.1 %", title_fontsize=8)
        axes[1, column].axhspan(-bands_mv[column], bands_mv[column], color="grey", alpha=0.25, linewidth=0)
        axes[1, column].set_ylim(-zoom_mv, zoom_mv)
        axes[1, column].set_xlim(-20, max(window_ns, 1.25 * longest_ns))
        axes[1, column].set_xlabel("time from the input edge (ns)")
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("v(out) (V)")
    axes[1, 0].set_ylabel("from final (mV)")
    sizes = " and ".join(f"{size} mV" for size in sorted(steps_mv))
    figure.suptitle(f"{sizes} inverting step, 0.1 % band shaded", fontsize=10)
    figure.text(0.5, 0.01, caption(runs, "step"), ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


# model sweeps

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SWEEP_COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))
SWEEP_PANELS = (
    ("ugf_mhz", "f_un (MHz)", 8, "min"),
    ("pm_deg", "phase margin (deg)", 55, "min"),
    ("settle_ns", "400 mV settling (ns)", 500, "max"),
    ("hf_peak_db", "loop gain peak (dB)", None, None),
)


def sweep_runs(folder, bench):
    """Figures printed by each run of a sweep bench, by the run folder's name."""
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"{folder}: no run of bench {bench} ({bench_folder} is missing)")
    runs = {}
    for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        values = records.printed_values(read_text(run / "command.log"))
        if not values:
            raise PlotError(f"{run / 'command.log'}: no figures")
        runs[run.name] = values
    if not runs:
        raise PlotError(f"{bench_folder}: no runs")
    return runs


def sweep_figure(series, xlabel, ticks, title, output):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN * 1.2))
    for axis, (name, label, limit, sense) in zip(axes.flat, SWEEP_PANELS):
        for corner, points in series.items():
            x = [point for point, values in points if values.get(name) is not None]
            y = [values[name] for _, values in points if values.get(name) is not None]
            axis.plot(x, y, marker=".", color=SWEEP_COLOURS[corner], label=corner)
        if limit is not None:
            axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        if ticks:
            axis.set_xscale("log")
            axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
            axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel(xlabel, fontsize=8)
    axes[0][0].legend(fontsize=6)
    figure.text(0.5, 0.01, title, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


def load_sweep(folders, output):
    series = {}
    for folder in folders:
        for corner, values in sweep_runs(folder, "load_sweep").items():
            if corner not in SWEEP_COLOURS:
                raise PlotError(f"unknown corner {corner}")
            tags = sorted(
                {name.rsplit("_", 1)[1] for name in values if name.startswith("ugf_mhz_")}, key=spice_number
            )
            if not tags:
                raise PlotError(f"the load sweep at {corner} printed no ugf_mhz_<load>")
            series[corner] = [
                (spice_number(tag) * 1e12, {name: values.get(f"{name}_{tag}") for name, *_ in SWEEP_PANELS})
                for tag in tags
            ]
    sweep_figure(series, "load (pF)", [20, 50, 100, 200], "model, load sweep at the five corners (make load-sweep)", output)


def supply_sweep(folders, output):
    series = {}
    for folder in folders:
        for name, values in sweep_runs(folder, "supply_sweep").items():
            match = re.fullmatch(r"(\w+?)_vdd_([\d.]+)", name)
            if not match or match.group(1) not in SWEEP_COLOURS:
                raise PlotError(f"run folder {name} does not name a corner and a supply")
            series.setdefault(match.group(1), []).append((float(match.group(2)), values))
    series = {corner: sorted(points, key=lambda point: point[0]) for corner, points in series.items()}
    sweep_figure(series, "supply (V)", None, "model, supply sweep at 50 pF (make supply-sweep)", output)


PLOTS = {"bode": bode, "step": step, "load": load_sweep, "supply": supply_sweep}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from runs of signoff sim --out")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("runs", nargs="+", type=Path, help="folders written by signoff sim --out")
    parser.add_argument("-o", "--output", type=Path, required=True, help="PNG to write")
    options = parser.parse_args(arguments)

    try:
        PLOTS[options.plot](options.runs, options.output)
    except (PlotError, WrdataError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
