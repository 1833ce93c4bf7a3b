import argparse
import re
import shutil
import sys
from pathlib import Path

LEAVES = ("railamp_bias", "railamp_stage1", "railamp_stage2", "railamp_stage3", "railamp_comp")

# the fully differential variant's leaf cells and top level; its benches
# include the committed top level, so its variants edit leaf cells only
FD_LEAVES = ("railamp_bias", "railamp_stage1_fd", "railamp_stage2", "railamp_stage3", "railamp_comp", "railamp_cmfb")

CLAMP_DEVICE = (
    "sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1"
)

NO_BYPASS = [
    ("railamp_stage3", r"^XCfs .*$", ""),
    ("railamp_stage3", r"^XRfs .*$", ""),
]

# a transistor's card runs on over its continuation lines
def removed(cell, instance):
    return (cell, rf"^{instance} .*(?:\n\+.*)*$", "")


NO_SUPPLY_BRANCH = [removed("railamp_stage1", "XMcp"), removed("railamp_stage1", "XRcp")]

# sources on vdd without degeneration, and the bias diode of vbs with them
PLAIN_SOURCES = [
    ("railamp_stage1", r"^XMsp out1d vbs nsp vdd (.*) L=2 W=64 ", r"XMsp out1d vbs vdd vdd \1 L=2 W=80 "),
    ("railamp_stage1", r"^XMsn out1 vbs nsn vdd (.*) L=2 W=64 ", r"XMsn out1 vbs vdd vdd \1 L=2 W=80 "),
    removed("railamp_stage1", "XRsp"),
    removed("railamp_stage1", "XRsn"),
    ("railamp_stage1", r"^XMsd vbd vbs nsd vdd ", "XMsd vbd vbs vdd vdd "),
    removed("railamp_stage1", "XRsd"),
    ("railamp_bias", r"^XMp2 vbs vbs np2 vdd ", "XMp2 vbs vbs vdd vdd "),
    removed("railamp_bias", "XRp2"),
]

# sinks on vbn without degeneration and without their own bias
PLAIN_SINKS = [
    ("railamp_stage1", r"^XMbp fb_p vbd nbp vss ", "XMbp fb_p vbn vss vss "),
    ("railamp_stage1", r"^XMbn fb_n vbd nbn vss ", "XMbn fb_n vbn vss vss "),
    removed("railamp_stage1", "XRbp"),
    removed("railamp_stage1", "XRbn"),
    removed("railamp_stage1", "XMsd"),
    removed("railamp_stage1", "XMbd"),
    removed("railamp_stage1", "XRbd"),
]

# the circuit before the noise and supply rejection work
BEFORE = NO_SUPPLY_BRANCH + PLAIN_SOURCES + PLAIN_SINKS

# Cc2 taken from gn, which the comp cell and the top level then carry
CC2_FROM_GN = [
    ("railamp_comp", r"^\.subckt railamp_comp vss out gp fb_p fb_n$", ".subckt railamp_comp vss out gp fb_p fb_n gn"),
    ("railamp", r"^xcomp vss out gp fb_p fb_n railamp_comp$", "xcomp vss out gp fb_p fb_n gn railamp_comp"),
]

MIM_UNIT = "sky130_fd_pr__cap_mim_m3_1 W=30 L=30"

