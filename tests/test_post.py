import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases.write_cases import write as write_wrdata
from railamp.wrdata import Wrdata, WrdataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def post(*arguments, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run(
        [sys.executable, "-m", "railamp.post", *arguments], cwd=ROOT, env=env, capture_output=True, text=True
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.stderr


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# reader

def test_reader_sample():
    data = Wrdata(CASES / "wrdata_sample.txt")
    assert data.real("frequency").tolist() == [1, 10]
    out = data.complex("v(out)")
    assert out[1] == pytest.approx(9.99999996e-01 - 6.28318528e-05j)
    assert np.array_equal(data.complex("out"), out)
    assert data.complex("i(vin)")[0] == pytest.approx(-3.94784032e-14 - 6.28318531e-09j)
    with pytest.raises(WrdataError, match="complex"):
        data.real("v(out)")
    with pytest.raises(WrdataError, match="no vector"):
        data.vector("v(inp)")


GARBLED = {
    "empty": "",
    "header only": " time v(out)\n",
    "no header": " 0.0 1.0\n 1.0 2.0\n",
    "short row": " time v(out)\n 0.0 1.0\n 1.0\n",
    "long row": " time v(out)\n 0.0 1.0 2.0\n",
    "word": " time v(out)\n 0.0 1.0\n 1.0 error\n",
    "nan": " time v(out)\n 0.0 1.0\n 1.0 nan\n",
    "inf": " time v(out)\n 0.0 1.0\n 1.0 -inf\n",
    "three columns of one name": " frequency v(out) v(out) v(out)\n 1.0 1.0 0.0 2.0\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_reader_rejects_garbled(case, tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(WrdataError):
        Wrdata(path).vector("v(out)")


def test_reader_rejects_truncated_file():
    with pytest.raises(WrdataError, match="columns"):
        Wrdata(CASES / "wrdata_garbled.txt")


# command line

def step_file(folder, fall_tau, rise_tau):
    time = np.arange(0, 2e-6, 0.1e-9)
    source = 0.7 + 0.4 * (np.clip((time - 0.2e-6) / 2e-9, 0, 1) - np.clip((time - 1e-6) / 2e-9, 0, 1))
    output = np.full_like(time, 1.1)
    for start, tau, sign in [(0.201e-6, fall_tau, -1), (1.001e-6, rise_tau, 1)]:
        after = time >= start
        output[after] += sign * 0.4 * (1 - np.exp(-(time[after] - start) / tau))
    out1 = 1.2 - 0.5 * np.sin(2 * np.pi * time / 2e-6)
    load = 50e-12 * np.gradient(output, time)
    vectors = {"time": time, "v(out)": output, "v(vin_src)": source, "v(xdut.out1)": out1, "i(vload)": load}
    write_wrdata(folder / "step.txt", vectors)


def test_step_from_signoff_dir(tmp_path):
    step_file(tmp_path, 10e-9, 20e-9)
    values = figures(post("step", SIGNOFF_DIR=str(tmp_path)))
    assert values["settle_fall_ns"] == pytest.approx(10 * np.log(1000), rel=2e-3)
    assert values["settle_rise_ns"] == pytest.approx(20 * np.log(1000), rel=2e-3)
    assert values["settle_ns"] == values["settle_rise_ns"]
    assert values["step_mv"] == pytest.approx(400, rel=1e-5)
    assert values["excursion_pct"] == 0
    assert values["out1_min_v"] == pytest.approx(0.7, abs=1e-6)
    assert values["out1_max_v"] == pytest.approx(1.7, abs=1e-6)

    # the falling edge is the faster one, 0.4 V / 10 ns into 50 pF
    assert values["load_peak_ma"] == pytest.approx(2, rel=0.01)


def test_needs_a_run_folder():
    assert "SIGNOFF_DIR" in failed(post("step"))


def test_missing_file(tmp_path):
    assert "step.txt" in failed(post("step", "--dir", str(tmp_path)))


def test_garbled_file(tmp_path):
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "step.txt")
    failed(post("step", "--dir", str(tmp_path)))


def test_missing_vector(tmp_path):
    step_file(tmp_path, 10e-9, 20e-9)
    text = (tmp_path / "step.txt").read_text()
    (tmp_path / "step.txt").write_text(text.replace("v(vin_src)", "v(in_src) ", 1))
    assert "v(vin_src)" in failed(post("step", "--dir", str(tmp_path)))


@pytest.mark.parametrize("vector", ["v(xdut.out1)", "i(vload)"])
def test_step_needs_out1_and_load_current(vector, tmp_path):
    step_file(tmp_path, 10e-9, 20e-9)
    text = (tmp_path / "step.txt").read_text()
    (tmp_path / "step.txt").write_text(text.replace(vector, "v(other)" + " " * (len(vector) - 8), 1))
    assert vector in failed(post("step", "--dir", str(tmp_path)))


def test_usage_errors(tmp_path):
    failed(post("settle", "--dir", str(tmp_path)))
    failed(post("step", "--dir", str(tmp_path), "--vdd", "1.8"))
    failed(post("ac", "--dir", str(tmp_path), "--exclude", "rf"))
    failed(post("step", "--dir", str(tmp_path), "--boost", "sink"))
    failed(post("loop", "--dir", str(tmp_path), "--boost", "boost"))
    failed(post("loop", "--dir", str(tmp_path), "--load", "../20p"))
    failed(post("ac", "--dir", str(tmp_path), "--cap", "typ"))
    failed(post("kick", "--dir", str(tmp_path), "--margin", "sink"))
    failed(post("step_full", "--dir", str(tmp_path), "--load", "20p"))
    assert "--boost" in failed(post("kick", "--dir", str(tmp_path)))
    assert "twice" in failed(post("loop", "--dir", str(tmp_path), "--boost", "sink", "--margin", "sink"))
    failed(post("kick", "--dir", str(tmp_path), "--boost", "max"))


# kick and full-swing step

@pytest.mark.parametrize("sink, source", [("ringing", "settled"), ("settled", "ringing")])
def test_kick_worst_point_both_orders(sink, source, tmp_path):
    shutil.copy(CASES / f"kick_{sink}.txt", tmp_path / "kick_sink.txt")
    shutil.copy(CASES / f"kick_{source}.txt", tmp_path / "kick_source.txt")
    values = figures(post("kick", "--dir", str(tmp_path), "--boost", "sink", "--boost", "source"))

    # the ringing case holds 40 mV peak-to-peak to its end, the settled one nothing
    ringing, settled = ("sink", "source") if sink == "ringing" else ("source", "sink")
    assert values[f"ring_{ringing}_mv"] == pytest.approx(40, rel=1e-6)
    assert values[f"ring_{settled}_mv"] < 1e-6
    assert values[f"kick_{settled}_mv"] == pytest.approx(-10, abs=1e-6)
    assert values["ring_max_mv"] == pytest.approx(40, rel=1e-6)


def test_kick_point_missing(tmp_path):
    shutil.copy(CASES / "kick_settled.txt", tmp_path / "kick_sink.txt")
    assert "kick_source.txt" in failed(post("kick", "--dir", str(tmp_path), "--boost", "sink", "--boost", "source"))


def test_kick_garbled(tmp_path):
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "kick_sink.txt")
    failed(post("kick", "--dir", str(tmp_path), "--boost", "sink"))


def test_step_full_ringing(tmp_path):
    step_file(tmp_path, 10e-9, 20e-9)
    data = Wrdata(tmp_path / "step.txt")
    vectors = {name: data.real(name) for name in ("time", "v(out)", "v(vin_src)", "v(xdut.out1)", "i(vload)")}
    time = vectors["time"]

    # 8 mV peak-to-peak at 25 MHz over the last 500 ns of the falling output's window
    late = (time >= 0.4e-6) & (time < 1e-6)
    vectors["v(out)"][late] += 4e-3 * np.cos(2 * np.pi * 25e6 * (time[late] - 0.4e-6))
    write_wrdata(tmp_path / "step.txt", vectors)
    values = figures(post("step_full", "--dir", str(tmp_path)))
    assert values["ring_fall_mv"] == pytest.approx(8, rel=1e-3)
    assert values["ring_rise_mv"] < 1e-3
    assert values["ring_mv"] == values["ring_fall_mv"]
    assert values["unsettled_edges"] == 1
    assert values["load_peak_ma"] > 1


# drive

def test_drive_case():
    # the loop holds the output to 0.5 mV/mA up to 3 mA of source and 2 mA of
    # sink, then it falls by 16 mV/mA and rises by 24 mV/mA
    values = figures(post("drive", "--dir", str(CASES / "drive")))
    assert values["drive_source_ma"] == pytest.approx(3.5 + 0.5 * 0.25 / 8.25, rel=1e-5)
    assert values["drive_sink_ma"] == pytest.approx(2 + 0.5 * 9 / 12.25, rel=1e-5)


def test_drive_directions_swapped(tmp_path):
    shutil.copy(CASES / "drive" / "drive_source.txt", tmp_path / "drive_sink.txt")
    shutil.copy(CASES / "drive" / "drive_sink.txt", tmp_path / "drive_source.txt")
    assert "wrong way" in failed(post("drive", "--dir", str(tmp_path)))


def test_drive_needs_a_current_sweep(tmp_path):
    shutil.copy(CASES / "drive" / "drive_source.txt", tmp_path / "drive_source.txt")
    text = (CASES / "drive" / "drive_sink.txt").read_text()
    (tmp_path / "drive_sink.txt").write_text(text.replace("i-sweep", "v-sweep", 1))
    assert "current source" in failed(post("drive", "--dir", str(tmp_path)))
    (tmp_path / "drive_sink.txt").unlink()
    assert "drive_sink.txt" in failed(post("drive", "--dir", str(tmp_path)))


def test_ac(tmp_path):
    frequency = np.logspace(0, 9, 91)
    gain = 1e5 / (1 + 1j * frequency / 100)
    inp = np.full(frequency.size, 1e-3 + 0j)
    out = -1 / (1 + 2 / gain)
    nodes = {"frequency": frequency, "v(out)": out, "v(inp)": inp, "v(inn)": inp - out / gain}
    write_wrdata(tmp_path / "ac.txt", nodes)
    values = figures(post("ac", "--dir", str(tmp_path)))
    assert values["dc_gain_db"] == pytest.approx(20 * np.log10(abs(gain[0])), abs=1e-4)
    assert values["ugf_mhz"] == pytest.approx(10, rel=1e-4)
    assert values["ugf_phase_deg"] == pytest.approx(-90, abs=0.01)


LOOP_FREQUENCY = np.logspace(0, 9, 181)
LOOP_VECTORS = ("v(inn)", "v(fb)", "i(vprobe)")


def write_loop(folder, stem, peak_db, names=("v(inn)", "v(fb)", "i(vprobe)")):
    """Probe runs of a loop with |T| = 1 at 1 MHz and a shelf of peak_db at 100 MHz."""
    decades = np.log10(LOOP_FREQUENCY)
    level = np.interp(decades, [0, 3, 6, 7, 8, 9], [60, 60, 0, -20, peak_db, -40])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(np.interp(decades, [0, 6, 9], [0, -110, -250])))
    inn = -1 / (1 + gain)
    ones = np.ones_like(gain)
    runs = {"v": (inn, inn + 1, 0 * ones), "i": (ones, ones, -ones)}
    for run, vectors in runs.items():
        write_wrdata(folder / f"{stem}_{run}.txt", {"frequency": LOOP_FREQUENCY, **dict(zip(names, vectors))})


