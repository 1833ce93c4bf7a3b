from pathlib import Path

import pytest

from railamp import variants

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"
TOP_LEVEL = Path(__file__).resolve().parent.parent / "spice" / "railamp.spice"


@pytest.mark.parametrize("name", sorted(variants.VARIANTS))
def test_every_variant_writes_its_cells(name, tmp_path):
    variants.write_variant(name, NETLISTS, tmp_path / name, TOP_LEVEL)
    for cell in variants.LEAVES:
        assert (tmp_path / name / f"{cell}.spice").read_text().count(".ends") == 1
    top = (tmp_path / name / "railamp.spice").read_text()
    assert ".subckt railamp " in top
    changed = [
        cell for cell in variants.LEAVES
        if (tmp_path / name / f"{cell}.spice").read_text().split("\n", 1)[1] != (NETLISTS / f"{cell}.spice").read_text()
    ]
    assert bool(changed) == (name != "bypass")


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