# each variant is the committed leaf netlists with edits: (cell, pattern, replacement)
# on whole instance lines, or (cell, None, line) to add a line before .ends; the
# cell railamp is the top level
VARIANTS = {
    "split_only": (
        "split-node current alone: the committed cells without the bypass Cfs and Rfs of the floating source",
        NO_BYPASS,
    ),
    "drive_limit": (
        "split_only with a peak-drive limit: the guard replica Mgr at W 0.84 in place of 0.42, which halves the output NMOS current at which the guard pulls gn down",
        NO_BYPASS + [
            ("railamp_stage3", r"^(XMgr .* L=0\.5) W=0\.42 ", r"\1 W=0.84 "),
        ],
    ),
    "out1_clamp": (
        "split_only with a bound on the swing of out1: two opposed nfet_01v8_lvt diodes (W 1, L 0.5) between out1 and out1d, which hold out1 within one threshold of the mirror diode",
        NO_BYPASS + [
            ("railamp_stage1", None, f"XMcla out1 out1 out1d vss {CLAMP_DEVICE}"),
            ("railamp_stage1", None, f"XMclb out1d out1d out1 vss {CLAMP_DEVICE}"),
        ],
    ),
    "faster_loop": (
        "split_only with a faster loop: Cc1 at three 21 um units in place of four",
        NO_BYPASS + [
            ("railamp_comp", r"^(XCc1 .*) MF=4 m=4$", r"\1 MF=3 m=3"),
        ],
    ),
    "cc1_six": (
        "the committed cells with Cc1 at six 21 um units in place of four",
        [("railamp_comp", r"^(XCc1 .*) MF=4 m=4$", r"\1 MF=6 m=6")],
    ),
    "stage2_scaled": (
        "the committed cells with stage 2 scaled in W with L: pair W 40 L 1, mirror W 40 L 2",
        [
            ("railamp_stage2", r"^(XM2a .*) L=0\.5 W=20 ", r"\1 L=1 W=40 "),
            ("railamp_stage2", r"^(XM2b .*) L=0\.5 W=20 ", r"\1 L=1 W=40 "),
            ("railamp_stage2", r"^(XM2d .*) L=1 W=20 ", r"\1 L=2 W=40 "),
            ("railamp_stage2", r"^(XM2o .*) L=1 W=20 ", r"\1 L=2 W=40 "),
        ],
    ),
    "mirror_w60": (
        "the committed cells with the stage-1 mirror at W 60 in place of 24",
        [
            ("railamp_stage1", r"^(XM1ld .*) L=1\.5 W=24 ", r"\1 L=1.5 W=60 "),
            ("railamp_stage1", r"^(XM1lo .*) L=1\.5 W=24 ", r"\1 L=1.5 W=60 "),
        ],
    ),
    "rc2_l1": (
        "the committed cells with Rc2 at L 1 in place of 0.51",
        [("railamp_comp", r"^(XRc2 .* W=1\.41) L=0\.51 ", r"\1 L=1 ")],
    ),
    "bypass": (
        "the committed cells: split-node current and the bypass of the floating source, Cfs (two 30 um units) in series with Rfs (W 1.41, L 0.51) from gp to gn",
        [],
    ),

    # noise and supply rejection
    "before": (
        "the circuit before the noise and supply rejection work: split-node sinks (W 25, L 1) on vbn and sources (W 80, L 2) on vdd, both 25 uA and without degeneration, no supply branch at fb_p",
        BEFORE,
    ),
    "sink_long": (
        "before, with the sinks at L 2 and W 32 on vbn, which keeps 25 uA at tt and cuts their 1/f noise",
        BEFORE + [
            ("railamp_stage1", r"^(XMbp .*) L=1 W=25 ", r"\1 L=2 W=32 "),
            ("railamp_stage1", r"^(XMbn .*) L=1 W=25 ", r"\1 L=2 W=32 "),
        ],
    ),
    "standing_15": (
        "before, with the standing current trimmed from 25 uA to 15 uA: sinks W 15, sources W 48",
        BEFORE + [
            ("railamp_stage1", r"^(XMbp .*) L=1 W=25 ", r"\1 L=1 W=15 "),
            ("railamp_stage1", r"^(XMbn .*) L=1 W=25 ", r"\1 L=1 W=15 "),
            ("railamp_stage1", r"^(XMsp .*) L=2 W=80 ", r"\1 L=2 W=48 "),
            ("railamp_stage1", r"^(XMsn .*) L=2 W=80 ", r"\1 L=2 W=48 "),
        ],
    ),
    "sink_degenerated": (
        "before, with the sinks degenerated: Rbp and Rbn (W 1.41, L 16, 4 kOhm, 0.1 V at 25 uA), their gates on vbd, a diode Mbd (W 10, L 1) over Rbd (L 42) fed 10 uA by Msd (W 32, L 2) from vbs",
        NO_SUPPLY_BRANCH + PLAIN_SOURCES,
    ),
    "sources_degenerated": (
        "sink_degenerated, with the sources degenerated as well: Rsp and Rsn (W 1.41, L 16, 0.1 V at 25 uA), and Rp2 (L 42) under the vbs diode Mp2 and Rsd under Msd",
        NO_SUPPLY_BRANCH + [
            ("railamp_stage1", r"^(XMsp .*) L=2 W=64 ", r"\1 L=2 W=80 "),
            ("railamp_stage1", r"^(XMsn .*) L=2 W=64 ", r"\1 L=2 W=80 "),
            ("railamp_stage1", r"^(XRsp .*) L=20\.5 ", r"\1 L=16 "),
            ("railamp_stage1", r"^(XRsn .*) L=20\.5 ", r"\1 L=16 "),
        ],
    ),
    "cc2_gn": (
        "before, with Cc2 and Rc2 from gn in place of gp, so that Cc2 no longer carries the supply current of gp into fb_n",
        BEFORE + CC2_FROM_GN + [("railamp_comp", r"^XRc2 gp n2 ", "XRc2 gn n2 ")],
    ),
    "cc2_split": (
        "before, with Cc2 split: one 30 um unit with Rc2 from gp and one with its own Rc2g (W 1.41, L 0.51) from gn, which halves the supply current of Cc2",
        BEFORE + CC2_FROM_GN + [
            ("railamp_comp", rf"^XCc2 n2 fb_n {MIM_UNIT} MF=2 m=2$", f"XCc2 n2 fb_n {MIM_UNIT} MF=1 m=1"),
            ("railamp_comp", None, f"XCc2g n2g fb_n {MIM_UNIT} MF=1 m=1"),
            ("railamp_comp", None, "XRc2g gn n2g vss sky130_fd_pr__res_high_po W=1.41 L=0.51 mult=1 m=1"),
        ],
    ),
    "supply_cap_mim": (
        "before, with two 30 um cap_mim_m3_1 units from vdd straight to fb_p, which inject into fb_p the supply current that Cc2 injects into fb_n; the model reads its supply branch from Mcp and Rcp alone, so it leaves these units out",
        BEFORE + [("railamp_stage1", None, f"XCx fb_p vdd {MIM_UNIT} MF=2 m=2")],
    ),
    "supply_cap": (
        "before, with the supply branch at fb_p alone: the gate of Mcp (pfet_01v8_lvt W 24, L 20, about 3.6 pF, source, drain and bulk on vdd) through Rcp (W 0.69, L 3, 2 kOhm) to fb_p",
        PLAIN_SOURCES + PLAIN_SINKS,
    ),
    "adopted": (
        "the committed cells: sinks and sources degenerated, sources trimmed to 20 uA (W 64, Rsp L 20.5), and the supply branch Mcp and Rcp at fb_p",
        [],
    ),
}