LOOP_OPTIONS = ["--boost", "sink", "--boost", "source", "--load", "20p"]


@pytest.mark.parametrize("sink, source", [(-3, -9), (-9, -3)])
def test_loop_boosted_points(sink, source, tmp_path):
    peaks = {"loop": -10, "loop_sink": sink, "loop_source": source}
    for stem, peak in peaks.items():
        write_loop(tmp_path, stem, peak)
        write_loop(tmp_path, f"{stem}_20p", peak + 2)
    values = figures(post("loop", "--dir", str(tmp_path), *LOOP_OPTIONS))

    assert values["crossover_mhz"] == pytest.approx(1, rel=1e-6)
    assert values["pm_deg"] == pytest.approx(70, abs=1e-6)
    assert values["hf_peak_db"] == pytest.approx(-10, abs=1e-6)
    assert values["hf_peak_sink_db"] == pytest.approx(sink, abs=1e-6)
    assert values["hf_peak_source_db"] == pytest.approx(source, abs=1e-6)
    assert values["hf_peak_boost_db"] == pytest.approx(-3, abs=1e-6)
    assert values["hf_peak_db_20p"] == pytest.approx(-8, abs=1e-6)
    assert values["hf_peak_sink_db_20p"] == pytest.approx(sink + 2, abs=1e-6)
    assert values["hf_peak_boost_db_20p"] == pytest.approx(-1, abs=1e-6)


