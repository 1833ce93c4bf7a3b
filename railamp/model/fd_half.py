import argparse
import math
import sys
from pathlib import Path

from railamp import measure, post
from railamp.measure import MeasureError
from railamp.model import blocks
from railamp.model.bench import UsageError, doublet_figures, environment, print_figures, read

SOURCES = """\
vip_src vip_src 0 dc 0.9 ac {ac}
vin_src vin_src 0 dc 0.9 ac {minus_ac}
"""
LINKS = "vlinkp fbp inn 0\nvlinkn fbn inp 0\n"
PROBES = """\
vprobep fbp inn dc 0 ac 1
vproben fbn inp dc 0 ac -1
iprobep 0 inn dc 0 ac 0
iproben 0 inp dc 0 ac 0
"""
AC_CONTROL = "ac dec 20 1 1e9\nwrdata fd_ac.txt v(outp) v(outn) v(inp) v(inn)\n"
LOOP_VECTORS = "v(inn) v(inp) v(fbp) v(fbn) i(vprobep) i(vproben)"
LOOP_CONTROL = f"""\
ac dec 40 1 1e9
wrdata loop_v.txt {LOOP_VECTORS}
alter vprobep ac = 0
alter vproben ac = 0
alter iprobep ac = 1
alter iproben ac = -1
ac dec 40 1 1e9
wrdata loop_i.txt {LOOP_VECTORS}
"""

# the compensation resistors and capacitors are read where the variant's
# comp a sits: from outp into the cc1 node fb_p1, from gpa into the cc2 node fb_n2
NODES = {"inn": "inn", "out": "outp", "gp": "xdut.gpa", "gn": "xdut.gna", "fb_p": "xdut.fb_p1", "fb_n": "xdut.fb_n2"}

# the two halves of the inp device: half 1 takes cc1 at fb_p1, half 2 takes cc2 at fb_p2
HALF_DEVICES = {
    f"{part}{half}": (f"xdut.xs1.{instance}{half}", model)
    for half in "12"
    for part, instance, model in (
        ("top", "xm1pt", blocks.NFET),
        ("bottom", "xm1pb", blocks.NFET),
        ("sink", "xmbp", blocks.NFET_SVT),
    )
}
INN_DEVICES = {f"inn{name}": (f"xdut.xs1.xm1n{name}", blocks.NFET) for name in ("t1", "t2", "b1", "b2")}

# the shared-node variant joins the two split nodes of each input device in
# the top level, so that each node takes cc1 of one side and cc2 of the other
SHARED = {
    "xs1 vdd vss inp inn out1p out1n cm1 fb_p1 fb_p2 fb_n1 fb_n2 vbn vbs railamp_stage1_fd":
        "xs1 vdd vss inp inn out1p out1n cm1 fb_p fb_p fb_n fb_n vbn vbs railamp_stage1_fd",
    "xcompa vss outp gpa fb_p1 fb_n2 railamp_comp": "xcompa vss outp gpa fb_p fb_n railamp_comp",
    "xcompb vss outn gpb fb_n1 fb_p2 railamp_comp": "xcompb vss outn gpb fb_n fb_p railamp_comp",
}


JOINED = {"fb_p1": "fb_p", "fb_p2": "fb_p", "fb_n1": "fb_n", "fb_n2": "fb_n"}


def shared_top(text):
    lines = text.splitlines()
    found = set()
    for number, line in enumerate(lines):
        if line.strip() in SHARED:
            found.add(line.strip())
            lines[number] = SHARED[line.strip()]
        elif line.startswith("cw_"):
            lines[number] = " ".join(JOINED.get(word, word) for word in line.split())
    if found != set(SHARED):
        raise UsageError("the top level does not connect the split nodes as expected: " + ", ".join(set(SHARED) - found))
    return "\n".join(lines) + "\n"


def run_deck(directory, name, text):
    """blocks.run, which also fails on an operating point that ngspice could not find."""
    log = blocks.run(directory, name, text)
    for sign in ("singular matrix", "gmin stepping failed", "source stepping failed"):
        if sign in log.lower():
            raise blocks.BlockError(f"{name}: ngspice reported {sign!r}, see {name}.log")
    return log


