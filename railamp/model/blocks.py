import re
import subprocess
from pathlib import Path

import numpy as np

from railamp.measure import MeasureError, lag_frequency
from railamp.model.amplifier import Half, Parameters
from railamp.post import UsageError, instance_line
from railamp.wrdata import Wrdata, WrdataError

LEAVES = ("railamp_bias", "railamp_stage1", "railamp_stage2", "railamp_stage3", "railamp_comp")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+) = ({NUMBER})$", re.MULTILINE)

# node capacitances are read where a node's susceptance dominates and its
# conductance is still the low-frequency one
CAPACITANCE_HZ = 1e7
LOW_HZ = 1e3
NOISE_HZ = 1e6

# the testbench's signal source resistance, in series with Rin
SOURCE_OHMS = 50.0

NFET = "msky130_fd_pr__nfet_01v8_lvt"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
NFET_SVT = "msky130_fd_pr__nfet_01v8"

COMMON = """\
vdd vdd 0 {vdd}
ibias 0 ibias 10u
xbias vdd 0 ibias vbn vbp vbs vbpl railamp_bias
"""

CONTROL_HEAD = """\
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
"""


class BlockError(MeasureError):
    pass


def deck(title, header, includes, body, control):
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body + CONTROL_HEAD + control + ".endc\n.end\n"