MARGIN_OPTIONS = LOOP_OPTIONS + ["--margin", "sink4", "--margin", "source4"]


@pytest.mark.parametrize("sink4, source4", [(4, -6), (-6, 4)])
def test_loop_gain_margins(sink4, source4, tmp_path):
    # write_loop's phase passes -180 degrees at 10^7.5 Hz, halfway from -20 dB
    # at 10^7 Hz to the shelf at 10^8 Hz, so the margin is (20 - peak) / 2
    peaks = {"loop": -10, "loop_sink": -3, "loop_source": -9, "loop_sink4": sink4, "loop_source4": source4}
    for stem, peak in peaks.items():
        write_loop(tmp_path, stem, peak)
    for stem in ("loop", "loop_sink", "loop_source"):
        write_loop(tmp_path, f"{stem}_20p", peaks[stem] + 2)
    values = figures(post("loop", "--dir", str(tmp_path), *MARGIN_OPTIONS))

    assert values["gm_sink_db"] == pytest.approx(11.5, abs=1e-6)
    assert values["gm_source_db"] == pytest.approx(14.5, abs=1e-6)
    assert values["gm_sink_db_20p"] == pytest.approx(10.5, abs=1e-6)
    assert values["gm_sink4_db"] == pytest.approx((20 - sink4) / 2, abs=1e-6)
    assert values["gm_source4_db"] == pytest.approx((20 - source4) / 2, abs=1e-6)
    assert values["gm_boost_min_db"] == pytest.approx(8, abs=1e-6)
    assert values["hf_peak_boost_db"] == pytest.approx(-3, abs=1e-6)
    assert "hf_peak_sink4_db" not in values


