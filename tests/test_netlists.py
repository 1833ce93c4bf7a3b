import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "railamp_bias": ["vdd", "vss", "ibias", "vbn", "vbp", "vbs", "vbpl"],
    "railamp_stage1": ["vdd", "vss", "inp", "inn", "out1", "out1d", "fb_p", "fb_n", "vbn", "vbs"],
    "railamp_stage2": ["vdd", "vss", "out1", "out1d", "gp", "vbn"],
    "railamp_stage3": ["vdd", "vss", "gp", "gn", "out", "vbn", "vbnc", "vbp", "vbpl"],
    "railamp_comp": ["vss", "out", "gp", "fb_p", "fb_n"],
    "railamp_stage1_fd": [
        "vdd", "vss", "inp", "inn", "out1p", "out1n", "cm1", "fb_p1", "fb_p2", "fb_n1", "fb_n2", "vbn", "vbs",
    ],
    "railamp_cmfb": ["vdd", "vss", "outp", "outn", "vocm", "gpa", "gpb", "vbn"],
}

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po"
CAP = "sky130_fd_pr__cap_mim_m3_1"

# name, nodes, model, W, L, nf (None for resistors and capacitors)
DEVICES = {
    "railamp_bias": [
        ("XRb", "ibias vbn vss", RES, 1.41, 92.1, None),
        ("XMc0", "vbn ibias nc0 vss", NFET, 10, 1, 1),
        ("XMb0", "nc0 vbn vss vss", NFET, 10, 1, 1),
        ("XMc1", "vbp ibias nc1 vss", NFET, 10, 1, 1),
        ("XMb1", "nc1 vbn vss vss", NFET, 10, 1, 1),
        ("XMp1", "vbp vbp vdd vdd", PFET_LVT, 10, 1, 1),
        ("XMc2", "vbs ibias nc2 vss", NFET, 10, 1, 1),
        ("XMb2", "nc2 vbn vss vss", NFET, 10, 1, 1),
        ("XMp2", "vbs vbs vdd vdd", PFET_LVT, 32, 2, 1),
        ("XMc3", "vbpl ibias nc3 vss", NFET, 10, 1, 1),
        ("XMb3", "nc3 vbn vss vss", NFET, 10, 1, 1),
        ("XMp3", "vbpl vbpl vdd vdd", PFET_LVT, 40, 4, 1),
    ],
    "railamp_stage1": [
        ("XM1pt", "out1d inp fb_p vss", NFET_LVT, 60, 0.35, 1),
        ("XM1pb", "fb_p inp tail vss", NFET_LVT, 20, 1.2, 1),
        ("XM1nt", "out1 inn fb_n vss", NFET_LVT, 60, 0.35, 1),
        ("XM1nb", "fb_n inn tail vss", NFET_LVT, 20, 1.2, 1),
        ("XM1ld", "out1d out1d vdd vdd", PFET_LVT, 24, 1.5, 1),
        ("XM1lo", "out1 out1d vdd vdd", PFET_LVT, 24, 1.5, 1),
        ("XM1t0", "tail vbn vss vss", NFET, 10, 1, 1),
        ("XM1t1", "tail vbn vss vss", NFET, 10, 1, 1),
        ("XM1t2", "tail vbn vss vss", NFET, 10, 1, 1),
        ("XMbp", "fb_p vbd nbp vss", NFET, 25, 1, 1),
        ("XMbn", "fb_n vbd nbn vss", NFET, 25, 1, 1),
        ("XRbp", "nbp vss vss", RES, 0.69, 7.3, None),
        ("XRbn", "nbn vss vss", RES, 0.69, 7.3, None),
        ("XMsp", "out1d vbs vdd vdd", PFET_LVT, 64, 2, 1),
        ("XMsn", "out1 vbs vdd vdd", PFET_LVT, 64, 2, 1),
        ("XMsd", "vbd vbs vdd vdd", PFET_LVT, 32, 2, 1),
        ("XMbd", "vbd vbd nbd vss", NFET, 10, 1, 1),
        ("XRbd", "nbd vss vss", RES, 0.69, 20, None),
        ("XMcp", "vdd ncp vdd vdd", PFET_LVT, 24, 20, 1),
        ("XRcp", "ncp fb_p vss", RES, 0.69, 3, None),
    ],
    "railamp_stage2": [
        ("XM2a", "x2 out1d tail2 vss", NFET_LVT, 20, 0.5, 1),
        ("XM2b", "gp out1 tail2 vss", NFET_LVT, 20, 0.5, 1),
        ("XM2d", "x2 x2 vdd vdd", PFET_LVT, 20, 1, 1),
        ("XM2o", "gp x2 vdd vdd", PFET_LVT, 20, 1, 1),
        ("XM2t0", "tail2 vbn vss vss", NFET, 10, 1, 1),
        ("XM2t1", "tail2 vbn vss vss", NFET, 10, 1, 1),
        ("XM2t2", "tail2 vbn vss vss", NFET, 10, 1, 1),
        ("XM2t3", "tail2 vbn vss vss", NFET, 10, 1, 1),
        ("XM2t4", "tail2 vbn vss vss", NFET, 10, 1, 1),
        ("XM2t5", "tail2 vbn vss vss", NFET, 10, 1, 1),
    ],
    "railamp_stage3": [
        ("XMop", "out gp vdd vdd", PFET_LVT, 150, 0.5, 30),
        ("XMon", "out gn vss vss", NFET_LVT, 75, 0.5, 15),
        ("XMfp", "gn vpcas gp gp", PFET_LVT, 50, 0.5, 10),
        ("XMfn", "gp vncas gn vss", NFET_LVT, 15, 0.5, 3),
        ("XMdp1", "pa pa vdd vdd", PFET_LVT, 5, 0.5, 1),
        ("XMdp2", "vpcas vpcas pa pa", PFET_LVT, 30, 0.5, 6),
        ("XMps", "vpcas vbn vss vss", NFET, 10, 1, 1),
        ("XMns", "vncas vbp vdd vdd", PFET_LVT, 10, 1, 1),
        ("XMdn2", "vncas vncas na vss", NFET_LVT, 10, 0.5, 2),
        ("XMdn1", "na na vss vss", NFET_LVT, 2.5, 0.5, 1),
        ("XMip0", "gp vbpl vdd vdd", PFET_LVT, 40, 4, 1),
        ("XMip1", "gp vbpl vdd vdd", PFET_LVT, 40, 4, 1),
        ("XMip2", "gp vbpl vdd vdd", PFET_LVT, 40, 4, 1),
        ("XMic0", "gn vbnc nin0 vss", NFET, 10, 1, 1),
        ("XMic1", "gn vbnc nin1 vss", NFET, 10, 1, 1),
        ("XMic2", "gn vbnc nin2 vss", NFET, 10, 1, 1),
        ("XMin0", "nin0 vbn vss vss", NFET, 10, 1, 1),
        ("XMin1", "nin1 vbn vss vss", NFET, 10, 1, 1),
        ("XMin2", "nin2 vbn vss vss", NFET, 10, 1, 1),
        ("XMip3", "gp vbpl vdd vdd", PFET_LVT, 40, 4, 1),
        ("XMic3", "gn vbnc nin3 vss", NFET, 10, 1, 1),
        ("XMin3", "nin3 vbn vss vss", NFET, 10, 1, 1),
        ("XMip4", "gp vbpl vdd vdd", PFET_LVT, 40, 4, 1),
        ("XMic4", "gn vbnc nin4 vss", NFET, 10, 1, 1),
        ("XMin4", "nin4 vbn vss vss", NFET, 10, 1, 1),
        ("XMip5", "gp vbpl vdd vdd", PFET_LVT, 40, 4, 1),
        ("XMic5", "gn vbnc nin5 vss", NFET, 10, 1, 1),
        ("XMin5", "nin5 vbn vss vss", NFET, 10, 1, 1),
        ("XMgs0", "gx vbp vdd vdd", PFET_LVT, 10, 1, 1),
        ("XMgs1", "gx vbp vdd vdd", PFET_LVT, 10, 1, 1),
        ("XMgs2", "gx vbp vdd vdd", PFET_LVT, 10, 1, 1),
        ("XMgs3", "gx vbp vdd vdd", PFET_LVT, 10, 1, 1),
        ("XMgr", "gx gx vss vss", NFET_LVT, 0.42, 0.5, 1),
        ("XMgl", "gy gy gx vdd", PFET_LVT, 2, 0.5, 1),
        ("XMgk", "gy vbn vss vss", NFET, 10, 1, 1),
        ("XMgc", "gs gy gn vdd", PFET_LVT, 4, 0.5, 1),
        ("XMgt", "gs vbn vss vss", NFET, 1, 1, 1),
        ("XMgd", "gn gs vss vss", NFET_LVT, 8, 0.5, 1),
        ("XCfs", "gp nfs", CAP, 30, 30, None),
        ("XRfs", "nfs gn vss", RES, 1.41, 0.51, None),
    ],
    "railamp_stage1_fd": [
        ("XM1lp", "out1p cm1 vdd vdd", PFET_LVT, 24, 1.5, 1),
        ("XM1ln", "out1n cm1 vdd vdd", PFET_LVT, 24, 1.5, 1),
        ("XMsn", "out1p vbr nsn vdd", PFET_LVT, 96, 2, 1),
        ("XMsp", "out1n vbr nsp vdd", PFET_LVT, 96, 2, 1),
        ("XM1nt1", "out1p inn fb_n1 vss", NFET_LVT, 30, 0.35, 1),
        ("XM1nt2", "out1p inn fb_n2 vss", NFET_LVT, 30, 0.35, 1),
        ("XM1pt1", "out1n inp fb_p1 vss", NFET_LVT, 30, 0.35, 1),
        ("XM1pt2", "out1n inp fb_p2 vss", NFET_LVT, 30, 0.35, 1),
        ("XM1nb1", "fb_n1 inn tail vss", NFET_LVT, 6, 1.2, 1),
        ("XM1nb2", "fb_n2 inn tail vss", NFET_LVT, 6, 1.2, 1),
        ("XM1pb1", "fb_p1 inp tail vss", NFET_LVT, 6, 1.2, 1),
        ("XM1pb2", "fb_p2 inp tail vss", NFET_LVT, 6, 1.2, 1),
        ("XM1t0", "tail vbn vss vss", NFET, 10, 1, 1),
        ("XM1t1", "tail vbn vss vss", NFET, 10, 1, 1),
        ("XM1t2", "tail vbn vss vss", NFET, 10, 1, 1),
        ("XMbn1", "fb_n1 vbd nbn1 vss", NFET, 17, 1, 1),
        ("XMbn2", "fb_n2 vbd nbn2 vss", NFET, 17, 1, 1),
        ("XMbp1", "fb_p1 vbd nbp1 vss", NFET, 17, 1, 1),
        ("XMbp2", "fb_p2 vbd nbp2 vss", NFET, 17, 1, 1),
        ("XR1p", "cm1 out1p vss", RES, 0.35, 500, None),
        ("XR1n", "cm1 out1n vss", RES, 0.35, 500, None),
        ("XC1p", "out1p xbp", CAP, 30, 30, None),
        ("XRbp", "cm1 xbp vss", RES, 0.69, 2.5, None),
        ("XC1n", "out1n xbn", CAP, 30, 30, None),
        ("XRbn", "cm1 xbn vss", RES, 0.69, 2.5, None),
        ("XRbn1", "nbn1 vss vss", RES, 0.69, 11.3, None),
        ("XRbn2", "nbn2 vss vss", RES, 0.69, 11.3, None),
        ("XRbp1", "nbp1 vss vss", RES, 0.69, 11.3, None),
        ("XRbp2", "nbp2 vss vss", RES, 0.69, 11.3, None),
        ("XMsd", "vbd vbs vdd vdd", PFET_LVT, 32, 2, 1),
        ("XMbd", "vbd vbd nbd vss", NFET, 10, 1, 1),
        ("XRbd", "nbd vss vss", RES, 0.69, 20, None),
        ("XCd", "out1p out1n", CAP, 10, 10, None),
        ("XRsn", "vdd nsn vss", RES, 0.69, 5.9, None),
        ("XRsp", "vdd nsp vss", RES, 0.69, 5.9, None),
        ("XMrd", "vbr vbr nrd vdd", PFET_LVT, 32, 2, 1),
        ("XRrd", "vdd nrd vss", RES, 0.69, 20, None),
        ("XMrn", "vbr vbn vss vss", NFET, 10, 1, 1),
    ],
    "railamp_cmfb": [
        ("XRsp", "sense outp vss", RES, 0.35, 250, None),
        ("XRsn", "sense outn vss", RES, 0.35, 250, None),
        ("XMfd", "fda fda vdd vdd", PFET_LVT, 20, 4, 1),
        ("XMfoa", "gpa fda vdd vdd", PFET_LVT, 5, 4, 1),
        ("XMfob", "gpb fda vdd vdd", PFET_LVT, 5, 4, 1),
        ("XMfa", "fda sense sfa vss", NFET_LVT, 4, 1, 1),
        ("XMfb", "vdd vocm sfb vss", NFET_LVT, 4, 1, 1),
        ("XRf", "sfb sfa vss", RES, 0.35, 60, None),
        ("XMfta", "sfa vbn vss vss", NFET, 6, 2, 1),
        ("XMftb", "sfb vbn vss vss", NFET, 6, 2, 1),
        ("XMda", "da da vdd vdd", PFET_LVT, 16, 4, 1),
        ("XMdb", "db db vdd vdd", PFET_LVT, 16, 4, 1),
        ("XMoa", "ctl da vdd vdd", PFET_LVT, 1, 4, 1),
        ("XMob", "yb db vdd vdd", PFET_LVT, 1, 4, 1),
        ("XMea", "da sense sta vss", NFET_LVT, 4, 2, 1),
        ("XMeb", "db vocm stb vss", NFET_LVT, 4, 2, 1),
        ("XMta", "sta vbn vss vss", NFET, 1, 2, 1),
        ("XMtb", "stb vbn vss vss", NFET, 1, 2, 1),
        ("XRe", "stb sta vss", RES, 0.35, 400, None),
        ("XMna", "ya ya vss vss", NFET, 1, 4, 1),
        ("XMnb", "xb ya vss vss", NFET, 1, 4, 1),
        ("XMnac", "yb yb ya vss", NFET, 4, 4, 1),
        ("XMnbc", "ctl yb xb vss", NFET, 1, 4, 1),
        ("XCz", "ctl vdd", CAP, 30, 30, None),
        ("XMj", "dj dj vdd vdd", PFET_LVT, 40, 4, 1),
        ("XMja", "gpa dj vdd vdd", PFET_LVT, 30, 4, 1),
        ("XMjb", "gpb dj vdd vdd", PFET_LVT, 30, 4, 1),
        ("XMc", "dj ctl sj vss", NFET_LVT, 4, 1, 1),
        ("XRd", "vss sj vss", RES, 0.35, 40, None),
        ("XMka", "gpa vbn vss vss", NFET, 9, 4, 1),
        ("XMkb", "gpb vbn vss vss", NFET, 9, 4, 1),
    ],
    "railamp_comp": [
        ("XRc1", "out n1 vss", RES, 1.41, 1.15, None),
        ("XCc1", "n1 fb_p", CAP, 21, 21, None),
        ("XRc2", "gp n2 vss", RES, 1.41, 0.51, None),
        ("XCc2", "n2 fb_n", CAP, 30, 30, None),
    ],
}

