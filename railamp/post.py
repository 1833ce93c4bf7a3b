import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from railamp import large_step as large_step_measure
from railamp import measure
from railamp.wrdata import Wrdata


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def large_step(directory, options):
    data = Wrdata(directory / "large_step.txt")
    return large_step_measure.large_step_figures(data.real("time"), data.real("v(out)"), data.real("v(vin_src)"))


def read_step(directory):
    data = Wrdata(directory / "step.txt")
    time = data.real("time")
    output = data.real("v(out)")
    source = data.real("v(vin_src)")
    figures = measure.step_figures(time, output, source)
    figures.update(measure.excursion_figures(time, output, source))
    figures.update(measure.extremes_figures(time, data.real("v(xdut.out1)"), data.real("i(vload)")))
    return figures, (time, output, source)


def step(directory, options):
    return read_step(directory)[0]


# the full-swing step has plateaus of a few us, and its last 500 ns show any
# ringing that is left
FULL_STEP_TAIL_SECONDS = 500e-9


def step_full(directory, options):
    figures, waveforms = read_step(directory)
    figures.update(measure.plateau_ring_figures(*waveforms, FULL_STEP_TAIL_SECONDS))
    return figures


# the kick bench records 1.5 us after the step, and the ringing is read over
# its last 200 ns
KICK_TAIL_SECONDS = 200e-9


def kick(directory, options):
    figures = {}
    for point in options.boost:
        data = Wrdata(directory / f"kick_{point}.txt")
        waveforms = (data.real(name) for name in ("time", "v(out)", "v(vin_src)"))
        result = measure.kick_figures(*waveforms, KICK_TAIL_SECONDS)
        figures[f"kick_{point}_mv"] = result["kick_mv"]
        figures[f"ring_{point}_mv"] = result["ring_mv"]
    figures["ring_max_mv"] = max(figures[f"ring_{point}_mv"] for point in options.boost)
    return figures


DRIVE_TOLERANCE_V = 10e-3
DRIVE_SWEEPS = {"source": 1, "sink": -1}


def drive(directory, options):
    figures = {}
    for direction, sign in DRIVE_SWEEPS.items():
        data = Wrdata(directory / f"drive_{direction}.txt")
        if data.scale != "i-sweep":
            raise measure.MeasureError(f"drive_{direction}.txt is not a sweep of a current source")
        current = data.real("i-sweep")
        if np.any(sign * current < 0):
            raise measure.MeasureError(f"drive_{direction}.txt sweeps the load current the wrong way")
        limit = measure.drive_limit(current, data.real("v(out)"), DRIVE_TOLERANCE_V)
        figures[f"drive_{direction}_ma"] = limit * 1e3
    return figures


def ac(directory, options):
    data = Wrdata(directory / "ac.txt")
    return measure.ac_figures(
        data.real("frequency"), data.complex("v(out)"), data.complex("v(inp)"), data.complex("v(inn)")
    )


# doublets of the differential open-loop gain, fitted as the model bench fits the single-ended one
DOUBLET_POLES, DOUBLET_ZEROS, DOUBLET_BAND_HZ = 6, 4, 3e8


def fd_ac(directory, options):
    """Differential open-loop gain (outp - outn) / (inp - inn) of railamp_fd from its closed-loop AC run."""
    data = Wrdata(directory / "fd_ac.txt")
    frequency = data.real("frequency")
    output = data.complex("v(outp)") - data.complex("v(outn)")
    inp, inn = data.complex("v(inp)"), data.complex("v(inn)")
    figures = measure.ac_figures(frequency, output, inp, inn)
    if options.doublets:
        # the model package reads netlists through this module, so it is imported here
        from railamp.model.bench import doublet_figures

        # a fit that fails leaves the doublet figures unprinted, so that their
        # rows fail as not measured while the gain figures still stand
        gain = output / (inp - inn)
        try:
            figures |= doublet_figures(
                frequency, gain, figures["ugf_mhz"] * 1e6, DOUBLET_POLES, DOUBLET_ZEROS, DOUBLET_BAND_HZ
            )
        except measure.MeasureError as error:
            print(f"railamp.post: no doublets: {error}", file=sys.stderr)
    return figures