def test_loop_margin_point_below_one(tmp_path):
    # an output driven out of regulation: |T| of -26 dB and less, and no crossover
    for stem in ("loop", "loop_sink", "loop_source"):
        write_loop(tmp_path, stem, -10)
    frequency = LOOP_FREQUENCY
    gain = 0.05 / (1 + 1j * frequency / 1e4) ** 3
    inn = -1 / (1 + gain)
    ones = np.ones_like(gain)
    for run, vectors in {"v": (inn, inn + 1, 0 * ones), "i": (ones, ones, -ones)}.items():
        write_wrdata(tmp_path / f"loop_sink4_{run}.txt", {"frequency": frequency, **dict(zip(LOOP_VECTORS, vectors))})
    values = figures(post("loop", "--dir", str(tmp_path), "--boost", "sink", "--boost", "source", "--margin", "sink4"))

    # three equal poles pass -180 degrees at sqrt(3) times the pole, where |T| is 0.05 / 8
    assert values["gm_sink4_db"] == pytest.approx(20 * np.log10(8 / 0.05), abs=0.05)


def test_loop_margin_file_missing(tmp_path):
    for stem in ("loop", "loop_sink", "loop_source", "loop_20p", "loop_sink_20p", "loop_source_20p", "loop_sink4"):
        write_loop(tmp_path, stem, -10)
    (tmp_path / "loop_sink4_i.txt").unlink()
    assert "loop_sink4_i.txt" in failed(post("loop", "--dir", str(tmp_path), *MARGIN_OPTIONS))


def test_loop_boosted_file_missing(tmp_path):
    for stem in ["loop", "loop_sink", "loop_source", "loop_20p", "loop_sink_20p"]:
        write_loop(tmp_path, stem, -10)
    assert "loop_source_20p_v.txt" in failed(post("loop", "--dir", str(tmp_path), *LOOP_OPTIONS))


def test_branch(tmp_path):
    for name, driven in [("cc1", "v(out)"), ("cc2", "v(xdut.gp)")]:
        names = (f"v(xdut.{name}_in)", driven, f"i(v.xdut.v{name})")
        write_loop(tmp_path, f"branch_{name}", -10, names)
    values = figures(post("branch", "--dir", str(tmp_path)))
    assert values["pm_cc1_deg"] == pytest.approx(70, abs=1e-6)
    assert values["crossover_cc2_mhz"] == pytest.approx(1, rel=1e-6)
    (tmp_path / "branch_cc2_i.txt").unlink()
    assert "branch_cc2_i.txt" in failed(post("branch", "--dir", str(tmp_path)))


COMP = """* railamp_comp
.subckt railamp_comp vss out gp fb_p fb_n
XRc1 out n1 vss sky130_fd_pr__res_high_po w=1.41 l=1.15 mult=1 m=1
XCc1 n1 fb_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
+ mf=4 m=4
XCc2 n2 fb_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
.ends railamp_comp
"""


# both halves of stage 1 at their operating point: gm, gmbs and gds of the top
# device, gm and gds of the bottom device, and the bottom device's Vds and Vdsat
HALVES = {
    "p": (1e-3, 0.2e-3, 0.05e-3, 0.2e-3, 0.25e-3, 0.05, 0.1),
    "n": (0.9e-3, 0.2e-3, 0.05e-3, 0.2e-3, 0.25e-3, 0.045, 0.1),
}
HALF_NAMES = ("gm_top", "gmbs_top", "gds_top", "gm_bottom", "gds_bottom", "vds_bottom", "vdsat_bottom")