# kit devices drawn as arrays of equal units, with m on the device
ARRAYS = {"XCc1": 4, "XCc2": 2, "XCfs": 2, "XC1p": 4, "XC1n": 4}

JUNCTION_PARAMETERS = ("ad", "as", "pd", "ps", "nrd", "nrs")
PARAMETER = re.compile(r"""(\w+)=('[^']*'|"[^"]*"|\S+)""")


def run_make(directory, env=None):
    return subprocess.run(["make", "--no-print-directory", "netlists"], cwd=directory, env=env,
                          capture_output=True, text=True)


def copy_project(destination):
    shutil.copytree(ROOT / "schematics", destination / "schematics")
    shutil.copy(ROOT / "Makefile", destination / "Makefile")
    return destination


def number(path, device, key, text):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{path}: {device} has a non-numeric {key}={text}") from None


def parse_device(path, card):
    split = re.search(r"\s\w+=", card)
    head, rest = (card[:split.start()], card[split.start():]) if split else (card, "")
    if PARAMETER.sub("", rest).strip():
        raise ValueError(f"{path}: cannot parse the parameters of: {card}")
    words = head.split()
    if len(words) < 3:
        raise ValueError(f"{path}: cannot parse the device line: {card}")
    parameters = {key.lower(): value for key, value in PARAMETER.findall(rest)}
    return words[0], " ".join(words[1:-1]), words[-1], parameters