def operating_point(directory, header, includes):
    names = [f"v_{node}" for node in NODES]
    control = "op\n" + "".join(f"let v_{node} = v({net})\nprint v_{node}\n" for node, net in NODES.items())
    probes, probe_names = blocks.device_probes(HALF_DEVICES, ("gm", "gmbs", "gds"))
    gates, gate_names = blocks.device_probes(INN_DEVICES, ("cgg",))
    text = blocks.deck(
        "railamp_fd operating point", header, includes, SOURCES.format(ac=0, minus_ac=0) + LINKS, control + probes + gates
    )
    log = run_deck(directory, "operating_point", text)
    values = blocks.printed(log, names + probe_names + gate_names, "operating_point")
    op = {node: values[f"v_{node}"] for node in NODES}
    return op, values


def split_node(values, halves):
    """Conductance, R_A and split ratio a of a split node made of the given halves of the inp device."""
    g_top = sum(values[f"top{half}_gm"] + values[f"top{half}_gmbs"] + values[f"top{half}_gds"] for half in halves)
    g_other = sum(values[f"bottom{half}_gds"] + values[f"sink{half}_gds"] for half in halves)
    if not (g_top > 0 and g_other > 0):
        raise MeasureError(f"split node of halves {', '.join(halves)} has no positive conductance")
    return 1 / (g_top + g_other), g_top / (g_top + g_other)


def device_gm1(values):
    """Transconductance of the inp device, each half as measure.split_half_figures reads it."""
    total = 0.0
    for half in "12":
        r_a, ratio = split_node(values, (half,))
        total += ratio * values[f"bottom{half}_gm"] + (1 - ratio) * values[f"top{half}_gm"]
    return total


def open_loop(directory, name, header, includes):
    text = blocks.deck(f"railamp_fd differential ac, {name}", header, includes, SOURCES.format(ac=0.5, minus_ac=-0.5) + LINKS, AC_CONTROL)
    folder = directory / name
    folder.mkdir(exist_ok=True)
    run_deck(folder, "fd_ac", text)
    data = read(folder / "fd_ac.txt")
    frequency = data.real("frequency")
    output = data.complex("v(outp)") - data.complex("v(outn)")
    inp, inn = data.complex("v(inp)"), data.complex("v(inn)")
    return frequency, output / (inp - inn), measure.ac_figures(frequency, output, inp, inn)


def loop(directory, name, header, includes):
    text = blocks.deck(f"railamp_fd differential loop, {name}", header, includes, SOURCES.format(ac=0, minus_ac=0) + PROBES, LOOP_CONTROL)
    folder = directory / name
    run_deck(folder, "fd_loop", text)
    frequency, runs = post.differential_probe(folder, "loop")
    return measure.loop_figures(frequency, *runs)


def zero_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def option_figures(directory, name, header, includes, options):
    frequency, gain, ac = open_loop(directory, name, header, includes)
    figures = {"ugf_mhz": ac["ugf_mhz"], "dc_gain_db": ac["dc_gain_db"]}
    figures |= doublet_figures(frequency, gain, ac["ugf_mhz"] * 1e6, options.poles, options.zeros, options.band)
    loop_figures = loop(directory, name, header, includes)
    figures |= {"crossover_mhz": loop_figures["crossover_mhz"], "pm_deg": loop_figures["pm_deg"]}
    return figures