def split_files(folder, comp=COMP, halves=HALVES):
    names = ["vdd", "ratio_a", "r_a", "rc1"]
    values = [1.8, 0.7, 1.7e3, 0.55e3]
    for half, numbers in halves.items():
        names += [f"{name}_{half}" for name in HALF_NAMES]
        values += list(numbers)
    op = " " + " ".join(names) + "\n " + " ".join(f"{value:g}" for value in values) + "\n"
    (folder / "split_op.txt").write_text(op)
    frequency = np.logspace(0, 9, 91)
    gain = 1e5 / (1 + 1j * frequency / 100)
    inp = np.full(frequency.size, 1e-3 + 0j)
    out = -1 / (1 + 2 / gain)
    write_wrdata(folder / "ac.txt", {"frequency": frequency, "v(out)": out, "v(inp)": inp, "v(inn)": inp - out / gain})
    (folder / "cells.spice").write_text(comp)
    return str(folder / "cells.spice")


def test_split_at_each_cap_corner(tmp_path):
    netlist = split_files(tmp_path)
    values = figures(post("split", "--dir", str(tmp_path), SIGNOFF_NETLIST=netlist, SIGNOFF_CAP="typ"))
    cc1 = 4 * 2e-15 * 21.15**2
    assert values["cc1_pf"] == pytest.approx(cc1 * 1e12, rel=1e-5)
    assert values["fz1_mhz"] == pytest.approx(1 / (2 * np.pi * 2.25e3 * cc1) / 1e6, rel=1e-5)
    assert values["zero1_over_ugf"] == pytest.approx(values["fz1_mhz"] / 10, rel=1e-4)

    # the kit's high corner: 2.23 fF/um2 and a width offset of 0.245 um
    high = figures(post("split", "--dir", str(tmp_path), "--netlist", netlist, "--cap", "high"))
    assert high["cc1_pf"] == pytest.approx(4 * 2.23e-3 * 21.245**2, rel=1e-5)


@pytest.mark.parametrize(
    "comp, message",
    [
        (COMP.replace("XCc1", "XCcx"), "no instance xcc1"),
        (COMP.replace("w=21", "w=wide"), "not a number"),
        (COMP.replace("w=21 ", ""), "has no W"),
        (COMP.replace("railamp_comp", "railamp_other"), "no subcircuit"),
    ],
)
def test_split_garbled_netlist(comp, message, tmp_path):
    netlist = split_files(tmp_path, comp)
    assert message in failed(post("split", "--dir", str(tmp_path), SIGNOFF_NETLIST=netlist, SIGNOFF_CAP="typ"))


def test_split_halves(tmp_path):
    netlist = split_files(tmp_path)
    values = figures(post("split", "--dir", str(tmp_path), "--netlist", netlist, "--cap", "typ"))

    # g_top / gm1 = g_top (g_top + gds_b) / (gm_t gds_b + g_top gm_b)
    assert values["gtop_over_gm1"] == pytest.approx(1.25 * 1.5 / (1.0 * 0.25 + 1.25 * 0.2), rel=1e-5)
    assert values["gtop_over_gm1_n"] == pytest.approx(1.15 * 1.4 / (0.9 * 0.25 + 1.15 * 0.2), rel=1e-5)
    assert values["bottom_vds_over_vdsat"] == pytest.approx(0.5, rel=1e-5)
    assert values["bottom_vds_over_vdsat_n"] == pytest.approx(0.45, rel=1e-5)


def test_split_needs_both_halves(tmp_path):
    netlist = split_files(tmp_path, halves={"p": HALVES["p"]})
    assert "gm_top_n" in failed(post("split", "--dir", str(tmp_path), "--netlist", netlist, "--cap", "typ"))


def test_split_needs_corner_and_kit(tmp_path):
    netlist = split_files(tmp_path)
    assert "SIGNOFF_CAP" in failed(post("split", "--dir", str(tmp_path), SIGNOFF_NETLIST=netlist))
    assert "cap corner" in failed(post("split", "--dir", str(tmp_path), "--netlist", netlist, "--cap", "nom"))
    missing = failed(post("split", "--dir", str(tmp_path), "--netlist", netlist, "--cap", "typ", PDK_ROOT=str(tmp_path)))
    assert "cannot read" in missing


