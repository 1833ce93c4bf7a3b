import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from railamp import measure
from railamp.measure import MeasureError
from railamp.model import amplifier, blocks, fit, mismatch
from railamp.wrdata import Wrdata, WrdataError

FREQUENCY_HZ = np.logspace(0, 9, 361)

LOOP_DECK = """\
vin_src vin_src 0 dc 0.9
vprobe fb inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0
"""
LOOP_CONTROL = """\
ac dec 40 1 1e9
wrdata loop_v.txt v(inn) v(fb) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1e9
wrdata loop_i.txt v(inn) v(fb) i(vprobe)
"""


class UsageError(ValueError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise UsageError(f"{name} is not set; the model bench runs under signoff as a command bench")
    return value


def project_deck(path, header, netlist, fixture):
    """A testbench of benches/ with the corner header and the extracted amplifier in place of the schematic."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise UsageError(f"{path}: cannot read ({error.strerror})") from None
    replacements = {".include ../spice/railamp.spice": f".include {netlist}", ".include fixture.spice": f".include {fixture}"}
    found = set()
    for number, line in enumerate(lines):
        if line.strip() in replacements:
            found.add(line.strip())
            lines[number] = replacements[line.strip()]
    if found != set(replacements):
        raise UsageError(f"{path}: expected the includes {', '.join(sorted(replacements))}")
    return "\n".join([lines[0], f".include {header}"] + lines[1:]) + "\n"


def extracted_ac(directory, header, netlist, benches, fixture):
    blocks.run(directory, "extracted_ac", project_deck(Path(benches) / "ac.sp", header, netlist, fixture))
    data = read(directory / "ac.txt")
    frequency = data.real("frequency")
    out, inp, inn = (data.complex(name) for name in ("v(out)", "v(inp)", "v(inn)"))
    return frequency, out / (inp - inn), measure.ac_figures(frequency, out, inp, inn)


def extracted_loop(directory, header, netlist, fixture):
    text = blocks.deck(
        "railamp loop gain, extracted", header, [netlist, fixture], LOOP_DECK, LOOP_CONTROL
    )
    blocks.run(directory, "extracted_loop", text)
    runs = []
    for stem in ("loop_v", "loop_i"):
        data = read(directory / f"{stem}.txt")
        frequency = data.real("frequency")
        runs.append(measure.ProbeRun(*(data.complex(name) for name in ("v(inn)", "v(fb)", "i(vprobe)"))))
    return measure.loop_figures(frequency, *runs)


def extracted_step(directory, header, netlist, benches, fixture):
    blocks.run(directory, "extracted_step", project_deck(Path(benches) / "step.sp", header, netlist, fixture))
    data = read(directory / "step.txt")
    return measure.step_figures(data.real("time"), data.real("v(out)"), data.real("v(vin_src)"))


def read(path):
    try:
        return Wrdata(path)
    except (WrdataError, OSError) as error:
        raise MeasureError(f"{path.name}: {error}") from None


def doublet_figures(frequency, gain, ugf_hz, poles, zeros, band_hz):
    """Poles and zeros fitted to the open-loop gain, the two doublets against f_un."""
    inside = frequency <= band_hz
    result = fit.fit_response(frequency[inside], gain[inside], poles, zeros)
    # the two lowest zeros are z1 and z2; a fitted right-half-plane zero lies far above them
    pairs = fit.doublets(result.poles_hz, result.zeros_hz[:2], ugf_hz)
    figures = {"fit_error_db": result.magnitude_error_db, "fit_error_deg": result.phase_error_deg}
    for number, pair in enumerate(pairs, start=1):
        figures[f"p{number + 1}_mhz"] = pair.pole_hz / 1e6
        figures[f"z{number}_mhz"] = pair.zero_hz / 1e6
        figures[f"doublet{number}_split"] = pair.split
        figures[f"doublet{number}_over_ugf"] = pair.position
    figures["doublet_split_max"] = max(pair.split for pair in pairs)
    figures["doublet_over_ugf_min"] = min(pair.position for pair in pairs)
    return figures


def model_figures(parameters, prediction):
    half = parameters.half_n
    inn_pole_hz = (1 / parameters.rf + 1 / parameters.rin) / (2 * math.pi * parameters.c_inn)
    gn_pole_hz = amplifier.gn_pole_hz(parameters, prediction.crossover_hz)
    return {
        "ugf_mhz": prediction.ugf_hz / 1e6,
        "dc_gain_db": prediction.dc_gain_db,
        "pm_deg": prediction.pm_deg,
        "crossover_mhz": prediction.crossover_hz / 1e6,
        "settled": int(prediction.settle_ns is not None),
        "noise_nv": amplifier.input_noise(parameters) * 1e9,
        "gm1_us": (parameters.half_p.gm + half.gm) / 2 * 1e6,
        "split_ratio_a": half.ratio_a,
        "r_a_kohm": half.r_a / 1e3,
        "gm2_us": parameters.gm2 * 1e6,
        "gm3_ms": (parameters.gm3p + parameters.gm3n * parameters.gn_gain) * 1e3,
        "gn_pole_mhz": gn_pole_hz / 1e6,
        "gn_45_mhz": parameters.gn_45_hz / 1e6,
        "gn_lag_deg": amplifier.gn_lag_deg(parameters, prediction.crossover_hz),
        "float_pole_mhz": parameters.float_pole_hz / 1e6,
        "cfs_pf": parameters.cfs * 1e12,
        "rfs_kohm": parameters.rfs / 1e3,
        "inn_pole_mhz": inn_pole_hz / 1e6,
        "mirror_pole_mhz": parameters.mirror_pole_hz / 1e6,
        "gn_pole_over_crossover": gn_pole_hz / prediction.crossover_hz,
        "inn_pole_over_crossover": inn_pole_hz / prediction.crossover_hz,
        "mirror_pole_over_crossover": parameters.mirror_pole_hz / prediction.crossover_hz,
        "cc1_pf": parameters.cc1 * 1e12,
        "cc2_pf": parameters.cc2 * 1e12,
        "rc1_kohm": parameters.rc1 / 1e3,
        "rc2_kohm": parameters.rc2 / 1e3,
        "ccp_pf": parameters.ccp * 1e12,
        "rcp_kohm": parameters.rcp / 1e3,
    }


def run(options):
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    leaves = [Path(options.leaves) / f"{cell}.spice" for cell in blocks.LEAVES]
    for path in leaves + [Path(options.schematic), Path(options.fixture)]:
        if not path.is_file():
            raise UsageError(f"{path} is missing; run make netlists")
    fixture = Path(options.fixture).resolve()
    leaves = [path.resolve() for path in leaves]

    # block runs on the schematic leaves, then the model
    parameters, _ = blocks.parameters(
        directory, header, leaves, Path(options.schematic).resolve(), fixture, netlist
    )
    prediction = amplifier.predict(parameters, FREQUENCY_HZ)
    figures = model_figures(parameters, prediction)
    if prediction.settle_ns is not None:
        figures["settle_ns"] = prediction.settle_ns
    figures["offset_sigma_mv"] = mismatch.offset_sigma(parameters, Path(options.leaves) / "railamp_stage1.spice") * 1e3

    # the extracted amplifier at the same corner
    frequency, gain, ac = extracted_ac(directory, header, netlist, options.benches, fixture)
    loop = extracted_loop(directory, header, netlist, fixture)
    step = extracted_step(directory, header, netlist, options.benches, fixture)
    figures |= {
        "ugf_extracted_mhz": ac["ugf_mhz"],
        "dc_gain_extracted_db": ac["dc_gain_db"],
        "pm_extracted_deg": loop["pm_deg"],
        "settle_extracted_ns": step["settle_ns"],
        "ugf_error_pct": (figures["ugf_mhz"] / ac["ugf_mhz"] - 1) * 100,
    }

    # a fit that fails leaves the doublet figures unprinted, so that their rows
    # fail as not measured while the model's other figures still stand
    try:
        figures |= doublet_figures(frequency, gain, ac["ugf_mhz"] * 1e6, options.poles, options.zeros, options.band)
    except MeasureError as error:
        print(f"model: no doublets: {error}", file=sys.stderr)
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m railamp.model.bench",
        description="Model of the amplifier at one corner against the extracted amplifier, as 'name = number'.",
    )
    result.add_argument("--leaves", default="build/netlist", help="folder of the leaf cells' schematic netlists")
    result.add_argument("--schematic", default="build/netlist/railamp.spice", help="the whole schematic amplifier")
    result.add_argument("--benches", default="benches", help="folder of the testbenches")
    result.add_argument("--fixture", default="benches/fixture.spice")
    result.add_argument("--poles", type=int, default=6, help="poles fitted to the extracted open-loop gain")
    result.add_argument("--zeros", type=int, default=4, help="zeros fitted to the extracted open-loop gain")
    result.add_argument("--band", type=float, default=3e8, help="highest frequency of the fit, Hz")
    return result


def print_figures(figures, program):
    """Print 'name = number' lines, or fail on the first figure that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        figures = run(options)
    except (UsageError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