def read_subckt(path, cell):
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} is missing")
    cards = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"{path}: continuation line before any card")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)

    ports = None
    devices = {}
    inside = False
    for card in cards:
        keyword = card.split()[0].lower()
        if keyword == ".subckt" and not inside and ports is None:
            words = card.split()
            if words[1] != cell:
                raise ValueError(f"{path}: .subckt is named {words[1]}, expected {cell}")
            ports = words[2:]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            name, nodes, model, parameters = parse_device(path, card)
            if name in devices:
                raise ValueError(f"{path}: device {name} appears twice")
            devices[name] = (nodes, model, parameters)
        else:
            raise ValueError(f"{path}: unexpected line: {card}")
    if ports is None or inside:
        raise ValueError(f"{path}: no complete .subckt {cell} ... .ends")
    return ports, devices


def device_problems(path, devices, expected):
    problems = []
    wanted = {row[0]: row[1:] for row in expected}
    for name in sorted(set(devices) - set(wanted)):
        problems.append(f"unexpected device {name}")
    for name in sorted(set(wanted) - set(devices)):
        problems.append(f"missing device {name}")
    for name in sorted(set(devices) & set(wanted)):
        nodes, model, parameters = devices[name]
        want_nodes, want_model, want_width, want_length, want_fingers = wanted[name]
        if nodes != want_nodes:
            problems.append(f"{name}: nodes '{nodes}', expected '{want_nodes}'")
        if model != want_model:
            problems.append(f"{name}: model {model}, expected {want_model}")
        required = ["w", "l", "m"]
        if want_fingers is not None:
            required += ["nf", "mult", *JUNCTION_PARAMETERS]
        missing = [key for key in required if key not in parameters]
        if missing:
            problems.append(f"{name}: missing {', '.join(missing)}")
            continue
        actual = [number(path, name, "W", parameters["w"]), number(path, name, "L", parameters["l"])]
        target = [want_width, want_length]
        if want_fingers is not None:
            actual.append(number(path, name, "nf", parameters["nf"]))
            target.append(want_fingers)
        if actual != target:
            problems.append(f"{name}: W L nf {actual}, expected {target}")
        units = ARRAYS.get(name, 1)
        for key in ("m", "mult", "mf"):
            if key in parameters and number(path, name, key, parameters[key]) != units:
                problems.append(f"{name}: {key}={parameters[key]}, expected {units}")
    return problems