def test_linearity_supply(tmp_path):
    vout = np.linspace(0.15, 1.65, 31)
    write_wrdata(tmp_path / "lin.txt", {"vout": vout, "gain": 1 + 0.002 * (vout - 0.9)})
    by_option = figures(post("linearity", "--dir", str(tmp_path), "--vdd", "1.8"))
    by_environment = figures(post("linearity", "--dir", str(tmp_path), SIGNOFF_VDD="1.8"))
    assert by_option == by_environment
    assert by_option["gain_error_pct"] == pytest.approx(0.2 * 0.7, rel=1e-5)
    assert by_option["gain_mid"] == pytest.approx(1, rel=1e-6)
    assert "SIGNOFF_VDD" in failed(post("linearity", "--dir", str(tmp_path)))
    failed(post("linearity", "--dir", str(tmp_path), "--vdd", "1.98"))


# ngspice

GM, R1, C1, RIN, RF, RI, RO = 1e-3, 32e3, 50e-12, 10e3, 10e3, 10e3, 1e3


@pytest.mark.parametrize("sign", [1, -1])
def test_ngspice_onepole_loop(sign, tmp_path):
    deck = (CASES / "loop_onepole.sp").read_text()
    assert ".param loop_sign=1\n" in deck
    ngspice(deck.replace(".param loop_sign=1\n", f".param loop_sign={sign}\n"), tmp_path)
    values = figures(post("loop", "--dir", str(tmp_path)))

    shunt = RIN * RI / (RIN + RI)
    dc_gain = GM * R1 * shunt / (RO + RF + shunt)
    pole = 1 / (2 * np.pi * R1 * C1)
    crossover = pole * np.sqrt(dc_gain**2 - 1)
    lag = np.degrees(np.arctan(crossover / pole))

    assert dc_gain == pytest.approx(10)
    assert values["t_dc_sign"] == sign
    assert values["t_dc_db"] == pytest.approx(20, abs=1e-4)
    assert values["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert values["pm_deg"] == pytest.approx((180 if sign > 0 else 0) - lag, abs=0.05)

    # one pole, so the highest gain past 4 times the crossover is at its start
    assert values["hf_peak_db"] == pytest.approx(20 * np.log10(dc_gain / np.hypot(1, 4 * crossover / pole)), abs=0.01)


def test_ngspice_noise_is_a_density(tmp_path):
    ngspice((CASES / "noise_two_resistors.sp").read_text(), tmp_path)
    data = Wrdata(tmp_path / "noise.txt")
    four_kt = 4 * BOLTZMANN * 300.15

    # onoise_<device> is in V/rtHz: its square would be about 1e-17
    np.testing.assert_allclose(data.real("onoise_r1"), np.sqrt(four_kt * 1e3) * 3 / 4, rtol=1e-5)
    np.testing.assert_allclose(data.real("onoise_r2"), np.sqrt(four_kt * 3e3) / 4, rtol=1e-5)

    values = figures(post("noise", "--dir", str(tmp_path), "--exclude", "r2"))
    assert values["vn_nv"] == pytest.approx(np.sqrt(four_kt * 1e3) * 1e9, rel=1e-5)
    assert values["vn_total_nv"] == pytest.approx(np.sqrt(four_kt * 750) / 0.75 * 1e9, rel=1e-5)
    assert "matches no device" in failed(post("noise", "--dir", str(tmp_path), "--exclude", "vin"))

    # r1 alone is left, so it holds the whole share
    values = figures(post("noise", "--dir", str(tmp_path), "--exclude", "r2", "--shares"))
    assert values["share_r1_pct"] == pytest.approx(100, rel=1e-9)
    assert "share_r2_pct" not in values
    values = figures(post("noise", "--dir", str(tmp_path), "--exclude", "vin_never_there|r2", "--shares"))
    assert values["share_r1_pct"] == pytest.approx(100, rel=1e-9)
    assert "applies to noise only" in failed(post("ac", "--dir", str(tmp_path), "--shares"))


# fully differential benches

def test_fd_ac(tmp_path):
    frequency = np.logspace(0, 9, 91)
    gain = 1e5 / (1 + 1j * frequency / 100)
    output = -1 / (1 + 2 / gain)
    difference = output / gain
    common = np.full(frequency.size, 2e-4 + 0j)
    nodes = {
        "frequency": frequency,
        "v(outp)": output / 2 + common,
        "v(outn)": -output / 2 + common,
        "v(inp)": difference / 2 + common,
        "v(inn)": -difference / 2 + common,
    }
    write_wrdata(tmp_path / "fd_ac.txt", nodes)
    values = figures(post("fd_ac", "--dir", str(tmp_path)))
    assert values["dc_gain_db"] == pytest.approx(20 * np.log10(abs(gain[0])), abs=1e-4)
    assert values["ugf_mhz"] == pytest.approx(10, rel=1e-4)
    assert values["ugf_phase_deg"] == pytest.approx(-90, abs=0.01)

    # outputs swapped: the gain is inverted, and its phase says so
    nodes["v(outp)"], nodes["v(outn)"] = nodes["v(outn)"], nodes["v(outp)"]
    write_wrdata(tmp_path / "fd_ac.txt", nodes)
    assert figures(post("fd_ac", "--dir", str(tmp_path)))["ugf_phase_deg"] == pytest.approx(-270, abs=0.01)

    del nodes["v(outn)"]
    write_wrdata(tmp_path / "fd_ac.txt", nodes)
    assert "v(outn)" in failed(post("fd_ac", "--dir", str(tmp_path)))


def loop_vectors(peak_db):
    """Probe runs of write_loop's loop as (v(inn), v(fb), i(vprobe)) for the voltage and current runs."""
    decades = np.log10(LOOP_FREQUENCY)
    level = np.interp(decades, [0, 3, 6, 7, 8, 9], [60, 60, 0, -20, peak_db, -40])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(np.interp(decades, [0, 6, 9], [0, -110, -250])))
    inn = -1 / (1 + gain)
    ones = np.ones_like(gain)
    return {"v": (inn, inn + 1, 0 * ones), "i": (ones, ones, -ones)}