def run(directory, name, text):
    """Run one deck in batch mode and return its log; any ngspice error fails the block."""
    path = Path(directory) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True, check=False
    )
    log = result.stdout + result.stderr
    (Path(directory) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise BlockError(f"{name}: ngspice reported {line.strip()!r}")
    return log


def printed(log, names, deck_name):
    values = {match[1].lower(): float(match[2]) for match in PRINTED.finditer(log)}
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{deck_name}: no value printed for {', '.join(missing)}")
    for name in names:
        if not np.isfinite(values[name]):
            raise BlockError(f"{deck_name}: {name} is not finite")
    return values


def read_vectors(directory, file_name, names, high_hz=CAPACITANCE_HZ):
    try:
        data = Wrdata(Path(directory) / file_name)
        frequency = data.real("frequency")
        vectors = {name: data.complex(name) for name in names}
    except (WrdataError, OSError) as error:
        raise BlockError(f"{file_name}: {error}") from None
    if frequency.size < 2 or not np.allclose(frequency[[0, -1]], [LOW_HZ, high_hz]):
        raise BlockError(f"{file_name}: expected a sweep from {LOW_HZ:g} Hz to {high_hz:g} Hz")
    return frequency, vectors


def driving_point(frequency, voltage):
    """Conductance at LOW_HZ and capacitance at CAPACITANCE_HZ of a node driven by 1 A."""
    return node_admittance(frequency, 1 / voltage)


def node_admittance(frequency, admittance):
    conductance = admittance[0].real
    capacitance = admittance[-1].imag / (2 * np.pi * frequency[-1])
    if not capacitance > 0:
        raise BlockError(f"driving-point capacitance {capacitance:g} F is not positive")
    return conductance, capacitance


def at(frequency, values, target):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if not np.isclose(frequency[index], target):
        raise BlockError(f"no point at {target:g} Hz")
    return values[index]


def injections(nodes):
    return "".join(f"i_{tag} 0 {node} dc 0 ac 0\n" for tag, node in nodes)


def injection_runs(nodes, probes, stem):
    lines = []
    for tag, _ in nodes:
        lines += [
            f"alter i_{tag} ac = 1",
            f"ac dec 1 {LOW_HZ:g} {CAPACITANCE_HZ:g}",
            f"wrdata {stem}_{tag}.txt {' '.join(probes)}",
            f"alter i_{tag} ac = 0",
        ]
    return "\n".join(lines) + "\n"


def device(instance, model, quantity):
    return f"@m.{instance}.{model}[{quantity}]"


def device_probes(devices, quantities):
    """Control lines that print each quantity of each device at the operating point, and their names."""
    lines, names = [], []
    for name, (instance, model) in devices.items():
        for quantity in quantities:
            lines.append(f"let {name}_{quantity} = {device(instance, model, quantity)}\nprint {name}_{quantity}\n")
            names.append(f"{name}_{quantity}")
    return "".join(lines), names


def noise_run(node, source):
    """Output noise density at node, at NOISE_HZ, printed as onoise_spectrum[0]."""
    return f"noise v({node}) {source} dec 1 {NOISE_HZ:g} {10 * NOISE_HZ:g}\nsetplot previous\nprint onoise_spectrum[0]\n"


# operating point of the whole schematic amplifier in its testbench

OPERATING_NODES = ("inn", "out1", "out1d", "gp", "gn", "out", "fb_p", "fb_n")


def operating_point(directory, header, schematic, fixture):
    body = ".include {}\nvin_src vin_src 0 dc 0.9\nvlink fb inn 0\n".format(fixture)
    names = [f"v_{node}" for node in OPERATING_NODES]
    control = "op\n" + "".join(
        f"let v_{node} = v({node if node in ('inn', 'out') else 'xdut.' + node})\nprint v_{node}\n"
        for node in OPERATING_NODES
    )
    log = run(directory, "operating_point", deck("railamp operating point", header, [schematic], body, control))
    values = printed(log, names, "operating_point")
    return {node: values[f"v_{node}"] for node in OPERATING_NODES}


# stage 1 with stage 2 as its load

STAGE1_DEVICES = {
    "top_p": ("xs1.xm1pt", NFET),
    "bottom_p": ("xs1.xm1pb", NFET),
    "top_n": ("xs1.xm1nt", NFET),
    "bottom_n": ("xs1.xm1nb", NFET),
    "diode": ("xs1.xm1ld", PFET),
    "mirror": ("xs1.xm1lo", PFET),
    "sink_p": ("xs1.xmbp", NFET_SVT),
    "sink_n": ("xs1.xmbn", NFET_SVT),
    "source_p": ("xs1.xmsp", PFET),
    "source_n": ("xs1.xmsn", PFET),
    "tail0": ("xs1.xm1t0", NFET_SVT),
    "tail1": ("xs1.xm1t1", NFET_SVT),
    "tail2": ("xs1.xm1t2", NFET_SVT),
    "load_p": ("xs2.xm2a", NFET),
    "load_n": ("xs2.xm2b", NFET),
}

# the stage-1 nodes are tied to each other through the pair, so that a
# driving-point reading mixes their poles; each node takes the capacitance of
# the device terminals on it instead (gate cgg, drain cdd + capbd, source css + capbs)
TERMINALS = {"g": ("cgg",), "d": ("cdd", "capbd"), "s": ("css", "capbs")}
STAGE1_NODES = {
    "fb_p": (("top_p", "s"), ("bottom_p", "d"), ("sink_p", "d")),
    "fb_n": (("top_n", "s"), ("bottom_n", "d"), ("sink_n", "d")),
    "tail": (("bottom_p", "s"), ("bottom_n", "s"), ("tail0", "d"), ("tail1", "d"), ("tail2", "d")),
    "out1d": (("top_p", "d"), ("diode", "d"), ("diode", "g"), ("mirror", "g"), ("source_p", "d"), ("load_p", "g")),
    "out1": (("top_n", "d"), ("mirror", "d"), ("source_n", "d"), ("load_n", "g")),
    "inn": (("top_n", "g"), ("bottom_n", "g")),
}
QUANTITIES = ("gm", "gmbs", "gds", "cgg", "cdd", "css", "capbd", "capbs")

# source resistors of the sinks and sources, each read where the netlist has it
DEGENERATION = {"sink_p": "xrbp", "sink_n": "xrbn", "source_p": "xrsp", "source_n": "xrsn"}


def has_instance(netlist, cell, instance):
    try:
        instance_line(netlist, cell, instance)
    except UsageError as error:
        if "no instance" in str(error):
            return False
        raise BlockError(str(error)) from None
    return True


def leaf(leaves, cell):
    path = next((path for path in leaves if Path(path).stem == cell), None)
    if path is None:
        raise BlockError(f"no {cell} netlist among the leaf cells")
    return path


def degenerated(gm, gmbs, gds, resistance):
    """gm and output conductance of a device with resistance in its source, its bulk held."""
    loop = 1 + (gm + gmbs + gds) * resistance
    return gm / loop, gds / loop


def stage1(directory, header, leaves, op):
    body = COMMON + (
        f"vinp inp 0 dc 0.9 ac 0\n"
        f"vinn inn 0 dc {op['inn']!r}\n"
        "xs1 vdd 0 inp inn out1 out1d fb_p fb_n vbn vbs railamp_stage1\n"
        "xs2 vdd 0 out1 out1d gp vbn railamp_stage2\n"
        f"vgp gp 0 dc {op['gp']!r}\n"
        "i_out1 0 out1 dc 0 ac 0\n"
    )

    probes, names = device_probes(STAGE1_DEVICES, QUANTITIES)
    current_probes, current_names = device_probes({name: STAGE1_DEVICES[name] for name in DEGENERATION}, ("id",))
    netlist = leaf(leaves, "railamp_stage1")
    resistors = {
        name: instance for name, instance in DEGENERATION.items() if has_instance(netlist, "railamp_stage1", instance)
    }
    for name, instance in resistors.items():
        for part in ("rhead", "rbody"):
            current_probes += f"let {name}_{part} = @r.xs1.{instance}.{part}[resistance]\nprint {name}_{part}\n"
            current_names.append(f"{name}_{part}")
    control = "op\n" + probes + current_probes
    names += current_names
    control += injection_runs((("out1", "out1"),), ["v(out1)"], "stage1")
    control += noise_run("out1", "vinp")

    log = run(directory, "stage1", deck("railamp stage 1 loaded by stage 2", header, leaves, body, control))
    values = printed(log, names, "stage1")
    noise = printed_noise(log, "stage1")
    frequency, vectors = read_vectors(directory, "stage1_out1.txt", ["v(out1)"])
    impedance_1mhz = abs(at(frequency, vectors["v(out1)"], NOISE_HZ))

    capacitance = {
        node: sum(values[f"{name}_{quantity}"] for name, terminal in terminals for quantity in TERMINALS[terminal])
        for node, terminals in STAGE1_NODES.items()
    }
    for node, value in capacitance.items():
        if not value > 0:
            raise BlockError(f"stage1: capacitance at {node} is {value:g} F")

    def through_resistor(name):
        gm, gmbs, gds = (values[f"{name}_{quantity}"] for quantity in ("gm", "gmbs", "gds"))
        head, body = (values.get(f"{name}_{part}", 0.0) for part in ("rhead", "rbody"))
        gm_seen, g_seen = degenerated(gm, gmbs, gds, head + body)
        return {"gm": gm_seen, "g": g_seen, "i": abs(values[f"{name}_id"]), "gs": gm + gmbs + gds,
                "head": head, "body": body}

    def half(side):
        sink, source = through_resistor(f"sink_{side}"), through_resistor(f"source_{side}")
        return Half(
            gm_top=values[f"top_{side}_gm"],
            gmbs_top=values[f"top_{side}_gmbs"],
            gds_top=values[f"top_{side}_gds"],
            gm_bottom=values[f"bottom_{side}_gm"],
            gmbs_bottom=values[f"bottom_{side}_gmbs"],
            gds_bottom=values[f"bottom_{side}_gds"],
            gm_sink=sink["gm"],
            g_sink=sink["g"],
            gm_source=source["gm"],
            g_source=source["g"],
            c_split=capacitance[f"fb_{side}"],
            i_sink=sink["i"],
            gs_sink=sink["gs"],
            r_sink_head=sink["head"],
            r_sink_body=sink["body"],
            i_source=source["i"],
            gs_source=source["gs"],
            r_source_head=source["head"],
            r_source_body=source["body"],
        )

    return {
        "half_p": half("p"),
        "half_n": half("n"),
        "g_tail": sum(values[f"{name}_gds"] for name in ("tail0", "tail1", "tail2")),
        "c_tail": capacitance["tail"],
        "g_mirror": values["diode_gm"] + values["diode_gds"],
        "gm_mirror": values["mirror_gm"],
        "c_out1d": capacitance["out1d"],
        "g1": values["mirror_gds"],
        "c1": capacitance["out1"],
        "c_inn": capacitance["inn"],
        "noise1": (noise / impedance_1mhz) ** 2,
    }


def printed_noise(log, deck_name):
    match = re.search(rf"^onoise_spectrum\[0\] = ({NUMBER})$", log, re.MULTILINE)
    if not match:
        raise BlockError(f"{deck_name}: no output noise printed")
    value = float(match[1])
    if not value > 0:
        raise BlockError(f"{deck_name}: output noise {value:g} is not positive")
    return value


# stage 2 driven from the operating point of out1 and out1d, stage 3 as its load

STAGE2_DEVICES = {"pair_d": ("xs2.xm2a", NFET), "diode": ("xs2.xm2d", PFET), "mirror": ("xs2.xm2o", PFET)}
STAGE2_MIRROR = (("pair_d", "d"), ("diode", "d"), ("diode", "g"), ("mirror", "g"))


def stage2(directory, header, leaves, op, cload):
    body = COMMON + (
        f"vo1 out1 0 dc {op['out1']!r} ac 0\n"
        f"vo1d out1d 0 dc {op['out1d']!r}\n"
        "xs2 vdd 0 out1 out1d gp vbn railamp_stage2\n"
        "xs3 vdd 0 gp gn out vbn ibias vbp vbpl railamp_stage3\n"
        f"cload out 0 {cload!r}\n"
    ) + injections((("gp", "gp"),))
    probes, names = device_probes(STAGE2_DEVICES, QUANTITIES)
    control = "op\n" + probes
    control += injection_runs((("gp", "gp"),), ["v(gp)"], "stage2")
    control += f"alter vo1 ac = 1\nac dec 1 {LOW_HZ:g} {CAPACITANCE_HZ:g}\nwrdata stage2_drive.txt v(gp)\nalter vo1 ac = 0\n"
    control += noise_run("gp", "vo1")

    log = run(directory, "stage2", deck("railamp stage 2 loaded by stage 3", header, leaves, body, control))
    values = printed(log, names, "stage2")
    noise = printed_noise(log, "stage2")
    c_mirror = sum(values[f"{name}_{quantity}"] for name, terminal in STAGE2_MIRROR for quantity in TERMINALS[terminal])
    frequency, injected = read_vectors(directory, "stage2_gp.txt", ["v(gp)"])
    _, driven = read_vectors(directory, "stage2_drive.txt", ["v(gp)"])
    g2, c2 = driving_point(frequency, injected["v(gp)"])
    gm2 = -(driven["v(gp)"][0] / injected["v(gp)"][0]).real
    if not gm2 > 0:
        raise BlockError(f"stage 2 transconductance {gm2:g} S is not positive, so gp does not invert out1")
    return {
        "gm2": gm2,
        "mirror2_pole_hz": (values["diode_gm"] + values["diode_gds"]) / (2 * np.pi * c_mirror),
        "g2": g2,
        "c2": c2,
        "noise2": (noise / abs(at(frequency, injected["v(gp)"], NOISE_HZ))) ** 2,
    }


# the bypass of the floating source, its two instances copied from the
# stage-3 netlist and driven from gp with gn held

BYPASS = ("xcfs", "xrfs")


def instance_lines(netlist, cell, instances):
    try:
        return [instance_line(netlist, cell, instance) for instance in instances]
    except UsageError as error:
        raise BlockError(str(error)) from None


def bypass_branch(directory, header, stage3_netlist, op):
    lines = instance_lines(stage3_netlist, "railamp_stage3", BYPASS)
    nodes = {name.lower() for line in lines for name in line.split()[1:3]}
    if not {"gp", "gn"} <= nodes:
        raise BlockError(f"{stage3_netlist}: {' and '.join(BYPASS)} do not run from gp to gn")
    body = (
        "\n".join(lines) + "\n"
        f"vgp gp 0 dc {op['gp']!r} ac 0\n"
        f"vgn gn 0 dc {op['gn']!r}\n"
        "vvss vss 0 0\n"
    )
    control = f"op\nalter vgp ac = 1\nac dec 1 {LOW_HZ:g} {CAPACITANCE_HZ:g}\nwrdata bypass.txt i(vgp)\n"
    run(directory, "bypass", deck("railamp bypass of the floating source", header, [], body, control))
    frequency, vectors = read_vectors(directory, "bypass.txt", ["i(vgp)"])
    resistance, capacitance = series_branch(frequency, vectors["i(vgp)"], "bypass")
    return {"rfs": resistance, "cfs": capacitance}


# the branch from the supply to fb_p that cancels Cc2's supply current, its
# two instances copied from the stage-1 netlist and driven from fb_p with vdd held

SUPPLY_BRANCH = ("xmcp", "xrcp")


def supply_branch(directory, header, stage1_netlist, op):
    present = [has_instance(stage1_netlist, "railamp_stage1", instance) for instance in SUPPLY_BRANCH]
    if not any(present):
        return {}
    lines = instance_lines(stage1_netlist, "railamp_stage1", SUPPLY_BRANCH)
    nodes = {name.lower() for line in lines for name in line.split()[1:5]}
    if not {"fb_p", "vdd"} <= nodes:
        raise BlockError(f"{stage1_netlist}: {' and '.join(SUPPLY_BRANCH)} do not run from fb_p to vdd")
    body = (
        "\n".join(lines) + "\n"
        "vdd vdd 0 {vdd}\n"
        f"vfbp fb_p 0 dc {op['fb_p']!r} ac 0\n"
        "vvss vss 0 0\n"
    )
    control = f"op\nalter vfbp ac = 1\nac dec 1 {LOW_HZ:g} {CAPACITANCE_HZ:g}\nwrdata supply_branch.txt i(vfbp)\n"
    run(directory, "supply_branch", deck("railamp supply branch at fb_p", header, [], body, control))
    frequency, vectors = read_vectors(directory, "supply_branch.txt", ["i(vfbp)"])
    resistance, capacitance = series_branch(frequency, vectors["i(vfbp)"], "supply branch")
    return {"rcp": resistance, "ccp": capacitance}


def series_branch(frequency, current, name):
    """Series R and C of a branch whose drive source carries current, read at NOISE_HZ."""
    impedance = -1 / at(frequency, current, NOISE_HZ)
    resistance = impedance.real
    capacitance = -1 / (2 * np.pi * NOISE_HZ * impedance.imag)
    if not (resistance > 0 and capacitance > 0):
        raise BlockError(f"{name}: {impedance:g} Ohm is not a series R and C")
    return resistance, capacitance


def series_admittance(frequency, resistance, capacitance):
    return 1 / (resistance + 1 / (2j * np.pi * frequency * capacitance))


def lag_45_hz(frequency, follow):
    """Lowest frequency where follow lags its low-frequency value by 45 degrees, log-interpolated."""
    try:
        return lag_frequency(frequency, follow)
    except MeasureError:
        raise BlockError(
            f"gn never lags gp by 45 degrees between {frequency[0]:g} Hz and {frequency[-1]:g} Hz"
        ) from None


def gate_drive(frequency, gate, follow, bypass):
    """gn apart from the bypass: its own conductance and capacitance, and the floating source that drives it.

    gate is v(gn) for 1 A into gn with gp held, follow is v(gn) for 1 V at gp.
    The bypass admittance is taken out of both, and the floating source's
    current into gn is fitted as one pole, 1 / Y = (1 + j f / f_float) / gm_float.
    """
    branch = series_admittance(frequency, bypass["rfs"], bypass["cfs"])
    gate_admittance = 1 / gate
    g_gn, c_gn = node_admittance(frequency, gate_admittance - branch)
    forward = follow * gate_admittance - branch
    gm_float = forward[0].real
    float_pole_hz = frequency[-1] / (gm_float * (1 / forward[-1]).imag)
    if not (0 < gm_float < 2 * g_gn and float_pole_hz > 0):
        raise BlockError(
            f"the floating source does not drive gn through one pole ({gm_float:g} S against {g_gn:g} S at gn,"
            f" pole {float_pole_hz:g} Hz)"
        )
    return {"gm_float": gm_float, "float_pole_hz": float_pole_hz, "g_gn": g_gn, "c_gn": c_gn}


# stage 3 driven at gp with its load, which holds out down so that the
# output devices' gate-drain capacitance loads gn as in the amplifier; the
# model adds the feedback resistor itself, and the wiring on gn is placed here

FOLLOW_HZ = 1e11


def stage3(directory, header, leaves, op, rf_length, cload, bypass, gn_wiring=0.0):
    body = COMMON + (
        f"vgp gp 0 dc {op['gp']!r} ac 0\n"
        "xs3 vdd 0 gp gn out vbn ibias vbp vbpl railamp_stage3\n"
        f"cload out 0 {cload!r}\n"
        f"cgn_wiring gn 0 {gn_wiring!r}\n"
        f"xrt rt_a rt_b 0 sky130_fd_pr__res_high_po w=1.41 l={rf_length} mult=1 m=1\n"
        f"vrt_a rt_a 0 dc {op['out']!r} ac 0\n"
        f"vrt_b rt_b 0 dc {op['inn']!r}\n"
    ) + injections((("out", "out"), ("gn", "gn")))
    probes, names = device_probes({"mop": ("xs3.xmop", PFET), "mon": ("xs3.xmon", NFET)}, ("gm",))
    control = "op\n" + probes
    control += injection_runs((("out", "out"), ("gn", "gn")), ["v(out)", "v(gn)"], "stage3")
    control += (
        f"alter vgp ac = 1\nac dec 1 {LOW_HZ:g} {CAPACITANCE_HZ:g}\nwrdata stage3_drive.txt v(out) v(gn)\n"
        f"ac dec 20 {LOW_HZ:g} {FOLLOW_HZ:g}\nwrdata stage3_follow.txt v(gn)\n"
        "alter vgp ac = 0\n"
        f"alter vrt_a ac = 1\nac dec 1 {LOW_HZ:g} {CAPACITANCE_HZ:g}\nwrdata stage3_rf.txt i(vrt_a)\n"
        "alter vrt_a ac = 0\n"
    ) + noise_run("out", "vgp")
    log = run(directory, "stage3", deck("railamp stage 3", header, leaves, body, control))
    values = printed(log, names, "stage3")
    noise = printed_noise(log, "stage3")

    frequency, injected = read_vectors(directory, "stage3_out.txt", ["v(out)"])
    _, gate = read_vectors(directory, "stage3_gn.txt", ["v(gn)"])
    _, driven = read_vectors(directory, "stage3_drive.txt", ["v(out)", "v(gn)"])
    _, resistor = read_vectors(directory, "stage3_rf.txt", ["i(vrt_a)"])
    follow_frequency, follow = read_vectors(directory, "stage3_follow.txt", ["v(gn)"], FOLLOW_HZ)
    g3, c3 = driving_point(frequency, injected["v(out)"])
    c3 -= cload
    if not c3 > 0:
        raise BlockError(f"stage3: output capacitance {c3:g} F besides the load is not positive")

    rf = 1 / abs(resistor["i(vrt_a)"][0])
    return {
        "gm3p": values["mop_gm"],
        "gm3n": values["mon_gm"],
        "gn_45_hz": lag_45_hz(follow_frequency, follow["v(gn)"]),
        **gate_drive(frequency, gate["v(gn)"], driven["v(gn)"], bypass),
        "g3": g3,
        "c3": c3,
        "rf": rf,
        "rin": rf + SOURCE_OHMS,
        "noise3": (noise / abs(at(frequency, injected["v(out)"], NOISE_HZ))) ** 2,
    }


# compensation branches, each driven across its two ends

def compensation(directory, header, leaves, op):
    body = (
        "xcomp 0 out gp fb_p fb_n railamp_comp\n"
        f"vout out 0 dc {op['out']!r} ac 0\n"
        f"vgp gp 0 dc {op['gp']!r} ac 0\n"
        f"vfbp fb_p 0 dc {op['fb_p']!r}\n"
        f"vfbn fb_n 0 dc {op['fb_n']!r}\n"
    )
    control = "op\n"
    for source in ("vout", "vgp"):
        control += (
            f"alter {source} ac = 1\nac dec 1 {LOW_HZ:g} {CAPACITANCE_HZ:g}\n"
            f"wrdata comp_{source}.txt i({source})\nalter {source} ac = 0\n"
        )
    run(directory, "compensation", deck("railamp compensation branches", header, leaves, body, control))

    branches = {}
    for name, source in (("1", "vout"), ("2", "vgp")):
        frequency, vectors = read_vectors(directory, f"comp_{source}.txt", [f"i({source})"])
        resistance, capacitance = series_branch(frequency, vectors[f"i({source})"], f"branch {name}")
        branches[f"rc{name}"] = resistance
        branches[f"cc{name}"] = capacitance
    return branches


# node capacitances that only the drawn core has

EXTRACTED_NODES = {
    "inn": "inn",
    "inp": "inp",
    "out": "out",
    "out1": "out1",
    "out1d": "out1d",
    "gp": "gp",
    "gn": "gn",
    "fb_p": "fb_p",
    "fb_n": "fb_n",
    "xs1_tail": "tail",
    "xcomp_n1": "n1",
    "xcomp_n2": "n2",
}
CAPACITOR_LINE = re.compile(rf"^c\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.IGNORECASE)
LEAF_CELL = re.compile(rf"^\.subckt\s+({'|'.join(LEAVES)})\s", re.IGNORECASE | re.MULTILINE)


def wiring(netlist):
    """Extracted capacitors between model nodes, and from model nodes to every other net.

    The schematic amplifier (signoff sim --schematic) is told apart by its
    leaf subcircuits. It has no wiring, so it adds nothing.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BlockError(f"{netlist}: cannot read ({error.strerror})") from None
    if {name.lower() for name in LEAF_CELL.findall(text)} == set(LEAVES):
        return []
    found = set()
    elements = []
    for line in text.splitlines():
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR_LINE.match(line)
        if not match:
            raise BlockError(f"{netlist}: capacitor line not understood: {line!r}")
        first, second = (EXTRACTED_NODES.get(name.lower()) for name in match.group(1, 2))
        found.update(name for name in match.group(1, 2) if name.lower() in EXTRACTED_NODES)
        if first is None and second is None:
            continue
        elements.append((first, second, float(match[3])))
    missing = {"out1", "gp", "fb_p", "fb_n", "out"} - {name.lower() for name in found}
    if missing:
        raise BlockError(f"{netlist}: no extracted capacitance on {', '.join(sorted(missing))}")
    return elements


def parameters(directory, header, leaves, schematic, fixture, netlist, cload=50e-12, rf_length=85.6):
    """Model parameters at the corner of header, from the block runs and the extracted netlist."""
    directory = Path(directory)
    op = operating_point(directory, header, schematic, fixture)
    stage3_netlist = leaf(leaves, "railamp_stage3")
    wires = wiring(netlist) if netlist else []

    # wiring on gn goes into the stage-3 run, to ground, where it moves c_gn and gn_45_hz
    gn_wiring = sum(value for first, second, value in wires if "gn" in (first, second))
    wires = [
        (first if first != "gn" else None, second if second != "gn" else None, value)
        for first, second, value in wires
    ]
    wires = [element for element in wires if element[0] != element[1]]

    bypass = bypass_branch(directory, header, stage3_netlist, op)
    values = dict(bypass)
    values |= stage1(directory, header, leaves, op)
    values |= stage2(directory, header, leaves, op, cload)
    values |= stage3(directory, header, leaves, op, rf_length, cload, bypass, gn_wiring)
    values |= compensation(directory, header, leaves, op)
    values |= supply_branch(directory, header, leaf(leaves, "railamp_stage1"), op)
    return Parameters(cload=cload, wiring=tuple(wires), **values), op