def run(options):
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    top, fixture = Path(options.top).resolve(), Path(options.fixture).resolve()
    for path in (top, fixture):
        if not path.is_file():
            raise UsageError(f"{path} is missing")
    includes = [netlist, top, fixture]

    # operating point and split nodes, as drawn and with the halves joined
    op, values = operating_point(directory, header, includes)
    r_a1, ratio_a1 = split_node(values, "1")
    r_a2, ratio_a2 = split_node(values, "2")
    r_shared, ratio_shared = split_node(values, "12")
    gm1 = device_gm1(values)
    c_inn = sum(values[f"inn{name}_cgg"] for name in ("t1", "t2", "b1", "b2"))

    # output stage at the variant's operating point, and the compensation branches
    block_op = {"gp": op["gp"], "gn": op["gn"], "out": op["out"], "inn": op["inn"], "fb_p": op["fb_p"], "fb_n": op["fb_n"]}
    bypass = blocks.bypass_branch(directory, header, netlist, block_op)
    stage3 = blocks.stage3(directory, header, [netlist], block_op, options.rf_length, options.cload, bypass, options.gn_wiring)
    gm3 = stage3["gm3p"] + stage3["gm3n"] * stage3["gm_float"] / stage3["g_gn"]
    branches = blocks.compensation(directory, header, [netlist], block_op)
    rc1, cc1, rc2, cc2 = (branches[name] for name in ("rc1", "cc1", "rc2", "cc2"))
    inn_pole_hz = (1 / stage3["rf"] + 1 / stage3["rin"]) / (2 * math.pi * c_inn)

    figures = {
        "gm1_us": gm1 * 1e6,
        "r_a1_kohm": r_a1 / 1e3,
        "ratio_a1": ratio_a1,
        "r_a2_kohm": r_a2 / 1e3,
        "ratio_a2": ratio_a2,
        "r_a_shared_kohm": r_shared / 1e3,
        "ratio_a_shared": ratio_shared,
        "gm3_ms": gm3 * 1e3,
        "gm3p_ms": stage3["gm3p"] * 1e3,
        "gm3n_ms": stage3["gm3n"] * 1e3,
        "rc1_kohm": rc1 / 1e3,
        "cc1_pf": cc1 * 1e12,
        "rc2_kohm": rc2 / 1e3,
        "cc2_pf": cc2 * 1e12,
        "fun_estimate_mhz": gm1 / (2 * math.pi * ratio_a1 * cc1) / 1e6,
        "z1_split_mhz": zero_hz(rc1 + r_a1, cc1) / 1e6,
        "z2_split_mhz": zero_hz(rc2 + r_a2, cc2) / 1e6,
        "z1_shared_mhz": zero_hz(rc1 + r_shared, cc1) / 1e6,
        "z2_shared_mhz": zero_hz(rc2 + r_shared, cc2) / 1e6,
        "inn_pole_mhz": inn_pole_hz / 1e6,
        "c_inn_ff": c_inn * 1e15,
    }

    # both options on transistors, their open-loop doublets and loop crossover
    built = option_figures(directory, "split", header, includes, options)
    shared_path = directory / "railamp_fd_shared.spice"
    shared_path.write_text(shared_top(top.read_text()))
    shared = option_figures(directory, "shared", header, [netlist, shared_path, fixture], options)
    figures |= {f"{name}_split": value for name, value in built.items()}
    figures |= {f"{name}_shared": value for name, value in shared.items()}
    figures["inn_pole_over_crossover_split"] = inn_pole_hz / (built["crossover_mhz"] * 1e6)
    figures["inn_pole_over_crossover_shared"] = inn_pole_hz / (shared["crossover_mhz"] * 1e6)

    # the series resistors that would put each zero on its pole, R_A taken off;
    # a negative figure means that no resistor can, because one only lowers a zero
    figures["rc1_needed_kohm"] = (1 / (2 * math.pi * built["p2_mhz"] * 1e6 * cc1) - r_a1) / 1e3
    figures["rc2_needed_kohm"] = (1 / (2 * math.pi * built["p3_mhz"] * 1e6 * cc2) - r_a2) / 1e3
    return figures


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m railamp.model.fd_half",
        description="Split nodes, gm3, compensation branches and doublets of the fully differential variant's"
        " half circuit at one corner, with its split nodes apart and joined, as 'name = number'.",
    )
    result.add_argument("--top", default="spice/railamp_fd.spice", help="the variant's top level")
    result.add_argument("--fixture", default="benches/fd_fixture.spice")
    result.add_argument("--rf-length", type=float, default=85.6, help="length of the feedback res_high_po, um")
    result.add_argument("--cload", type=float, default=50e-12)
    result.add_argument("--gn-wiring", type=float, default=110e-15, help="wire load on gna in the top level, F")
    result.add_argument("--poles", type=int, default=6)
    result.add_argument("--zeros", type=int, default=4)
    result.add_argument("--band", type=float, default=3e8)
    return result


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        figures = run(options)
    except (UsageError, MeasureError) as error:
        print(f"fd_half: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "fd_half")


if __name__ == "__main__":
    sys.exit(main())