def probe_runs(directory, stem, vectors):
    voltage = Wrdata(directory / f"{stem}_v.txt")
    current = Wrdata(directory / f"{stem}_i.txt")
    frequency = voltage.real("frequency")
    if not np.array_equal(current.real("frequency"), frequency):
        raise measure.MeasureError(f"{stem}_v.txt and {stem}_i.txt have different frequencies")
    runs = [measure.ProbeRun(*(data.complex(name) for name in vectors)) for data in (voltage, current)]
    return frequency, runs


LOOP_VECTORS = ("v(inn)", "v(fb)", "i(vprobe)")


def single_probe(directory, stem):
    return probe_runs(directory, stem, LOOP_VECTORS)


def paired_probe_runs(directory, stem, first, second, sign):
    """Probe runs of a loop broken by a pair of probes, each probe named by its three vectors."""
    frequency, firsts = probe_runs(directory, stem, first)
    _, seconds = probe_runs(directory, stem, second)
    return frequency, [measure.paired_run(one, other, sign) for one, other in zip(firsts, seconds)]


# the differential loop of railamp_fd is broken at inn and at inp in antiphase
DIFFERENTIAL_PROBES = (("v(inn)", "v(fbp)", "i(vprobep)"), ("v(inp)", "v(fbn)", "i(vproben)"))


def differential_probe(directory, stem):
    return paired_probe_runs(directory, stem, *DIFFERENTIAL_PROBES, -1)


def loop_figures(directory, options, read):
    frequency, runs = read(directory, "loop")
    figures = measure.loop_figures(frequency, *runs)

    def response(stem, reach_one=True):
        frequency, runs = read(directory, stem)
        return measure.loop_response(frequency, *runs, reach_one=reach_one)

    # boosted points and lighter loads, each from its own pair of runs
    for load in [""] + [f"_{tag}" for tag in options.load]:
        if load:
            figures[f"hf_peak_db{load}"] = measure.hf_peak_db(*response(f"loop{load}"))
        peaks = []
        for point in options.boost:
            frequency, gain = response(f"loop_{point}{load}")
            peak = measure.hf_peak_db(frequency, gain)
            figures[f"hf_peak_{point}_db{load}"] = peak
            figures[f"gm_{point}_db{load}"] = measure.gain_margin_db(frequency, gain)
            peaks.append(peak)
        if peaks:
            figures[f"hf_peak_boost_db{load}"] = max(peaks)

    # points judged by their gain margin alone, at the fixture's load
    for point in options.margin:
        frequency, gain = response(f"loop_{point}", reach_one=False)
        figures[f"gm_{point}_db"] = measure.gain_margin_db(frequency, gain)
    points = options.boost + options.margin
    if points:
        figures["gm_boost_min_db"] = min(figures[f"gm_{point}_db"] for point in points)
    return figures


def loop(directory, options):
    return loop_figures(directory, options, single_probe)


def fd_loop(directory, options):
    return loop_figures(directory, options, differential_probe)


# the common-mode loop of railamp_fd is broken at the two sense inputs of
# the cmfb in phase, and the cmfb's currents into gpa and gpb pass probes
COMMON_MODE_PROBES = (
    ("v(xdut.senp)", "v(outp)", "i(v.xdut.vsensep)"),
    ("v(xdut.senn)", "v(outn)", "i(v.xdut.vsensen)"),
)


def common_mode(data, first, second):
    return (data.complex(first) + data.complex(second)) / 2