# variants of the fully differential variant's committed cells, each written
# for signoff/railamp_fd.toml


def sized(cell, instance, old, new):
    """An instance's L and W, as xschem writes them."""
    return (cell, rf"^({instance} .*) {old} ", rf"\1 {new} ")


CMFB = "railamp_cmfb"
STAGE1 = "railamp_stage1_fd"

# the slow path of the cmfb before this work: one tail, no degeneration, no
# cascodes at ctl, an svt mc and cz to vss
CMFB_PLAIN_SLOW = [
    (CMFB, r"^XMea da sense sta vss ", "XMea da sense st vss "),
    (CMFB, r"^XMeb db vocm stb vss ", "XMeb db vocm st vss "),
    (CMFB, r"^XMta sta vbn vss vss (.*) L=2 W=1 ", r"XMt st vbn vss vss \1 L=2 W=2 "),
    removed(CMFB, "XMtb"),
    removed(CMFB, "XRe"),
    (CMFB, r"^XMob yb db ", "XMob ya db "),
    (CMFB, r"^XMnb xb ya ", "XMnb ctl ya "),
    removed(CMFB, "XMnac"),
    removed(CMFB, "XMnbc"),
    (CMFB, r"^XCz ctl vdd ", "XCz ctl vss "),
]
CMFB_SVT_MC = [(CMFB, r"^XMc dj ctl sj vss sky130_fd_pr__nfet_01v8_lvt ", "XMc dj ctl sj vss sky130_fd_pr__nfet_01v8 ")]