@pytest.fixture(scope="module")
def netlist_dir():
    result = run_make(ROOT)
    if result.returncode != 0:
        pytest.fail(f"make netlists failed:\n{result.stdout}{result.stderr}")
    return ROOT / "build" / "netlist"


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(netlist_dir, cell):
    ports, _ = read_subckt(netlist_dir / f"{cell}.spice", cell)
    assert ports == PORTS[cell]


@pytest.mark.parametrize("cell", PORTS)
def test_devices(netlist_dir, cell):
    path = netlist_dir / f"{cell}.spice"
    _, devices = read_subckt(path, cell)
    assert len(devices) == len(DEVICES[cell])
    problems = device_problems(path, devices, DEVICES[cell])
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("old, new", [
    ("XM1t2 tail vbn vss vss", "XM1t2 tail vbn tail vss"),
    ("XM1pb fb_p inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1.2 W=20",
     "XM1pb fb_p inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1.2 W=19"),
    ("XM1lo out1 out1d vdd vdd sky130_fd_pr__pfet_01v8_lvt", "XM1lo out1 out1d vdd vdd sky130_fd_pr__pfet_01v8"),
    ("mult=1 m=1", "mult=3 m=3"),
])
def test_slip_is_reported(netlist_dir, tmp_path, old, new):
    text = (netlist_dir / "railamp_stage1.spice").read_text()
    assert old in text
    slipped = tmp_path / "railamp_stage1.spice"
    slipped.write_text(text.replace(old, new, 1))
    _, devices = read_subckt(slipped, "railamp_stage1")
    assert device_problems(slipped, devices, DEVICES["railamp_stage1"])