def write_pair(folder, stem, peak_db, first, second, sign, extra=None):
    """write_loop's loop seen through a pair of probes, in antiphase (sign -1) or in phase (sign 1)."""
    other = 1e-3 * (1 + 2j)
    for run, vectors in loop_vectors(peak_db).items():
        columns = {"frequency": LOOP_FREQUENCY}
        for name, values in zip(first, vectors):
            columns[name] = values + other
        for name, values in zip(second, vectors):
            columns[name] = sign * values - sign * other
        columns.update(extra or {})
        write_wrdata(folder / f"{stem}_{run}.txt", columns)


FD_PROBES = (("v(inn)", "v(fbp)", "i(vprobep)"), ("v(inp)", "v(fbn)", "i(vproben)"))
FD_LOOP_OPTIONS = ["--boost", "drive1p2", "--margin", "drive4", "--load", "20p"]


@pytest.mark.parametrize("drive1p2, drive4", [(-3, 6), (6, -3)])
def test_fd_loop(drive1p2, drive4, tmp_path):
    peaks = {"loop": -10, "loop_drive1p2": drive1p2, "loop_drive4": drive4, "loop_20p": -8, "loop_drive1p2_20p": -1}
    for stem, peak in peaks.items():
        write_pair(tmp_path, stem, peak, *FD_PROBES, -1)
    values = figures(post("fd_loop", "--dir", str(tmp_path), *FD_LOOP_OPTIONS))

    assert values["crossover_mhz"] == pytest.approx(1, rel=1e-6)
    assert values["pm_deg"] == pytest.approx(70, abs=1e-6)
    assert values["hf_peak_db"] == pytest.approx(-10, abs=1e-6)
    assert values["hf_peak_boost_db"] == pytest.approx(drive1p2, abs=1e-6)
    assert values["hf_peak_db_20p"] == pytest.approx(-8, abs=1e-6)
    assert values["gm_drive1p2_db"] == pytest.approx((20 - drive1p2) / 2, abs=1e-6)
    assert values["gm_drive4_db"] == pytest.approx((20 - drive4) / 2, abs=1e-6)
    assert values["gm_boost_min_db"] == pytest.approx((20 - max(drive1p2, drive4)) / 2, abs=1e-6)


def test_fd_loop_injection_in_phase_fails(tmp_path):
    for stem in ("loop", "loop_drive1p2", "loop_drive4", "loop_20p", "loop_drive1p2_20p"):
        write_pair(tmp_path, stem, -10, *FD_PROBES, 1)
    assert "orientation" in failed(post("fd_loop", "--dir", str(tmp_path), *FD_LOOP_OPTIONS))


CM_PROBES = (
    ("v(xdut.senp)", "v(outp)", "i(v.xdut.vsensep)"),
    ("v(xdut.senn)", "v(outn)", "i(v.xdut.vsensen)"),
)


def write_cm_loop(folder, stem, pole_gp, pole_out, current_sign=1, drop=()):
    """write_loop's loop through the cmfb, with out one pole behind gp and gp one behind the cmfb current."""
    frequency = LOOP_FREQUENCY
    out = loop_vectors(-10)["v"][1]
    gp = -out * (1 + 1j * frequency / pole_out) / 30
    current = current_sign * gp * (1 + 1j * frequency / pole_gp) / 80e3
    nodes = {
        "v(xdut.gpa)": gp * 1.1,
        "v(xdut.gpb)": gp * 0.9,
        "i(v.xdut.vinja)": current * 1.2,
        "i(v.xdut.vinjb)": current * 0.8,
    }
    write_pair(folder, stem, -10, *CM_PROBES, 1, {name: values for name, values in nodes.items() if name not in drop})