FD_VARIANTS = {
    "fd_adopted": (
        "the committed cells: stage 2 on out1p - out1n with the stage-1 network halved, split-node sinks and "
        "sources degenerated, and the cmfb with a 5 / 20 fast mirror, a slow pair halved by re, cascodes at ctl, "
        "its copies into gp at 1 / 4 and cz from vdd",
        [],
    ),
    "fd_cmfb_main": (
        "the adopted stage 1 and top level with the cmfb sized as before this work: fast mirror 20 / 20, slow "
        "copies 1 / 1 (Mja W 40), sinks Mka W 21, one slow tail without re or cascodes, an svt mc and cz to vss",
        [
            sized(CMFB, "XMfoa", "L=4 W=5", "L=4 W=20"),
            sized(CMFB, "XMfob", "L=4 W=5", "L=4 W=20"),
            sized(CMFB, "XMja", "L=4 W=10", "L=4 W=40"),
            sized(CMFB, "XMjb", "L=4 W=10", "L=4 W=40"),
            sized(CMFB, "XMka", "L=4 W=5", "L=4 W=21"),
            sized(CMFB, "XMkb", "L=4 W=5", "L=4 W=21"),
            *CMFB_PLAIN_SLOW,
            *CMFB_SVT_MC,
        ],
    ),
    "fd_cmfb_narrow": (
        "the committed cells with a slower cmfb: fast mirror 1.75 / 20 with Mfta W 8, slow copies at 1 / 8 "
        "(Mja W 5), re four times the slow pair's 2 / gm (L 430), no sinks, an svt mc",
        [
            sized(CMFB, "XMfoa", "L=4 W=5", "L=4 W=1.75"),
            sized(CMFB, "XMfob", "L=4 W=5", "L=4 W=1.75"),
            sized(CMFB, "XMfta", "L=2 W=6", "L=2 W=8"),
            sized(CMFB, "XMja", "L=4 W=10", "L=4 W=5"),
            sized(CMFB, "XMjb", "L=4 W=10", "L=4 W=5"),
            (CMFB, r"^(XRe .*) L=145 ", r"\1 L=430 "),
            removed(CMFB, "XMka"),
            removed(CMFB, "XMkb"),
            *CMFB_SVT_MC,
        ],
    ),
    "fd_cmfb_wide": (
        "the committed cells with a faster cmfb of wider range: fast mirror 10 / 20, slow copies at 1 / 2 "
        "(Mja W 20), sinks Mka W 10.5, re at its least (W 5.73, L 0.5), an svt mc",
        [
            sized(CMFB, "XMfoa", "L=4 W=5", "L=4 W=10"),
            sized(CMFB, "XMfob", "L=4 W=5", "L=4 W=10"),
            sized(CMFB, "XMja", "L=4 W=10", "L=4 W=20"),
            sized(CMFB, "XMjb", "L=4 W=10", "L=4 W=20"),
            sized(CMFB, "XMka", "L=4 W=5", "L=4 W=10.5"),
            sized(CMFB, "XMkb", "L=4 W=5", "L=4 W=10.5"),
            (CMFB, r"^(XRe .*) W=0.35 L=145 ", r"\1 W=5.73 L=0.5 "),
            *CMFB_SVT_MC,
        ],
    ),
    "fd_rc2_long": (
        "the committed cells with Rc2 at L 10 in place of 0.51 (about 2.5 kOhm), which spreads the kick that "
        "the input step gives gp through cc2",
        [("railamp_comp", r"^(XRc2 .* W=1\.41) L=0\.51 ", r"\1 L=10 ")],
    ),
    "fd_split_current": (
        "the committed cells with three times the standing current at the split nodes of cc1 (fb_p1, fb_n1): "
        "sinks Mbn1 and Mbp1 W 51 over Rbn1 and Rbp1 L 7.4, and sources Msn and Msp W 205 over Rsn and Rsp L 5.5",
        [
            sized(STAGE1, "XMbn1", "L=1 W=17", "L=1 W=51"),
            sized(STAGE1, "XMbp1", "L=1 W=17", "L=1 W=51"),
            (STAGE1, r"^(XRbn1 .* W=1\.41) L=24\.6 ", r"\1 L=7.4 "),
            (STAGE1, r"^(XRbp1 .* W=1\.41) L=24\.6 ", r"\1 L=7.4 "),
            sized(STAGE1, "XMsn", "L=2 W=96", "L=2 W=205"),
            sized(STAGE1, "XMsp", "L=2 W=96", "L=2 W=205"),
            (STAGE1, r"^(XRsn .* W=1\.41) L=13\.2 ", r"\1 L=5.5 "),
            (STAGE1, r"^(XRsp .* W=1\.41) L=13\.2 ", r"\1 L=5.5 "),
        ],
    ),
    "fd_rc_2k4": (
        "the committed cells with Rc1 and Rc2 near 2.4 kOhm (W 1.41, L 9.2), the resistors recalculated for "
        "the half circuit's split nodes",
        [
            ("railamp_comp", r"^(XRc1 .* W=1\.41) L=1\.15 ", r"\1 L=9.2 "),
            ("railamp_comp", r"^(XRc2 .* W=1\.41) L=0\.51 ", r"\1 L=9.2 "),
        ],
    ),
    "fd_rc_short": (
        "the committed cells with Rc1 at L 0.51 in place of 1.15, the shortest that the kit's generator draws, "
        "which puts the zero of the cc1 branch as high as a series resistor allows",
        [("railamp_comp", r"^(XRc1 .* W=1\.41) L=1\.15 ", r"\1 L=0.51 ")],
    ),
    "fd_top_wide": (
        "the committed cells with the four stage-1 top halves at W 45 in place of 30, which raises g_top / gm1 "
        "and with it the zeros of both branches",
        [sized(STAGE1, instance, "L=0.35 W=30", "L=0.35 W=45") for instance in ("XM1nt1", "XM1nt2", "XM1pt1", "XM1pt2")],
    ),
}


