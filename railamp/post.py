import argparse
import os
import sys
from pathlib import Path

import numpy as np

from railamp import measure
from railamp.wrdata import Wrdata


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def step(directory, options):
    data = Wrdata(directory / "step.txt")
    return measure.step_figures(data.real("time"), data.real("v(out)"), data.real("v(vin_src)"))


def ac(directory, options):
    data = Wrdata(directory / "ac.txt")
    return measure.ac_figures(
        data.real("frequency"), data.complex("v(out)"), data.complex("v(inp)"), data.complex("v(inn)")
    )


def loop(directory, options):
    voltage = Wrdata(directory / "loop_v.txt")
    current = Wrdata(directory / "loop_i.txt")
    frequency = voltage.real("frequency")
    if not np.array_equal(current.real("frequency"), frequency):
        raise measure.MeasureError("loop_v.txt and loop_i.txt have different frequencies")
    runs = [measure.ProbeRun(data.complex("v(inn)"), data.complex("v(fb)"), data.complex("i(vprobe)"))
            for data in (voltage, current)]
    return measure.loop_figures(frequency, *runs)


def linearity(directory, options):
    vdd = options.vdd
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD", "")
        if not text:
            raise UsageError("linearity needs --vdd or SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise UsageError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    data = Wrdata(directory / "lin.txt")
    return measure.linearity_figures(data.real("vout"), data.real("gain"), vdd)


def noise(directory, options):
    if not options.exclude:
        raise UsageError("noise needs at least one --exclude pattern for the testbench's own devices")
    data = Wrdata(directory / "noise.txt")
    gain = Wrdata(directory / "gain.txt")
    vectors = {name: data.real(name) for name in data.names if name.startswith("onoise")}
    return measure.noise_figures(
        data.real("frequency"), vectors, gain.real("frequency"), gain.complex("v(out)"), options.exclude
    )


BENCHES = {"step": step, "ac": ac, "loop": loop, "linearity": linearity, "noise": noise}


def parser():
    result = Parser(
        prog="python3 -m railamp.post", description="Print a testbench's figures as 'name = number'."
    )
    result.add_argument("bench", choices=BENCHES)
    result.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    result.add_argument("--vdd", type=float, help="supply in V for linearity (default: $SIGNOFF_VDD)")
    result.add_argument(
        "--exclude",
        action="append",
        default=[],
        metavar="PATTERN",
        help="noise: leave out the devices whose names this regular expression finds (repeatable)",
    )
    return result


def run(argv):
    options = parser().parse_args(argv)
    if options.vdd is not None and options.bench != "linearity":
        raise UsageError("--vdd applies to linearity only")
    if options.exclude and options.bench != "noise":
        raise UsageError("--exclude applies to noise only")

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
