from pathlib import Path

import pytest

from railamp import variants

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"
TOP_LEVEL = Path(__file__).resolve().parent.parent / "spice" / "railamp.spice"


FD_TOP_LEVEL = Path(__file__).resolve().parent.parent / "spice" / "railamp_fd.spice"

# each design: its table of variants, its leaf cells, its top level and the
# name of its top cell
DESIGNS = {
    "railamp": (variants.VARIANTS, variants.LEAVES, TOP_LEVEL, "railamp"),
    "railamp_fd": (variants.FD_VARIANTS, variants.FD_LEAVES, FD_TOP_LEVEL, "railamp_fd"),
}


@pytest.mark.parametrize(
    "design, name", [(design, name) for design, (table, _, _, _) in DESIGNS.items() for name in sorted(table)]
)
def test_every_variant_writes_its_cells(design, name, tmp_path):
    table, leaves, top_level, top_cell = DESIGNS[design]
    variants.write_variant(name, NETLISTS, tmp_path / name, top_level)
    for cell in leaves:
        assert (tmp_path / name / f"{cell}.spice").read_text().count(".ends") == 1
    top = (tmp_path / name / f"{top_cell}.spice").read_text()
    assert f".subckt {top_cell} " in top
    other_stage1 = "railamp_stage1_fd" if design == "railamp" else "railamp_stage1"
    assert not (tmp_path / name / f"{other_stage1}.spice").exists()
    changed = [
        cell for cell in leaves
        if (tmp_path / name / f"{cell}.spice").read_text().split("\n", 1)[1] != (NETLISTS / f"{cell}.spice").read_text()
    ]
    assert bool(changed) == bool(table[name][1])

    # a removed transistor leaves none of its continuation lines behind
    for cell in leaves:
        lines = (tmp_path / name / f"{cell}.spice").read_text().splitlines()
        assert all(not line.startswith("+") or previous.strip() for previous, line in zip(lines, lines[1:]))


def test_split_only_drops_the_bypass(tmp_path):
    variants.write_variant("split_only", NETLISTS, tmp_path, TOP_LEVEL)
    stage3 = (tmp_path / "railamp_stage3.spice").read_text()
    assert "XCfs " not in stage3 and "XRfs " not in stage3


def test_pattern_that_matches_nothing_fails():
    with pytest.raises(variants.VariantError):
        variants.edit("XM1 a b c d model\n.ends\n", r"^XM9 .*$", "")


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(variants.VariantError):
        variants.write_variant("nothing_like_it", NETLISTS, tmp_path, TOP_LEVEL)


def test_before_drops_the_degeneration_and_the_supply_branch(tmp_path):
    variants.write_variant("before", NETLISTS, tmp_path, TOP_LEVEL)
    stage1 = (tmp_path / "railamp_stage1.spice").read_text()
    for instance in ("XMcp", "XRcp", "XRbp", "XRbn", "XRsp", "XRsn", "XMsd", "XRsd", "XMbd", "XRbd"):
        assert f"\n{instance} " not in stage1
    assert "\nXMbp fb_p vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=25 " in stage1
    assert "\nXMsn out1 vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 " in stage1
    assert "\nXMp2 vbs vbs vdd vdd " in (tmp_path / "railamp_bias.spice").read_text()


def test_top_level_edit_reaches_the_whole_amplifier(tmp_path):
    variants.write_variant("cc2_gn", NETLISTS, tmp_path, TOP_LEVEL)
    whole = (tmp_path / "railamp.spice").read_text()
    assert "\nxcomp vss out gp fb_p fb_n gn railamp_comp\n" in whole
    assert "\n.subckt railamp_comp vss out gp fb_p fb_n gn\n" in whole
    assert "\nXRc2 gn n2 " in whole
    assert "xcomp" not in (tmp_path / "railamp_comp.spice").read_text()


def test_fd_cmfb_main_restores_the_plain_slow_path(tmp_path):
    variants.write_variant("fd_cmfb_main", NETLISTS, tmp_path, FD_TOP_LEVEL)
    cmfb = (tmp_path / "railamp_cmfb.spice").read_text()
    for instance in ("XRe", "XMtb", "XMnac", "XMnbc"):
        assert f"\n{instance} " not in cmfb
    assert "\nXMt st vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 " in cmfb
    assert "\nXMnb ctl ya vss vss " in cmfb and "\nXCz ctl vss " in cmfb
    assert "\nXMja gpa dj vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=40 " in cmfb


def test_fd_variant_of_a_cell_it_lacks_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(variants.FD_VARIANTS, "fd_wrong", ("edits the single-ended stage 1", [("railamp_stage1", None, "R1 a b 1")]))
    with pytest.raises(variants.VariantError):
        variants.write_variant("fd_wrong", NETLISTS, tmp_path, FD_TOP_LEVEL)