@pytest.mark.parametrize("pole_gp, pole_out", [(2e4, 5e5), (5e5, 2e4)])
def test_fd_cmloop(pole_gp, pole_out, tmp_path):
    write_cm_loop(tmp_path, "cmloop", pole_gp, pole_out)
    write_cm_loop(tmp_path, "cmloop_200p", pole_gp, pole_out / 4)
    values = figures(post("fd_cmloop", "--dir", str(tmp_path), "--load", "200p"))
    assert values["crossover_khz"] == pytest.approx(1e3, rel=1e-6)
    assert values["pm_deg"] == pytest.approx(70, abs=1e-6)
    assert values["t_dc_sign"] == 1
    assert values["pole_gp_khz"] == pytest.approx(pole_gp / 1e3, rel=0.03)
    assert values["pole_out_khz"] == pytest.approx(pole_out / 1e3, rel=0.03)
    assert values["crossover_over_pole"] == pytest.approx(1e6 / min(pole_gp, pole_out), rel=0.03)
    assert values["crossover_over_out_pole"] == pytest.approx(1e6 / pole_out, rel=0.03)
    assert values["pole_out_khz_200p"] == pytest.approx(pole_out / 4e3, rel=0.03)


def test_fd_cmloop_missing_load_and_current(tmp_path):
    write_cm_loop(tmp_path, "cmloop", 2e4, 5e5)
    assert "cmloop_20p_v.txt" in failed(post("fd_cmloop", "--dir", str(tmp_path), "--load", "20p"))
    write_cm_loop(tmp_path, "cmloop", 2e4, 5e5, drop=("i(v.xdut.vinjb)",))
    assert "i(v.xdut.vinjb)" in failed(post("fd_cmloop", "--dir", str(tmp_path)))


def test_fd_cmloop_current_that_lowers_gp_fails(tmp_path):
    write_cm_loop(tmp_path, "cmloop", 2e4, 5e5, current_sign=-1)
    assert "does not raise gp" in failed(post("fd_cmloop", "--dir", str(tmp_path)))


def write_fd_ac(folder, poles, zeros, gain=1e5):
    frequency = np.logspace(0, 9, 181)
    s = 1j * frequency
    open_loop = gain * np.prod([1 + s / zero for zero in zeros], axis=0) / np.prod([1 + s / pole for pole in poles], axis=0)
    output = -1 / (1 + 2 / open_loop)
    difference = output / open_loop
    nodes = {
        "frequency": frequency,
        "v(outp)": output / 2,
        "v(outn)": -output / 2,
        "v(inp)": difference / 2,
        "v(inn)": -difference / 2,
    }
    write_wrdata(folder / "fd_ac.txt", nodes)


@pytest.mark.parametrize("first, second", [((20e6, 30e6), (60e6, 66e6)), ((20e6, 22e6), (60e6, 90e6))])
def test_fd_ac_doublets(first, second, tmp_path):
    poles = [100, first[0], second[0], 500e6, 700e6, 900e6]
    zeros = [first[1], second[1], 1.2e9, 1.6e9]
    write_fd_ac(tmp_path, poles, zeros)
    values = figures(post("fd_ac", "--doublets", "--dir", str(tmp_path)))
    assert values["p2_mhz"] == pytest.approx(first[0] / 1e6, rel=0.02)
    assert values["z1_mhz"] == pytest.approx(first[1] / 1e6, rel=0.02)
    assert values["p3_mhz"] == pytest.approx(second[0] / 1e6, rel=0.02)
    assert values["z2_mhz"] == pytest.approx(second[1] / 1e6, rel=0.02)
    splits = [max(pair) / min(pair) for pair in (first, second)]
    assert values["doublet_split_max"] == pytest.approx(max(splits), rel=0.03)
    assert values["doublet_over_ugf_min"] == pytest.approx(first[0] / (values["ugf_mhz"] * 1e6), rel=0.03)


def test_fd_ac_doublets_that_cannot_be_fitted(tmp_path):
    write_fd_ac(tmp_path, [100], [])
    result = post("fd_ac", "--doublets", "--dir", str(tmp_path))
    values = figures(result)
    assert values["ugf_mhz"] == pytest.approx(10, rel=1e-3)
    assert "doublet_split_max" not in values
    assert "no doublets" in result.stderr
