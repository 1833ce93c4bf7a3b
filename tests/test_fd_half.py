from pathlib import Path

import pytest

from railamp.measure import MeasureError
from railamp.model import fd_half
from railamp.model.bench import UsageError

ROOT = Path(__file__).resolve().parents[1]


def halves(top=(300e-6, 50e-6, 10e-6), bottom=(80e-6, 5e-6, 400e-6), sink=(0, 0, 30e-6), other_half_scale=1.0):
    values = {}
    for half, scale in (("1", 1.0), ("2", other_half_scale)):
        for part, (gm, gmbs, gds) in (("top", top), ("bottom", bottom), ("sink", sink)):
            values[f"{part}{half}_gm"] = gm * scale
            values[f"{part}{half}_gmbs"] = gmbs * scale
            values[f"{part}{half}_gds"] = gds * scale
    return values


def test_split_node_apart_and_joined():
    values = halves(other_half_scale=3.0)
    g_top, g_other = 360e-6, 430e-6
    r_a, ratio = fd_half.split_node(values, "1")
    assert r_a == pytest.approx(1 / (g_top + g_other))
    assert ratio == pytest.approx(g_top / (g_top + g_other))
    r_a2, _ = fd_half.split_node(values, "2")
    assert r_a2 == pytest.approx(r_a / 3)
    # joined, the conductances of both halves add
    r_shared, ratio_shared = fd_half.split_node(values, "12")
    assert r_shared == pytest.approx(r_a / 4)
    assert ratio_shared == pytest.approx(ratio)


def test_split_node_without_conductance_fails():
    values = halves(bottom=(80e-6, 5e-6, 0), sink=(0, 0, 0))
    with pytest.raises(MeasureError, match="no positive conductance"):
        fd_half.split_node(values, "1")


def test_device_gm1_weights_the_halves_by_their_split():
    values = halves(other_half_scale=2.0)
    ratio = 360e-6 / 790e-6
    one = ratio * 80e-6 + (1 - ratio) * 300e-6
    # the second half has every conductance doubled, so the same split and twice the gm
    assert fd_half.device_gm1(values) == pytest.approx(3 * one)


def test_shared_top_joins_the_split_nodes():
    text = (ROOT / "spice" / "railamp_fd.spice").read_text()
    shared = fd_half.shared_top(text)
    assert "cm1 fb_p fb_p fb_n fb_n vbn vbs railamp_stage1_fd" in shared
    assert "xcompa vss outp gpa fb_p fb_n railamp_comp" in shared
    assert "xcompb vss outn gpb fb_n fb_p railamp_comp" in shared
    for node in ("fb_p1", "fb_p2", "fb_n1", "fb_n2"):
        assert f" {node} " not in shared
    assert shared.count("cw_fbp") == 2 and "cw_fbp2 fb_p vss" in shared


def test_shared_top_needs_the_variants_connections():
    text = (ROOT / "spice" / "railamp_fd.spice").read_text()
    with pytest.raises(UsageError, match="xcompb"):
        fd_half.shared_top(text.replace("xcompb vss outn gpb fb_n1 fb_p2", "xcompb vss outn gpb fb_n1 fb_p1"))


def test_run_deck_fails_on_an_operating_point_not_found(tmp_path):
    deck = "floating node\nv1 b 0 1\nr1 b 0 1k\nc1 a b 1p\nc2 a 0 1p\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="singular matrix"):
        fd_half.run_deck(tmp_path, "floating", deck)
    log = fd_half.run_deck(tmp_path, "tied", deck.replace("c2 a 0 1p", "r2 a 0 1k"))
    assert "v(b) = 1" in log