class VariantError(ValueError):
    pass


def edit(text, pattern, replacement):
    if pattern is None:
        if "\n.ends" not in text:
            raise VariantError("netlist has no .ends")
        return text.replace("\n.ends", f"\n{replacement}\n.ends", 1)
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise VariantError(f"pattern {pattern!r} matched {count} lines")
    return result


def description(name):
    for table in (VARIANTS, FD_VARIANTS):
        if name in table:
            return table[name][0]
    raise VariantError(f"unknown variant {name}")


def write_variant(name, source, target, top_level=None):
    if name in FD_VARIANTS:
        leaves, top_cell, edits = FD_LEAVES, "railamp_fd", FD_VARIANTS[name][1]
    elif name in VARIANTS:
        leaves, top_cell, edits = LEAVES, "railamp", VARIANTS[name][1]
    else:
        raise VariantError(f"unknown variant {name}")
    if top_level is None:
        top_level = f"spice/{top_cell}.spice"
    texts = {}
    for cell in leaves:
        path = Path(source) / f"{cell}.spice"
        if not path.is_file():
            raise VariantError(f"missing netlist {path}")
        texts[cell] = path.read_text()
    top = Path(top_level)
    if not top.is_file():
        raise VariantError(f"missing netlist {top}")
    texts[top_cell] = top.read_text()
    for cell, pattern, replacement in edits:
        if cell not in texts:
            raise VariantError(f"variant {name} edits {cell}, which is not one of its cells")
        texts[cell] = edit(texts[cell], pattern, replacement)
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for cell in leaves:
        header = f"* generated by python3 -m railamp.variants from {source}/{cell}.spice, variant {name}\n"
        (target / f"{cell}.spice").write_text(header + texts[cell])

    # the whole amplifier, as make writes it for LVS; the single-ended benches
    # and the model run this one, while the variant's benches include their
    # own top level and take the leaf cells above
    header = f"* generated by python3 -m railamp.variants from the leaf netlists above and {top}, variant {name}\n"
    (target / f"{top_cell}.spice").write_text(header + "".join(texts[cell] for cell in leaves) + texts[top_cell])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m railamp.variants", description="Write the leaf netlists of a design variant.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write")
    write.add_argument("name")
    write.add_argument("--source", default="build/netlist")
    write.add_argument("--out", required=True)
    describe = commands.add_parser("describe")
    describe.add_argument("name")
    commands.add_parser("list")
    options = parser.parse_args(argv)
    try:
        if options.command == "write":
            write_variant(options.name, options.source, options.out)
        elif options.command == "describe":
            print(f"{options.name}: {description(options.name)}")
        else:
            print(" ".join([*VARIANTS, *FD_VARIANTS]))
    except VariantError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