def common_mode_poles(directory, stem):
    """gp and out common-mode poles from the voltage run of the common-mode loop.

    The gp pole is where gp, per unit of the current that the cmfb drives
    into it, has fallen 3 dB from DC, the out pole where out / gp has. The
    phase is not used, because cc2 gives gp a zero close above its pole in
    common mode, so that its lag levels off near 45 degrees.
    """
    data = Wrdata(directory / f"{stem}_v.txt")
    frequency = data.real("frequency")
    gp = common_mode(data, "v(xdut.gpa)", "v(xdut.gpb)")
    current = common_mode(data, "i(v.xdut.vinja)", "i(v.xdut.vinjb)")
    out = common_mode(data, "v(outp)", "v(outn)")
    with np.errstate(divide="ignore", invalid="ignore"):
        impedance = gp / current
        follow = out / gp
    if not (np.all(np.isfinite(impedance)) and np.all(np.isfinite(follow))):
        raise measure.MeasureError(f"{stem}_v.txt: gp or the cmfb current is zero")
    if impedance[0].real <= 0:
        raise measure.MeasureError(f"{stem}_v.txt: the cmfb's current does not raise gp at DC")
    return measure.fall_frequency(frequency, impedance), measure.fall_frequency(frequency, follow)


def fd_cmloop(directory, options):
    figures = {}
    for load in [""] + [f"_{tag}" for tag in options.load]:
        stem = f"cmloop{load}"
        frequency, runs = paired_probe_runs(directory, stem, *COMMON_MODE_PROBES, 1)
        loop = measure.loop_figures(frequency, *runs)
        pole_gp, pole_out = common_mode_poles(directory, stem)
        crossover = loop["crossover_mhz"] * 1e6
        values = {
            "pm_deg": loop["pm_deg"],
            "t_dc_sign": loop["t_dc_sign"],
            "t_dc_db": loop["t_dc_db"],
            "crossover_khz": crossover / 1e3,
            "pole_gp_khz": pole_gp / 1e3,
            "pole_out_khz": pole_out / 1e3,
            "crossover_over_pole": crossover / min(pole_gp, pole_out),
            "crossover_over_out_pole": crossover / pole_out,
        }
        figures.update({f"{name}{load}": value for name, value in values.items()})
    return figures


# each compensation branch is broken where it leaves the node that drives it
BRANCHES = {"cc1": ("v(xdut.cc1_in)", "v(out)"), "cc2": ("v(xdut.cc2_in)", "v(xdut.gp)")}


def branch(directory, options):
    figures = {}
    for name, (branch_side, driven_side) in BRANCHES.items():
        vectors = (branch_side, driven_side, f"i(v.xdut.v{name})")
        frequency, runs = probe_runs(directory, f"branch_{name}", vectors)
        for figure, value in measure.branch_figures(frequency, *runs).items():
            figures[figure.replace("_", f"_{name}_", 1)] = value
    return figures


