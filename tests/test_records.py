import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from railamp import large_step, records
from railamp.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "records"
BAND_RATIO = np.log(1000)

TIME = np.arange(0, 20e-6, 1e-9)
FALL_EDGE = 1e-6 + 1e-9
RISE_EDGE = 10.5e-6 + 1e-9


def source(step=0.4):
    rising = np.clip((TIME - 1e-6) / 2e-9, 0, 1)
    falling = np.clip((TIME - 10.5e-6) / 2e-9, 0, 1)
    return 0.9 - step / 2 + step * (rising - falling)


def output(fall_tau, rise_tau, step=0.4):
    """Inverting first-order response, falling at the first input edge and rising at the second."""
    falling = 1 - np.exp(-np.maximum(TIME - FALL_EDGE, 0) / fall_tau)
    rising = 1 - np.exp(-np.maximum(TIME - RISE_EDGE, 0) / rise_tau)
    return 0.9 + step / 2 - step * falling + step * rising


def bump(start, width, height):
    """Raised-cosine pulse of the given height, peaking at start + width / 2."""
    phase = np.clip((TIME - start) / width, 0, 1)
    return height * np.sin(np.pi * phase) ** 2


# settling and oscillation

@pytest.mark.parametrize("fall_tau, rise_tau", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_damped_step_both_orders(fall_tau, rise_tau):
    figures = large_step.large_step_figures(TIME, output(fall_tau, rise_tau), source())
    assert figures["settle_fall_ns"] == pytest.approx(fall_tau * BAND_RATIO * 1e9, rel=5e-3)
    assert figures["settle_rise_ns"] == pytest.approx(rise_tau * BAND_RATIO * 1e9, rel=5e-3)
    assert figures["fall_settled"] == figures["rise_settled"] == 1
    assert figures["unsettled_edges"] == figures["oscillating_plateaus"] == 0
    assert figures["excursion_pct"] < 1e-6
    assert figures["step_mv"] == pytest.approx(400)


def test_band_follows_the_step():
    figures = large_step.large_step_figures(TIME, output(20e-9, 20e-9, step=0.1), source(step=0.1))
    assert figures["settle_fall_ns"] == pytest.approx(20 * BAND_RATIO, rel=5e-3)
    assert figures["step_mv"] == pytest.approx(100)


@pytest.mark.parametrize("fall_share, rise_share", [(0.2, 0.05), (0.05, 0.2)])
def test_unequal_excursions_both_orders(fall_share, rise_share):
    shaped = output(5e-9, 5e-9)
    shaped -= bump(FALL_EDGE + 100e-9, 100e-9, fall_share * 0.4)
    shaped += bump(RISE_EDGE + 100e-9, 100e-9, rise_share * 0.4)
    figures = large_step.large_step_figures(TIME, shaped, source())
    assert figures["excursion_fall_pct"] == pytest.approx(100 * fall_share, rel=1e-3)
    assert figures["excursion_rise_pct"] == pytest.approx(100 * rise_share, rel=1e-3)
    assert figures["excursion_pct"] == pytest.approx(20, rel=1e-3)
    assert figures["unsettled_edges"] == 0


def test_bump_sets_the_settling_time():
    shaped = output(5e-9, 5e-9) + bump(RISE_EDGE + 300e-9, 200e-9, 0.1)
    figures = large_step.large_step_figures(TIME, shaped, source())
    # the bump leaves the 0.4 mV band where sin^2 falls to 0.4e-3 / 0.1 on its way down
    leave = RISE_EDGE + 300e-9 + 200e-9 * (1 - np.arcsin(np.sqrt(0.004)) / np.pi)
    assert figures["settle_rise_ns"] == pytest.approx((leave - RISE_EDGE) * 1e9, rel=1e-3)
    assert figures["settle_fall_ns"] == pytest.approx(5 * BAND_RATIO, rel=2e-2)


def test_sustained_sine_at_the_end():
    shaped = output(10e-9, 10e-9)
    ringing = TIME >= RISE_EDGE + 200e-9
    shaped[ringing] += 2e-3 * np.sin(2 * np.pi * 45e6 * TIME[ringing])
    figures = large_step.large_step_figures(TIME, shaped, source())
    assert figures["oscillating_plateaus"] == 1
    assert figures["rise_settled"] == 0
    assert figures["fall_settled"] == 1
    assert figures["unsettled_edges"] == 1
    assert figures["tail_pp_mv"] == pytest.approx(4, rel=1e-2)
    assert figures["settle_rise_ns"] == pytest.approx((TIME[-1] - RISE_EDGE) * 1e9, rel=1e-3)


def test_small_ripple_is_no_oscillation():
    shaped = output(10e-9, 10e-9)
    shaped += 0.1e-3 * np.sin(2 * np.pi * 45e6 * TIME)
    figures = large_step.large_step_figures(TIME, shaped, source())
    assert figures["oscillating_plateaus"] == 0
    assert figures["unsettled_edges"] == 0


def test_slow_drift_is_unsettled_but_no_oscillation():
    shaped = output(10e-9, 10e-9)
    late = TIME >= RISE_EDGE + 1e-6
    shaped[late] += 6e-3 * (TIME[late] - RISE_EDGE - 1e-6) / 8.5e-6
    figures = large_step.large_step_figures(TIME, shaped, source())
    assert figures["tail_pp_mv"] == pytest.approx(6 * 2 / 8.5, rel=1e-2)
    assert figures["rise_settled"] == 0
    assert figures["oscillating_plateaus"] == 0


def test_output_that_does_not_follow_is_unsettled():
    stuck = output(10e-9, 10e-9)
    stuck[TIME >= RISE_EDGE] = stuck[TIME < RISE_EDGE][-1]
    figures = large_step.large_step_figures(TIME, stuck, source())
    assert figures["rise_settled"] == 0
    assert figures["fall_settled"] == 1


def test_non_inverting_output_is_unsettled():
    figures = large_step.large_step_figures(TIME, 1.8 - output(10e-9, 10e-9), source())
    assert figures["unsettled_edges"] == 2


GARBLED = {
    "short": (TIME[:1], TIME[:1], TIME[:1], "two points"),
    "lengths": (TIME, output(1e-8, 1e-8)[:-1], source(), "points where the scale has"),
    "nan": (TIME, np.where(TIME > 5e-6, np.nan, output(1e-8, 1e-8)), source(), "NaN"),
    "time": (TIME[::-1], output(1e-8, 1e-8), source(), "rising"),
    "flat input": (TIME, output(1e-8, 1e-8), np.full(TIME.size, 0.9), "does not step"),
    "one edge": (TIME, output(1e-8, 1e-8), np.where(TIME < 10e-6, source(), 1.1), "rising and a falling"),
    "short plateau": (TIME[:12000], output(1e-8, 1e-8)[:12000], source()[:12000], "shorter than twice"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(case):
    time, out, inp, message = GARBLED[case]
    with pytest.raises(MeasureError, match=message):
        large_step.large_step_figures(time, out, inp)


def run_module(module, *arguments, env=None):
    return subprocess.run(
        [sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True, env=env
    )


def write_run(folder, out, inp):
    rows = [" time v(out) v(vin_src)"] + [f" {t:.9e} {o:.9e} {i:.9e}" for t, o, i in zip(TIME, out, inp)]
    (folder / "large_step.txt").write_text("\n".join(rows) + "\n")


def test_post_prints_figures(tmp_path):
    write_run(tmp_path, output(10e-9, 40e-9), source())
    result = run_module("railamp.post", "large_step", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["settle_rise_ns"]) == pytest.approx(40 * BAND_RATIO, rel=5e-3)
    assert values["oscillating_plateaus"] == "0"


def test_post_fails_on_missing_and_garbled_files(tmp_path):
    result = run_module("railamp.post", "large_step", "--dir", str(tmp_path))
    assert result.returncode != 0 and "large_step.txt" in result.stderr and result.stdout == ""
    (tmp_path / "large_step.txt").write_text(" time v(out) v(vin_src)\n 0 0.9 0.9\n 1e-9 oops 0.9\n")
    result = run_module("railamp.post", "large_step", "--dir", str(tmp_path))
    assert result.returncode != 0 and "not a number" in result.stderr and result.stdout == ""
    result = run_module("railamp.post", "large_step", env={"PATH": ""})
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# records

def record(kind, folder, *extra):
    return run_module(
        "railamp.records", kind,
        "--config", str(folder / f"{kind.replace('-', '_')}.toml"),
        "--runs", str(folder / kind.replace("-", "_")),
        "--log", str(folder / f"{kind.replace('-', '_')}.log"),
        "--seconds", "754", "--command", "signoff sim -j 2", *extra,
    )


def test_large_step_record():
    result = record("large-step", CASES)
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "time: 12 min 34 s for 4 runs, at most 2 ngspice runs at a time" in text
    assert "1 mV over the last 2 us" in text
    lines = {tuple(line.split()[:3]): line for line in text.splitlines() if line.startswith(("tt ", "ss_cold "))}
    assert lines[("tt", "20", "pF")].split()[3:9] == ["100", "mV", "12.5", "%", "150", "ns"]
    assert lines[("ss_cold", "20", "pF")].split()[5:11] == ["240.5", "%", "no", "no", "971.500", "mV"]
    assert lines[("ss_cold", "20", "pF")].split()[11] == "yes"
    assert "load range: every step settles at every corner at 200 pF only" in text
    assert "simulated as the schematic." in text


def test_record_names_the_extracted_netlist(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    config = tmp_path / "cases" / "large_step.toml"
    config.write_text('[library]\ncells = ["railamp"]\nlayout = "build/layout/railamp.gds"\n\n' + config.read_text())
    result = record("large-step", tmp_path / "cases")
    assert result.returncode == 0, result.stderr
    assert "simulated as the netlist extracted from build/layout/railamp.gds." in result.stdout
    assert "simulated as the schematic." not in result.stdout
    result = record("large-step", tmp_path / "cases", "--command", "signoff sim --schematic -j 2")
    assert result.returncode == 0, result.stderr
    assert "simulated as the schematic." in result.stdout


def test_load_range_both_orders(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    log = tmp_path / "cases" / "large_step.log"
    text = log.read_text()
    # move the failing case from 20 pF to 200 pF
    swapped = text.replace("ss_cold cload=20p", "ss_cold cload=swap").replace("ss_cold cload=200p", "ss_cold cload=20p")
    log.write_text(swapped.replace("ss_cold cload=swap", "ss_cold cload=200p"))
    spec = tmp_path / "cases" / "large_step" / "spec" / "large_step"
    (spec / "ss_cold_cload_20p_vstep_0.1").rename(spec / "swap")
    (spec / "ss_cold_cload_200p_vstep_0.1").rename(spec / "ss_cold_cload_20p_vstep_0.1")
    (spec / "swap").rename(spec / "ss_cold_cload_200p_vstep_0.1")
    result = record("large-step", tmp_path / "cases")
    assert result.returncode == 0, result.stderr
    assert "at 20 pF only" in result.stdout


def test_load_range_text():
    def case(load, settles):
        values = {"fall_settled": 1, "rise_settled": int(settles), "oscillating_plateaus": 0}
        return records.Case("tt", load, 0.1, records.Run("large_step", "tt", {}, "", values))

    assert records.load_range([case(20e-12, True), case(50e-12, True), case(200e-12, True)]).endswith(
        "from 20 pF to 200 pF"
    )
    assert records.load_range([case(20e-12, False), case(50e-12, True), case(200e-12, True)]).endswith(
        "from 50 pF to 200 pF"
    )
    assert "not between them" in records.load_range([case(20e-12, True), case(50e-12, False), case(200e-12, True)])
    assert records.load_range([case(20e-12, False)]).startswith("no load")


def test_failed_run_is_recorded_and_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    log = tmp_path / "cases" / "large_step.log"
    lines = log.read_text().splitlines()
    lines[0] = "large_step tt cload=20p vstep=0.1: ngspice: timestep too small; see run.log"
    log.write_text("\n".join(lines) + "\n")
    result = record("large-step", tmp_path / "cases")
    assert result.returncode != 0
    assert "run failed: ngspice: timestep too small" in result.stdout
    assert "load range: every step settles at every corner at 200 pF only" in result.stdout


def test_folder_that_disagrees_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    log = tmp_path / "cases" / "large_step.log"
    log.write_text(log.read_text().replace("excursion_pct=12.5,", "excursion_pct=13.5,", 1))
    result = record("large-step", tmp_path / "cases")
    assert result.returncode != 0 and "does not agree" in result.stderr and result.stdout == ""


def test_missing_log_and_folder_fail(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    (tmp_path / "cases" / "large_step.log").write_text("")
    result = record("large-step", tmp_path / "cases")
    assert result.returncode != 0 and "no run reported" in result.stderr
    shutil.rmtree(tmp_path / "cases" / "large_step")
    shutil.copy(CASES / "large_step.log", tmp_path / "cases" / "large_step.log")
    result = record("large-step", tmp_path / "cases")
    assert result.returncode != 0 and "has neither run.log nor command.log" in result.stderr


def crossings(folder=CASES):
    return record(
        "crossings", folder, "--limits", str(folder / "limits.toml"), "--project", str(folder / "project.toml")
    )


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_crossings_record():
    result = crossings()
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert row_line(text, "dc_gain").split()[-4:] == ["84.25", "met", "79.5", "missed"]
    assert row_line(text, "settling").split()[-4:] == ["240.5", "met", "612", "missed"]
    assert "240.5 (tt only)" in row_line(text, "settling_typical")
    assert "mismatch row, not run" in row_line(text, "offset_sigma")
    assert "bench psrr is not run" in row_line(text, "psrr (stretch)")
    assert row_line(text, "step_settled").split()[-4:] == ["0", "met", "1", "missed"]
    assert row_line(text, "zero1_beyond_ugf").split()[-4:] == ["no", "figure", "no", "figure"]
    assert row_line(text, "ac.ugf_mhz").split()[1:] == ["21.5", "30.25"]
    assert row_line(text, "ss_cold_rc_low").split()[1:] == ["ss", "1.62", "V", "-40", "C", "low"]


def test_crossings_missing_figure_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    post = tmp_path / "cases" / "crossings" / "spec" / "ac" / "ff_hot_rc_high" / "post.log"
    post.write_text("ugf_mhz = 30.25\n")
    log = tmp_path / "cases" / "crossings.log"
    log.write_text(log.read_text().replace("ac ff_hot_rc_high: dc_gain_db=79.5, ", "ac ff_hot_rc_high: "))
    result = crossings(tmp_path / "cases")
    assert result.returncode != 0
    assert row_line(result.stdout, "dc_gain").split()[-2:] == ["no", "figure"]


def test_crossings_absent_run_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    log = tmp_path / "cases" / "crossings.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("step ff_hot")))
    result = crossings(tmp_path / "cases")
    assert result.returncode != 0 and "no run of step at ff_hot_rc_high" in result.stderr


def test_meets():
    assert records.meets({"min": 80}, 80)
    assert not records.meets({"min": 80}, 79.9)
    assert records.meets({"min": -2, "max": 2}, -1.5)
    assert not records.meets({"min": -2, "max": 2}, 2.5)
    assert not records.meets({"max": 500}, -1)
    assert records.meets({"max": -6}, -10.27)
    assert not records.meets({"max": -6}, -3.7)


def test_spice_number():
    assert records.spice_number("20p") == pytest.approx(20e-12)
    assert records.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(records.RecordError):
        records.spice_number("20 pF")


def test_figure_without_a_number_is_missing(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    log = tmp_path / "cases" / "large_step.log"
    log.write_text(log.read_text().replace("tail_pp_mv=2e-05", "tail_pp_mv=none", 1))
    result = record("large-step", tmp_path / "cases")
    assert result.returncode != 0
    assert "run failed: no figure tail_pp_mv" in result.stdout


# model sweeps and single points

SWEEP_NAMES = ("dc_gain_db", "ugf_mhz", "pm_deg", "crossover_mhz", "settled", "hf_peak_db", "settle_ns",
               "doublet1_split", "doublet1_over_ugf", "doublet2_split", "doublet2_over_ugf")


def sweep_case(tmp_path, bench, points):
    """A signoff sim log and run folders, points holding (folder name, log point, figures)."""
    lines = []
    for folder, point, figures in points:
        run = tmp_path / "runs" / "spec" / bench / folder
        run.mkdir(parents=True)
        run.joinpath("command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
        lines.append(f"{bench} {point}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    tmp_path.joinpath("sweep.log").write_text("\n".join(lines) + "\n")
    config = tmp_path / "sweeps.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_cold"\n')
    return ["--config", str(config), "--runs", str(tmp_path / "runs"), "--log", str(tmp_path / "sweep.log"),
            "--seconds", "65", "--command", "signoff sim sim/sweeps.toml -j 2"]


def point_figures(number, **changes):
    figures = {name: number + index for index, name in enumerate(SWEEP_NAMES)}
    figures["settled"] = 1
    return figures | changes


def test_load_sweep_record_orders_corners_and_loads(tmp_path, capsys):
    tt = {f"{name}_{tag}": value for tag, number in (("200p", 20.0), ("20p", 10.0))
          for name, value in point_figures(number).items()}
    cold = {f"{name}_{tag}": value for tag, number in (("50p", 30.0),) for name, value in point_figures(number).items()}
    arguments = sweep_case(tmp_path, "load_sweep", [("ss_cold", "ss_cold", cold), ("tt", "tt", tt)])
    assert records.main(["load-sweep", *arguments]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith(("tt ", "ss_cold "))]
    assert [row[:3] for row in rows] == [["tt", "20", "pF"], ["tt", "200", "pF"], ["ss_cold", "50", "pF"]]
    assert rows[0][3] == "10.0" and rows[1][4] == "21.0" and rows[2][3] == "30.0"


def test_sweep_record_marks_unsettled_step_and_fails_on_missing_figure(tmp_path, capsys):
    unsettled = point_figures(10.0, settled=0)
    del unsettled["settle_ns"]
    points = [("tt_vdd_1.98", "tt vdd=1.98", point_figures(20.0)), ("tt_vdd_1.62", "tt vdd=1.62", unsettled),
              ("ss_cold_vdd_1.62", "ss_cold vdd=1.62", point_figures(30.0))]
    arguments = sweep_case(tmp_path, "supply_sweep", points)
    assert records.main(["supply-sweep", *arguments]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith(("tt ", "ss_cold "))]
    assert [row[:2] for row in rows] == [["tt", "1.62"], ["tt", "1.98"], ["ss_cold", "1.62"]]
    assert rows[0][7] == "no" and rows[1][7] == "26"

    broken = tmp_path / "runs" / "spec" / "supply_sweep" / "tt_vdd_1.98" / "command.log"
    broken.write_text(broken.read_text().replace("pm_deg", "pm_degrees"))
    assert records.main(["supply-sweep", *arguments]) == 1
    assert "pm_deg" in capsys.readouterr().err


def test_points_record_lists_each_run(tmp_path, capsys):
    points = [("ss_cold_cload_200p", "ss_cold cload=200p", {"pm_deg": 48.99, "crossover_mhz": 5.423})]
    arguments = sweep_case(tmp_path, "loop_load", points)
    assert records.main(["points", *arguments]) == 0
    out = capsys.readouterr().out
    assert "loop_load  ss_cold cload=200p  crossover_mhz = 5.423, pm_deg = 48.99" in out
    tmp_path.joinpath("sweep.log").write_text("loop_load ss_cold cload=200p: pm_deg=49.5, crossover_mhz=5.423\n")
    assert records.main(["points", *arguments]) == 1
    assert "does not agree" in capsys.readouterr().err


# design attempts

ATTEMPT_FIGURES = {
    "noise": {"vn_nv": 30.0, "share_xs1_xmbp_pct": 40.0, "share_xs1_xmbn_pct": 35.0, "share_xs1_xmsp_pct": 25.0},
    "psrr": {"psrr_db": 25.0},
    "ac": {"dc_gain_db": 90.0, "ugf_mhz": 20.0},
    "loop": {"pm_deg": 80.0, "gm_boost_min_db": 8.0, "hf_peak_boost_db": -7.0},
    "kick": {"ring_max_mv": 1e-9},
    "step": {"settle_ns": 200.0, "excursion_pct": 2.0, "unsettled_edges": 0},
    "step20": {"settle_ns": 210.0, "unsettled_edges": 0},
    "step_full": {"settle_ns": 220.0, "unsettled_edges": 0},
    "quiescent": {"power_mw": 0.95},
    "model": {"mirror_pole_over_crossover": 5.5, "inn_pole_over_crossover": 6.0, "gn_pole_over_crossover": 7.0,
              "doublet_over_ugf_min": 0.7},
}


def attempt_case(root, name, changes=None, offsets=(1.0, 3.0, 2.0), corners=("tt", "ff_hot")):
    """A variant's signoff sim folder and log; changes maps (bench, corner) to figures that differ."""
    changes = changes or {}
    folder = root / name
    lines = []
    for bench, figures in ATTEMPT_FIGURES.items():
        for corner in corners:
            values = figures | changes.get((bench, corner), {})
            run = folder / "runs" / "spec" / bench / corner
            run.mkdir(parents=True)
            printed = "".join(f"{key} = {value:.6g}\n" for key, value in values.items())
            if bench == "model":
                run.joinpath("command.log").write_text(printed)
            elif bench == "psrr":
                run.joinpath("run.log").write_text(printed)
            else:
                run.joinpath("run.log").write_text("")
                run.joinpath("post.log").write_text(printed)
            lines.append(f"{bench} {corner}: " + ", ".join(f"{key}={value:.5g}" for key, value in values.items()))
    for number, value in enumerate(offsets, start=1):
        run = folder / "runs" / "spec" / "offset" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text(f"vos_mv = {value}\n")
    lines.append("offset tt mismatch: vos_mv=1..3(sigma 1)")
    folder.joinpath("runs.log").write_text("\n".join(lines) + "\n")


def attempts(root, names, capsys, design=()):
    """The attempts record over the corners tt and ff_hot; design adds --design NAME."""
    config = root / "attempts.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ff_hot"\n')
    status = records.main([
        "attempts", *design, "--config", str(config), "--runs", str(root), "--variants", " ".join(names),
        "--seconds", "125", "--command", "signoff sim sim/variants.toml -j 2",
    ])
    return status, capsys.readouterr().out


def summary_row(text, name):
    block = text.split("Worst corner of each figure")[1]
    return next(line.split() for line in block.splitlines() if line.startswith(name + " "))


@pytest.mark.parametrize("worse", ["tt", "ff_hot"])
def test_attempts_take_the_worst_corner_either_way(tmp_path, capsys, worse):
    changes = {
        ("noise", worse): {"vn_nv": 33.5},
        ("psrr", worse): {"psrr_db": 21.0},
        ("loop", worse): {"pm_deg": 60.0, "hf_peak_boost_db": -4.0},
        ("step", worse): {"settle_ns": 300.0},
        ("model", worse): {"mirror_pole_over_crossover": 4.5},
    }
    attempt_case(tmp_path, "before", changes)
    attempt_case(tmp_path, "adopted")
    status, text = attempts(tmp_path, ["before", "adopted"], capsys)
    assert status == 0
    assert "time: 2 min 5 s for 46 runs, at most 2 ngspice runs at a time" in text
    before = summary_row(text, "before")
    assert before[1:3] == ["33.5", "21.0"]
    assert before[5] == "60.0" and before[7] == "-4.0" and before[9] == "300"
    assert before[-6:] == ["0.950", "4.50", "6.00", "7.00", "0.70", "1.00"]
    assert summary_row(text, "adopted")[1:3] == ["30.0", "25.0"]
    assert "offset sigma, 3 mismatch samples at tt: 1.00 mV" in text
    assert "largest shares of the noise power at ff_hot: xs1_xmbp 40.0 %, xs1_xmbn 35.0 %, xs1_xmsp 25.0 %" in text
    assert "before: the circuit before the noise" in text
    assert "Failed runs" not in text


def test_attempts_mark_unsettled_edges(tmp_path, capsys):
    attempt_case(tmp_path, "before", {("step_full", "ff_hot"): {"unsettled_edges": 1, "settle_ns": 2900.0}})
    status, text = attempts(tmp_path, ["before"], capsys)
    assert status == 0
    assert summary_row(text, "before")[12] == "no"
    ff_hot = next(line.split() for line in text.splitlines() if line.startswith("ff_hot "))
    assert ff_hot[12] == "no" and ff_hot[11] == "210"


def test_attempts_record_failed_runs_and_go_on(tmp_path, capsys):
    attempt_case(tmp_path, "before")
    log = tmp_path / "before" / "runs.log"
    log.write_text(re.sub(r"^loop ff_hot: .*$", "loop ff_hot: ngspice: timestep too small; see run.log", log.read_text(), flags=re.M))
    attempt_case(tmp_path, "adopted")
    shutil.rmtree(tmp_path / "adopted" / "runs")
    status, text = attempts(tmp_path, ["before", "adopted", "sink_long"], capsys)
    assert status == 1
    assert summary_row(text, "before")[5] == "failed"
    assert "before: loop at ff_hot: ngspice: timestep too small" in text
    assert "runs failed: " in " ".join(summary_row(text, "adopted"))
    assert "sink_long: " in text and "runs.log: cannot read" in text


def test_attempts_fail_on_a_folder_that_disagrees_and_few_samples(tmp_path, capsys):
    attempt_case(tmp_path, "before")
    log = tmp_path / "before" / "runs.log"
    log.write_text(log.read_text().replace("psrr tt: psrr_db=25", "psrr tt: psrr_db=26"))
    status, text = attempts(tmp_path, ["before"], capsys)
    assert status == 1 and "does not agree" in text

    attempt_case(tmp_path, "adopted", offsets=(1.0,))
    status, text = attempts(tmp_path, ["adopted"], capsys)
    assert status == 1
    assert summary_row(text, "adopted")[-1] == "failed"
    assert "adopted: 1 offset sample at tt is too few for a sigma" in text


def test_points_by_corner_puts_figures_in_rows(tmp_path, capsys):
    points = [("ss_cold", "ss_cold", {"gp_gain": 0.93, "psrr_db": 26.1}), ("tt", "tt", {"gp_gain": 0.97, "psrr_db": 24.6})]
    arguments = sweep_case(tmp_path, "psrr_paths", points)
    assert records.main(["points", "--by-corner", *arguments]) == 0
    out = capsys.readouterr().out
    rows = {line.split()[0]: line.split()[1:] for line in out.split("\n\nfigure")[1].splitlines()[1:] if line.strip()}
    rows["figure"] = out.split("\n\nfigure")[1].splitlines()[0].split()
    assert rows["figure"] == ["tt", "ss_cold"]
    assert rows["gp_gain"] == ["0.97", "0.93"] and rows["psrr_db"] == ["24.6", "26.1"]

    tmp_path.joinpath("sweep.log").write_text(
        "psrr_paths tt: gp_gain=0.97, psrr_db=24.6\npsrr_paths ss_cold: ngspice: singular matrix; see run.log\n"
    )
    assert records.main(["points", "--by-corner", *arguments]) == 1
    out = capsys.readouterr().out
    assert "psrr_paths at ss_cold: ngspice: singular matrix" in out
    assert next(line for line in out.splitlines() if line.startswith("gp_gain")).split()[1:] == ["0.97", "run", "failed"]


def test_points_by_corner_takes_one_bench(tmp_path, capsys):
    arguments = sweep_case(tmp_path, "psrr_paths", [("tt", "tt", {"gp_gain": 0.97})])
    tmp_path.joinpath("sweep.log").write_text(tmp_path.joinpath("sweep.log").read_text() + "ac tt: ugf_mhz=20\n")
    run = tmp_path / "runs" / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("ugf_mhz = 20\n")
    assert records.main(["points", "--by-corner", *arguments]) == 1
    assert "takes one bench" in capsys.readouterr().err


# attempts on the fully differential variant

FD_ATTEMPT_FIGURES = {
    "fd_step": {"rise_overshoot_pct": 1.5, "settle_ns": 300.0, "unsettled_edges": 0},
    "fd_step20": {"rise_overshoot_pct": 1.0, "settle_ns": 320.0, "unsettled_edges": 0},
    "fd_step_full": {"rise_overshoot_pct": 15.0, "settle_ns": 400.0, "unsettled_edges": 0},
    "fd_cmloop": {"crossover_over_pole": 5.0, "crossover_khz": 250.0, "pm_deg_20p": 80.0, "pm_deg": 75.0,
                  "pm_deg_200p": 68.0},
    "fd_vocm_step": {"cm_settle_ns": 2000.0},
    "fd_cm_error": {"cm_error_abs_mv": 1.0},
    "fd_powerup": {"cm_error_mv": -2.0},
    "fd_ac": {"dc_gain_db": 95.0, "doublet_split_max": 1.4, "doublet_over_ugf_min": 0.3},
    "fd_loop": {"pm_deg": 90.0, "gm_boost_min_db": 9.0},
    "fd_noise": {"vn_nv": 25.0, "share_xs1_xmbp1_pct": 20.0},
    "fd_quiescent": {"power_mw": 1.9},
}


def fd_attempt_case(root, name, changes=None, corners=("tt", "ff_hot")):
    """A variant's runs of signoff/railamp_fd.toml, with a point of fd_ac at another supply."""
    changes = changes or {}
    folder = root / name
    lines = []
    for bench, figures in FD_ATTEMPT_FIGURES.items():
        for corner in corners:
            if bench == "fd_quiescent" and corner != "tt":
                continue
            values = figures | changes.get((bench, corner), {})
            run = folder / "runs" / "spec" / bench / corner
            run.mkdir(parents=True)
            run.joinpath("run.log").write_text("")
            run.joinpath("post.log").write_text("".join(f"{key} = {value:.6g}\n" for key, value in values.items()))
            lines.append(f"{bench} {corner}: " + ", ".join(f"{key}={value:.5g}" for key, value in values.items()))
    supply = folder / "runs" / "spec" / "fd_ac" / "tt_vdd_1.62"
    supply.mkdir(parents=True)
    supply.joinpath("run.log").write_text("dc_gain_db = 70\n")
    lines.append("fd_ac tt vdd=1.62: dc_gain_db=70")
    folder.joinpath("runs.log").write_text("\n".join(lines) + "\n")


def fd_attempts(root, names, capsys):
    return attempts(root, names, capsys, design=("--design", "railamp_fd"))


@pytest.mark.parametrize("worse", ["tt", "ff_hot"])
def test_fd_attempts_take_the_worst_corner_either_way(tmp_path, capsys, worse):
    changes = {
        ("fd_step", worse): {"rise_overshoot_pct": 2.3},
        ("fd_cmloop", worse): {"crossover_over_pole": 8.1, "pm_deg": 60.0},
        ("fd_powerup", worse): {"cm_error_mv": 3.0},
        ("fd_ac", worse): {"doublet_over_ugf_min": 0.27},
    }
    fd_attempt_case(tmp_path, "fd_cmfb_main", changes)
    fd_attempt_case(tmp_path, "fd_adopted")
    status, text = fd_attempts(tmp_path, ["fd_cmfb_main", "fd_adopted"], capsys)
    assert status == 0
    row = summary_row(text, "fd_cmfb_main")
    assert row[1] == "2.30" and row[6] == "8.10" and row[9] == "60.0"
    assert row[13] == "3.0" and row[18] == "0.27" and row[-1] == "1.900"
    assert summary_row(text, "fd_adopted")[1] == "1.50"
    assert "70.0" not in text and "offset mV" not in text
    assert "largest shares of the noise power at tt: xs1_xmbp1 20.0 %" in text
    assert "fd_cmfb_main: the adopted stage 1 and top level with the cmfb sized as before" in text
    assert "Failed runs" not in text


def test_fd_attempts_take_the_largest_magnitude_of_a_signed_figure(tmp_path, capsys):
    fd_attempt_case(tmp_path, "fd_adopted", {("fd_powerup", "ff_hot"): {"cm_error_mv": 1.5}})
    status, text = fd_attempts(tmp_path, ["fd_adopted"], capsys)
    assert status == 0 and summary_row(text, "fd_adopted")[13] == "-2.0"
    fd_attempt_case(tmp_path / "again", "fd_adopted", {("fd_powerup", "ff_hot"): {"cm_error_mv": -1.5}})
    status, text = fd_attempts(tmp_path / "again", ["fd_adopted"], capsys)
    assert status == 0 and summary_row(text, "fd_adopted")[13] == "-2.0"


def test_fd_attempts_fail_on_a_missing_bench(tmp_path, capsys):
    fd_attempt_case(tmp_path, "fd_adopted")
    log = tmp_path / "fd_adopted" / "runs.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("fd_cmloop ff_hot")) + "\n")
    status, text = fd_attempts(tmp_path, ["fd_adopted"], capsys)
    assert status == 1
    assert summary_row(text, "fd_adopted")[6] == "failed"
    assert "fd_adopted: no run of fd_cmloop at ff_hot" in text


def test_fd_attempts_refuse_a_point_other_than_the_supply(tmp_path, capsys):
    fd_attempt_case(tmp_path, "fd_adopted")
    log = tmp_path / "fd_adopted" / "runs.log"
    log.write_text(log.read_text() + "fd_step tt cload=20p: rise_overshoot_pct=1\n")
    run = tmp_path / "fd_adopted" / "runs" / "spec" / "fd_step" / "tt_cload_20p"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("rise_overshoot_pct = 1\n")
    assert records.main([
        "attempts", "--design", "railamp_fd", "--config", str(tmp_path / "none.toml"), "--runs", str(tmp_path),
        "--variants", "fd_adopted", "--seconds", "1", "--command", "x",
    ]) == 1
    (tmp_path / "fd.toml").write_text('[[corner]]\nname = "tt"\n')
    status = records.main([
        "attempts", "--design", "railamp_fd", "--config", str(tmp_path / "fd.toml"), "--runs", str(tmp_path),
        "--variants", "fd_adopted", "--seconds", "1", "--command", "x",
    ])
    assert status == 1
    assert "changes ['cload']" in capsys.readouterr().err


def test_fd_attempts_go_without_noise_shares(tmp_path, capsys):
    fd_attempt_case(tmp_path, "fd_adopted", {("fd_noise", corner): {} for corner in ("tt", "ff_hot")})
    for corner in ("tt", "ff_hot"):
        post = tmp_path / "fd_adopted" / "runs" / "spec" / "fd_noise" / corner / "post.log"
        post.write_text("vn_nv = 25\n")
    log = tmp_path / "fd_adopted" / "runs.log"
    log.write_text(log.read_text().replace(", share_xs1_xmbp1_pct=20", ""))
    status, text = fd_attempts(tmp_path, ["fd_adopted"], capsys)
    assert status == 0
    assert "largest shares" not in text and "Failed runs" not in text
    ff_hot = next(line.split() for line in text.splitlines() if line.startswith("ff_hot "))
    assert ff_hot[-1] == "-"