def test_clean_copy_without_home(tmp_path):
    project = copy_project(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "HOME"}
    result = run_make(project, environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in project.iterdir()) == ["Makefile", "build", "schematics"]
    assert (project / "build" / "home" / ".xschem").is_dir()
    for cell in PORTS:
        assert read_subckt(project / "build" / "netlist" / f"{cell}.spice", cell)[0] == PORTS[cell]

    # a size edited in the schematic text must reach the netlist on the next run
    schematic = project / "schematics" / "railamp_stage2.sch"
    text = schematic.read_text()
    assert "{name=M2a W=20 L=0.5 " in text
    schematic.write_text(text.replace("{name=M2a W=20 L=0.5 ", "{name=M2a W=21 L=0.5 "))
    result = run_make(project, environment)
    assert result.returncode == 0, result.stdout + result.stderr
    path = project / "build" / "netlist" / "railamp_stage2.spice"
    _, devices = read_subckt(path, "railamp_stage2")
    assert device_problems(path, devices, DEVICES["railamp_stage2"]) == [
        "XM2a: W L nf [21.0, 0.5, 1.0], expected [20, 0.5, 1]"]


def test_missing_schematic_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "schematics" / "railamp_comp.sch").unlink()
    result = run_make(project, dict(os.environ, HOME=""))
    assert result.returncode != 0
    assert not (project / "build" / "netlist" / "railamp_comp.spice").exists()


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr/res_high_po.sym", "nokit/res_high_po.sym", "symbol not found"),
    ("{name=l1 lab=ibias}", "{name=l1 lab=ibias}\nC {lab_pin.sym} 100 -470 0 1 {name=l99 lab=vdd}", "xschem failed"),
])
def test_schematic_error_fails(tmp_path, old, new, message):
    project = copy_project(tmp_path)
    schematic = project / "schematics" / "railamp_bias.sch"
    text = schematic.read_text()
    assert old in text
    schematic.write_text(text.replace(old, new, 1))
    result = run_make(project)
    assert result.returncode != 0
    assert f"error: schematics/railamp_bias.sch: {message}" in result.stderr
    assert not (project / "build" / "netlist" / "railamp_bias.spice").exists()