def supply(options):
    if options.vdd is not None:
        return options.vdd
    text = os.environ.get("SIGNOFF_VDD", "")
    if not text:
        raise UsageError(f"{options.bench} needs --vdd or SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise UsageError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def linearity(directory, options):
    data = Wrdata(directory / "lin.txt")
    return measure.linearity_figures(data.real("vout"), data.real("gain"), supply(options))


def noise(directory, options, output="v(out)"):
    if not options.exclude:
        raise UsageError(f"{options.bench} needs at least one --exclude pattern for the testbench's own devices")
    data = Wrdata(directory / "noise.txt")
    gain = Wrdata(directory / "gain.txt")
    vectors = {name: data.real(name) for name in data.names if name.startswith("onoise")}
    figures = measure.noise_figures(
        data.real("frequency"), vectors, gain.real("frequency"), gain.complex(output), options.exclude
    )
    if options.shares:
        shares = measure.noise_shares(data.real("frequency"), vectors, options.exclude)
        for instance, share in sorted(shares.items(), key=lambda item: -item[1]):
            name = re.sub(r"\W", "_", instance)
            if f"share_{name}_pct" in figures:
                raise measure.MeasureError(f"two noise instances are both named {name}")
            figures[f"share_{name}_pct"] = share
    return figures


# split node

KIT_CAPACITORS = "sky130A/libs.tech/combined/continuous/parameters_cap_{}.spice"
CAP_CORNERS = {"typ": "nom", "high": "high", "low": "low"}


def corner_parameter(text, name, path):
    """Value of a kit parameter written as {nominal+corner_factor*shift}, at corner_factor 1."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.MULTILINE)
    if not match:
        raise UsageError(f"{path}: no parameter {name}")
    terms = re.fullmatch(r"\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*([-+.\deE]+)\s*", match.group(1))
    if not terms:
        raise UsageError(f"{path}: {name} is not written as nominal+corner_factor*shift")
    return float(terms.group(1)) + float(terms.group(2))


def mim_constants(corner):
    """Area capacitance in F/um2 and width offset in um of cap_mim_m3_1 at a cap corner of signoff."""
    if corner not in CAP_CORNERS:
        raise UsageError(f"cap corner {corner!r} is not one of {', '.join(CAP_CORNERS)}")
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CAPACITORS.format(CAP_CORNERS[corner])
    try:
        text = path.read_text()
    except OSError as error:
        raise UsageError(f"{path}: cannot read ({error.strerror})") from None
    return corner_parameter(text, "sw_cap_mim_ca", path), corner_parameter(text, "sw_cap_mim_dw", path) * 1e6


def instance_line(path, cell, instance):
    """One instance line of a subcircuit of a SPICE netlist, its continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UsageError(f"{path}: cannot read ({error.strerror})") from None
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise UsageError(f"{path}: no subcircuit {cell}")
    line = re.search(rf"^{instance}\s.*$", body.group(0), re.MULTILINE | re.IGNORECASE)
    if not line:
        raise UsageError(f"{path}: no instance {instance} in {cell}")
    return line.group(0)


def instance_sizes(path, cell, instance):
    """W, L and m of one instance in a subcircuit of a SPICE netlist, m being 1 when absent."""
    line = instance_line(path, cell, instance)
    values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
    sizes = []
    for key, default in (("w", None), ("l", None), ("m", "1")):
        value = values.get(key, default)
        if value is None:
            raise UsageError(f"{path}: {instance} in {cell} has no {key.upper()}")
        try:
            sizes.append(float(value))
        except ValueError:
            raise UsageError(f"{path}: {key.upper()} of {instance} in {cell} is not a number: {value}") from None
    return sizes


# the inp half (fb_p, which Cc1 drives) keeps the plain figure names
HALVES = {"p": "", "n": "_n"}
HALF_VECTORS = ("gm_top", "gmbs_top", "gds_top", "gm_bottom", "gds_bottom", "vds_bottom", "vdsat_bottom")


def split(directory, options):
    netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST", "")
    corner = options.cap or os.environ.get("SIGNOFF_CAP", "")
    if not netlist:
        raise UsageError("split needs --netlist or SIGNOFF_NETLIST")
    if not corner:
        raise UsageError("split needs --cap or SIGNOFF_CAP")
    width, length, multiplier = instance_sizes(netlist, "railamp_comp", "xcc1")
    area_cap, width_offset = mim_constants(corner)
    cc1 = measure.mim_capacitance(width, length, multiplier, area_cap, width_offset)

    point = Wrdata(directory / "split_op.txt")
    values = {}
    names = ["ratio_a", "r_a", "rc1"] + [f"{name}_{half}" for half in HALVES for name in HALF_VECTORS]
    for name in names:
        vector = point.real(name)
        if vector.size != 1:
            raise measure.MeasureError(f"split_op.txt: {name} has {vector.size} values where one is expected")
        values[name] = float(vector[0])

    gain = ac(directory, options)
    figures = measure.split_figures(values["ratio_a"], values["r_a"], values["rc1"], cc1, gain["ugf_mhz"] * 1e6)
    for half, suffix in HALVES.items():
        half_figures = measure.split_half_figures(*(values[f"{name}_{half}"] for name in HALF_VECTORS))
        figures.update({f"{name}{suffix}": value for name, value in half_figures.items()})
    return figures


# fully differential variant

def read_fd_step(directory):
    data = Wrdata(directory / "step.txt")
    time = data.real("time")
    outp, outn, vip, vin = (data.real(name) for name in ("v(outp)", "v(outn)", "v(vip_src)", "v(vin_src)"))
    figures = measure.differential_step_figures(time, outp, outn, vip, vin)
    figures.update(
        measure.common_mode_figures(
            time,
            outp,
            outn,
            data.real("v(xdut.out1p)"),
            data.real("v(xdut.out1n)"),
            [data.real("tail2a"), data.real("tail2b")],
            [data.real("i(vloadp)"), data.real("i(vloadn)")],
        )
    )
    return figures, (time, outp - outn, vip - vin)


def fd_step(directory, options):
    return read_fd_step(directory)[0]


def fd_step_full(directory, options):
    figures, waveforms = read_fd_step(directory)
    figures.update(measure.plateau_ring_figures(*waveforms, FULL_STEP_TAIL_SECONDS))
    return figures


def fd_kick(directory, options):
    figures = {}
    for point in options.boost:
        data = Wrdata(directory / f"kick_{point}.txt")
        outp, outn, vip, vin = (data.real(name) for name in ("v(outp)", "v(outn)", "v(vip_src)", "v(vin_src)"))
        result = measure.kick_figures(data.real("time"), outp - outn, vip - vin, KICK_TAIL_SECONDS)
        figures[f"kick_{point}_mv"] = result["kick_mv"]
        figures[f"ring_{point}_mv"] = result["ring_mv"]
    figures["ring_max_mv"] = max(figures[f"ring_{point}_mv"] for point in options.boost)
    return figures


def fd_linearity(directory, options):
    vdd = supply(options)
    data = Wrdata(directory / "lin.txt")
    return measure.differential_linearity_figures(data.real("vdiff"), data.real("gain"), vdd)


def fd_cm_error(directory, options):
    data = Wrdata(directory / "cm.txt")
    return measure.common_mode_error_figures(data.real("outp"), data.real("outn"), data.real("vocm"), supply(options))


def fd_vocm_step(directory, options):
    data = Wrdata(directory / "vocm.txt")
    vectors = (data.real(name) for name in ("time", "v(outp)", "v(outn)", "v(vocm_src)"))
    return measure.common_mode_step_figures(*vectors)


def fd_noise(directory, options):
    return noise(directory, options, "vdiff")


# the starts of benches/fd_powerup.sp
FD_POWERUP_STARTS = ("free", "low", "high", "lowhigh", "highlow")


def powerup_end(path):
    data = Wrdata(path)
    vectors = [data.real(name) for name in ("time", "v(outp)", "v(outn)", "v(vocm)", "i(vdd)")]
    if vectors[0].size < 2:
        raise measure.MeasureError(f"{path}: not a transient run")
    outp, outn, vocm, current = (vector[-1] for vector in vectors[1:])
    return measure.PowerupEnd(outp, outn, vocm, -current)


def fd_powerup(directory, options):
    ends = {start: powerup_end(directory / f"powerup_{start}.txt") for start in FD_POWERUP_STARTS}
    return measure.powerup_figures(ends, powerup_end(directory / "powerup_op.txt"))


BENCHES = {
    "step": step,
    "step_full": step_full,
    "kick": kick,
    "drive": drive,
    "large_step": large_step,
    "ac": ac,
    "loop": loop,
    "fd_ac": fd_ac,
    "fd_loop": fd_loop,
    "fd_cmloop": fd_cmloop,
    "branch": branch,
    "split": split,
    "linearity": linearity,
    "noise": noise,
    "fd_step": fd_step,
    "fd_step_full": fd_step_full,
    "fd_kick": fd_kick,
    "fd_linearity": fd_linearity,
    "fd_cm_error": fd_cm_error,
    "fd_vocm_step": fd_vocm_step,
    "fd_noise": fd_noise,
    "fd_powerup": fd_powerup,
}


def parser():
    result = Parser(
        prog="python3 -m railamp.post", description="Print a testbench's figures as 'name = number'."
    )
    result.add_argument("bench", choices=BENCHES)
    result.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    result.add_argument(
        "--vdd", type=float, help="supply in V for linearity, fd_linearity and fd_cm_error (default: $SIGNOFF_VDD)"
    )
    result.add_argument(
        "--exclude",
        action="append",
        default=[],
        metavar="PATTERN",
        help="noise, fd_noise: leave out the devices whose names this regular expression finds (repeatable)",
    )
    result.add_argument(
        "--shares",
        action="store_true",
        help="noise: also print each instance's share of the noise power at 1 MHz, as share_INSTANCE_pct",
    )
    result.add_argument(
        "--boost",
        action="append",
        default=[],
        metavar="POINT",
        help="loop and fd_loop: also read loop_POINT_v.txt and loop_POINT_i.txt, a boosted point;"
        " kick and fd_kick: read kick_POINT.txt (repeatable)",
    )
    result.add_argument(
        "--margin",
        action="append",
        default=[],
        metavar="POINT",
        help="loop and fd_loop: also read loop_POINT_v.txt and loop_POINT_i.txt for the gain margin alone"
        " (repeatable)",
    )
    result.add_argument(
        "--load",
        action="append",
        default=[],
        metavar="TAG",
        help="loop and fd_loop: also read the runs named with _TAG at idle and at each --boost point;"
        " fd_cmloop: also read cmloop_TAG, another load (repeatable)",
    )
    result.add_argument(
        "--doublets", action="store_true", help="fd_ac: also fit the poles and zeros and print the two doublets"
    )
    result.add_argument("--netlist", help="split: netlist with railamp_comp (default: $SIGNOFF_NETLIST)")
    result.add_argument("--cap", help="split: kit cap corner typ, high or low (default: $SIGNOFF_CAP)")
    return result


def run(argv):
    options = parser().parse_args(argv)
    if options.vdd is not None and options.bench not in ("linearity", "fd_linearity", "fd_cm_error"):
        raise UsageError("--vdd applies to linearity, fd_linearity and fd_cm_error only")
    if options.exclude and options.bench not in ("noise", "fd_noise"):
        raise UsageError("--exclude applies to noise and fd_noise only")
    if options.shares and options.bench != "noise":
        raise UsageError("--shares applies to noise only")
    if options.margin and options.bench not in ("loop", "fd_loop"):
        raise UsageError("--margin applies to loop and fd_loop only")
    if options.load and options.bench not in ("loop", "fd_loop", "fd_cmloop"):
        raise UsageError("--load applies to loop, fd_loop and fd_cmloop only")
    if options.boost and options.bench not in ("loop", "fd_loop", "kick", "fd_kick"):
        raise UsageError("--boost applies to loop, fd_loop, kick and fd_kick only")
    if options.bench in ("kick", "fd_kick") and not options.boost:
        raise UsageError(f"{options.bench} needs at least one --boost point")
    if options.doublets and options.bench != "fd_ac":
        raise UsageError("--doublets applies to fd_ac only")
    if (options.netlist or options.cap) and options.bench != "split":
        raise UsageError("--netlist and --cap apply to split only")
    for name in options.boost + options.margin + options.load:
        if not re.fullmatch(r"[a-z0-9]+", name) or name in ("boost", "max"):
            raise UsageError(f"{name!r} is not a plain lower-case name other than boost and max")
    points = options.boost + options.margin
    if len(set(points)) != len(points):
        raise UsageError("a point is named twice in --boost and --margin")

    folder = options.dir or os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise UsageError("no run folder: give --dir or set SIGNOFF_DIR")
    directory = Path(folder)
    if not directory.is_dir():
        raise UsageError(f"run folder {directory} does not exist")
    return BENCHES[options.bench](directory, options)


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"railamp.post: {message}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
