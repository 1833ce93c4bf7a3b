import argparse
import sys
from pathlib import Path

from railamp import measure, records
from railamp.measure import MeasureError
from railamp.model import amplifier, blocks, fit
from railamp.model.bench import FREQUENCY_HZ, UsageError, environment, print_figures

LOADS = "20p,30p,40p,50p,70p,100p,140p,200p"


def point_figures(parameters):
    prediction = amplifier.predict(parameters, FREQUENCY_HZ)
    figures = {
        "dc_gain_db": prediction.dc_gain_db,
        "ugf_mhz": prediction.ugf_hz / 1e6,
        "pm_deg": prediction.pm_deg,
        "crossover_mhz": prediction.crossover_hz / 1e6,
        "settled": int(prediction.settle_ns is not None),
        "hf_peak_db": measure.hf_peak_db(FREQUENCY_HZ, amplifier.loop_gain(parameters, FREQUENCY_HZ)),
    }
    if prediction.settle_ns is not None:
        figures["settle_ns"] = prediction.settle_ns

    # the model's own poles and zeros, the two lowest zeros against the poles they pair with
    rational = amplifier.open_loop_rational(parameters)
    pairs = fit.doublets(rational.poles, rational.zeros[:2], prediction.ugf_hz)
    for number, pair in enumerate(pairs, start=1):
        figures[f"doublet{number}_split"] = pair.split
        figures[f"doublet{number}_over_ugf"] = pair.position
    return figures


def load_tag(load):
    return f"{records.spice_number(load) * 1e12:g}p"


def run(options):
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    leaves = [(Path(options.leaves) / f"{cell}.spice").resolve() for cell in blocks.LEAVES]
    schematic, fixture = Path(options.schematic).resolve(), Path(options.fixture).resolve()
    for path in leaves + [schematic, fixture]:
        if not path.is_file():
            raise UsageError(f"{path} is missing; run make netlists")

    loads = [load.strip() for load in options.loads.split(",")] if options.sweep == "load" else ["50p"]
    figures = {}
    for load in loads:
        tag = load_tag(load)
        folder = directory / f"load_{tag}"
        folder.mkdir(exist_ok=True)
        parameters, _ = blocks.parameters(
            folder, header, leaves, schematic, fixture, netlist, cload=records.spice_number(load)
        )
        suffix = f"_{tag}" if options.sweep == "load" else ""
        figures |= {f"{name}{suffix}": value for name, value in point_figures(parameters).items()}
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m railamp.model.sweep",
        description="The model's figures over the load or at the supply of the corner, as 'name = number'.",
    )
    result.add_argument("sweep", choices=["load", "supply"])
    result.add_argument("--loads", default=LOADS, help="load capacitances of the load sweep")
    result.add_argument("--leaves", default="build/netlist")
    result.add_argument("--schematic", default="build/netlist/railamp.spice")
    result.add_argument("--fixture", default="benches/fixture.spice")
    return result


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        figures = run(options)
    except (UsageError, MeasureError, records.RecordError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "sweep")


if __name__ == "__main__":
    sys.exit(main())