# the variant's top level and the copy that its common-mode loop bench probes

def subckt_cards(path, cell):
    text = path.read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"{path}: no .subckt {cell}"
    return [line for line in match.group(0).splitlines()[1:-1] if line.strip() and not line.startswith("*")]


def test_fd_top_level_ports():
    for card in subckt_cards(ROOT / "spice" / "railamp_fd.spice", "railamp_fd"):
        words = card.split()
        if words[0].startswith("x"):
            assert len(words) - 2 == len(PORTS[words[-1]]), card
        else:
            assert words[0].startswith("cw_") and words[2] == "vss", card


def test_fd_cmloop_copy_matches_top_level():
    top = subckt_cards(ROOT / "spice" / "railamp_fd.spice", "railamp_fd")
    copy = subckt_cards(ROOT / "benches" / "fd_cmloop.sp", "railamp_fd")
    probes = ("vsensep outp senp", "vsensen outn senn", "isensep 0 senp", "isensen 0 senn",
              "vinja cma gpa", "vinjb cmb gpb")
    probed = [card for card in copy if card.startswith(probes)]
    assert len(probed) == len(probes)
    rest = [card for card in copy if card not in probed]
    cmfb = "xcm vdd vss outp outn vocm gpa gpb vbn railamp_cmfb"
    assert cmfb in top
    assert rest == [card if card != cmfb else "xcm vdd vss senp senn vocm cma cmb vbn railamp_cmfb" for card in top]
