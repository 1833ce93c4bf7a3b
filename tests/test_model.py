import math
from pathlib import Path

import numpy as np
import pytest

from railamp.measure import MeasureError
from railamp.model import amplifier, bench, blocks, mismatch, sweep
from railamp.model.network import Network, Rational

CASES = Path(__file__).parent / "cases"


# transfer-function builder

def test_one_stage_gain_and_pole():
    gm, g, c = 1e-3, 1e-5, 1e-12
    net = Network(["in", "out"])
    net.transconductance("out", None, "in", None, gm)
    net.conductance("out", None, g)
    net.capacitance("out", None, c)
    net.drive("in", 1.0)
    rational = net.rational("out")

    assert rational.gain == pytest.approx(-gm / g, rel=1e-9)
    assert rational.poles == pytest.approx([-g / (2 * math.pi * c)], rel=1e-9)
    assert rational.zeros.size == 0
    frequency = np.array([1e3, 1.6e6, 1e9])
    expected = -gm / (g + 2j * math.pi * frequency * c)
    assert net.response("out", frequency) == pytest.approx(expected, rel=1e-9)
    assert rational(frequency) == pytest.approx(expected, rel=1e-9)


def test_two_stage_miller_poles_and_right_half_plane_zero():
    gm1, gm2, g1, g2, c1, c2, cc = 2e-4, 2e-3, 2e-6, 2e-5, 0.1e-12, 5e-12, 1e-12
    net = Network(["in", "one", "out"])
    net.transconductance("one", None, "in", None, gm1)
    net.conductance("one", None, g1)
    net.capacitance("one", None, c1)
    net.transconductance("out", None, "one", None, gm2)
    net.conductance("out", None, g2)
    net.capacitance("out", None, c2)
    net.capacitance("one", "out", cc)
    net.drive("in", 1.0)
    rational = net.rational("out")

    # by hand: gm1 gm2 (1 - s cc / gm2) over the second-order denominator
    denominator = [c1 * c2 + cc * (c1 + c2), g2 * c1 + g1 * c2 + (g1 + g2 + gm2) * cc, g1 * g2]
    poles = np.sort_complex(np.roots(denominator) / (2 * math.pi))
    assert rational.gain == pytest.approx(gm1 * gm2 / (g1 * g2), rel=1e-9)
    assert np.sort_complex(rational.poles) == pytest.approx(poles, rel=1e-6)
    assert rational.zeros == pytest.approx([gm2 / (2 * math.pi * cc)], rel=1e-6)
    assert abs(rational.poles[1] / rational.poles[0]) > 100


def test_network_refuses_unknown_node_and_non_finite_element():
    net = Network(["a"])
    with pytest.raises(MeasureError, match="no node 'b'"):
        net.conductance("a", "b", 1.0)
    with pytest.raises(MeasureError, match="not finite"):
        net.capacitance("a", None, float("nan"))


def split_length_parameters(ratio_a, g_sink=0.0):
    """A split pair whose split nodes set a, with every other pole far above f_un."""
    g_split = 5e-3
    half = amplifier.Half(
        gm_top=0.3e-3,
        gmbs_top=0.0,
        gds_top=g_split * ratio_a - 0.3e-3,
        gm_bottom=0.3e-3,
        gmbs_bottom=0.0,
        gds_bottom=g_split * (1 - ratio_a) - g_sink,
        gm_sink=0.2e-3,
        g_sink=g_sink,
        gm_source=0.1e-3,
        g_source=1e-7,
        c_split=1e-15,
    )
    return amplifier.Parameters(
        half_p=half, half_n=half, g_tail=1e-6, c_tail=1e-15, g_mirror=5e-3, gm_mirror=5e-3, c_out1d=1e-15,
        g1=1e-6, c1=1e-15, c_inn=1e-15, gm2=5e-3, mirror2_pole_hz=1e10, g2=1e-6, c2=1e-15,
        gm3p=50e-3, gm3n=50e-3, gn_45_hz=1e10, gm_float=1e-3, float_pole_hz=1e10, g_gn=1e-3, c_gn=1e-18,
        rfs=1.0, cfs=1e-18, g3=1e-5, c3=1e-15,
        rc1=1.0, cc1=5e-12, rc2=1.0, cc2=1e-12, rf=20e3, rin=20e3, cload=50e-12,
    )


@pytest.mark.parametrize("ratio_a, g_sink", [(0.5, 0.0), (0.8, 0.0), (0.8, 0.5e-3)])
def test_unity_gain_frequency_of_a_split_pair(ratio_a, g_sink):
    parameters = split_length_parameters(ratio_a, g_sink)
    assert parameters.half_n.ratio_a == pytest.approx(ratio_a)
    assert parameters.half_n.r_a == pytest.approx(1 / 5e-3)
    frequency = np.logspace(3, 9, 481)
    ugf = amplifier.predict(parameters, frequency).ugf_hz

    # only the share a of the outer branch current reaches out1, the sink taking part of the rest
    expected = parameters.half_n.gm / (2 * math.pi * ratio_a * parameters.cc1)
    assert ugf == pytest.approx(expected, rel=0.05)


def bypassed_gate(gm_float, float_pole_hz, rfs=400.0, cfs=3.6e-12):
    """Parameters whose gn has the bypass and the floating source of the circuit, near their tt values."""
    return split_length_parameters(0.8)._replace(
        gm_float=gm_float, float_pole_hz=float_pole_hz, g_gn=0.5e-3, c_gn=0.15e-12, rfs=rfs, cfs=cfs, gn_45_hz=2e9
    )


def gate_follow(parameters, frequency):
    net = amplifier.amplifier(parameters, loop_break=True)
    net.drive("gate", 1.0)
    voltages = net.solve(frequency)
    return voltages[:, net.node("gn")] / voltages[:, net.node("gp")]


def test_gate_follows_through_floating_source_and_bypass():
    parameters = bypassed_gate(0.45e-3, 130e6)
    frequency = np.array([1e3, 1e6, 1e7, 1e8, 1e9])
    s = 2j * math.pi * frequency
    branch = 1 / (parameters.rfs + 1 / (s * parameters.cfs))
    forward = parameters.gm_float / (1 + s / (2 * math.pi * parameters.float_pole_hz))
    expected = (forward + branch) / (parameters.g_gn + s * parameters.c_gn + branch)
    assert gate_follow(parameters, frequency) == pytest.approx(expected, rel=1e-9)
    assert parameters.gn_gain == pytest.approx(0.9)


def test_bypass_loads_gp_only_through_g2_and_c2():
    loaded = amplifier.amplifier(bypassed_gate(0.45e-3, 130e6))
    bare = amplifier.amplifier(bypassed_gate(0.45e-3, 130e6, cfs=1e-18))
    gp = loaded.node("gp")
    assert loaded.c[gp] == pytest.approx(bare.c[gp])
    assert loaded.g[gp] == pytest.approx(bare.g[gp])


def test_gn_pole_of_a_one_pole_gate():
    pole_hz = 100e6
    parameters = split_length_parameters(0.8)._replace(
        gm_float=1e-3, float_pole_hz=1e16, g_gn=1e-3, c_gn=1e-3 / (2 * math.pi * pole_hz), cfs=1e-18, gn_45_hz=pole_hz
    )
    assert amplifier.gn_lag_deg(parameters, 10e6) == pytest.approx(math.degrees(math.atan(0.1)), rel=1e-6)
    assert amplifier.gn_pole_hz(parameters, 10e6) == pytest.approx(pole_hz, rel=1e-6)
    assert amplifier.gn_pole_hz(parameters._replace(gn_45_hz=2 * pole_hz), 10e6) == pytest.approx(pole_hz, rel=1e-6)
    assert amplifier.gn_pole_hz(parameters._replace(gn_45_hz=pole_hz / 2), 10e6) == pytest.approx(pole_hz / 2)


def test_gn_pole_where_the_bypass_leads_or_lags():
    # below the bypass divider's gain gn leads at the crossover and the 45 degree point stands
    leading = bypassed_gate(0.3e-3, 180e6)
    assert amplifier.gn_lag_deg(leading, 10e6) < 0
    assert amplifier.gn_pole_hz(leading, 10e6) == leading.gn_45_hz

    # above it gn lags, and the one-pole reading at the crossover is the lower
    lagging = bypassed_gate(0.55e-3, 100e6)
    lag = amplifier.gn_lag_deg(lagging, 10e6)
    assert lag > 0
    assert amplifier.gn_pole_hz(lagging, 10e6) == pytest.approx(10e6 / math.tan(math.radians(lag)))
    assert amplifier.gn_pole_hz(lagging, 10e6) < lagging.gn_45_hz


def test_sweep_point_of_a_split_pair():
    parameters = split_length_parameters(0.5)
    figures = sweep.point_figures(parameters)
    assert figures["ugf_mhz"] == pytest.approx(amplifier.predict(parameters, bench.FREQUENCY_HZ).ugf_hz / 1e6)
    assert figures["settled"] == 1 and figures["settle_ns"] > 0
    assert figures["doublet1_split"] >= 1 and figures["doublet2_split"] >= 1
    assert figures["hf_peak_db"] < 0


def test_settling_of_one_pole_loop():
    pole_hz = 1e6
    rational = Rational(-1.0, np.array([-pole_hz + 0j]), np.array([], dtype=complex))
    expected = math.log(1e3) / (2 * math.pi * pole_hz) * 1e9
    assert amplifier.settling_ns(rational) == pytest.approx(expected, abs=0.2)
    slow = Rational(-1.0, np.array([-pole_hz / 10 + 0j]), np.array([], dtype=complex))
    assert amplifier.settling_ns(slow) is None


# offset from the kit's mismatch constants

def test_threshold_constant_and_sigma():
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n"
    constant = mismatch.threshold_constant("sky130_fd_pr__nfet_01v8_lvt", text)
    assert constant == pytest.approx(5.456e-3)
    assert mismatch.threshold_sigma(constant, 20, 1.2) == pytest.approx(5.456e-3 / math.sqrt(24))
    with pytest.raises(MeasureError, match="pfet"):
        mismatch.threshold_constant("sky130_fd_pr__pfet_01v8_lvt", text)
    with pytest.raises(MeasureError, match="no area"):
        mismatch.threshold_sigma(constant, 0, 1)


def test_offset_weights_pair_mirror_sinks_and_sources():
    parameters = split_length_parameters(0.5)
    sigma = mismatch.offset_sigma(parameters, CASES / "model_stage1.spice")

    # top 60 x 0.35 and bottom 20 x 1.2 weigh half each at a = 0.5, the mirror 60 x 1.5 weighs 5 mS / 0.3 mS,
    # the sink 25 x 1 weighs 0.2 mS a / 0.3 mS and the source 80 x 2 weighs 0.1 mS / 0.3 mS
    nfet_lvt = mismatch.threshold_constant("sky130_fd_pr__nfet_01v8_lvt")
    nfet = mismatch.threshold_constant("sky130_fd_pr__nfet_01v8")
    pfet_lvt = mismatch.threshold_constant("sky130_fd_pr__pfet_01v8_lvt")
    terms = [
        (0.5 * nfet_lvt / math.sqrt(21)) ** 2,
        (0.5 * nfet_lvt / math.sqrt(24)) ** 2,
        (5e-3 / 0.3e-3 * pfet_lvt / math.sqrt(90)) ** 2,
        (0.2e-3 * 0.5 / 0.3e-3 * nfet / math.sqrt(25)) ** 2,
        (0.1e-3 / 0.3e-3 * pfet_lvt / math.sqrt(160)) ** 2,
    ]
    assert sigma == pytest.approx(math.sqrt(2 * sum(terms)), rel=1e-9)


def test_offset_adds_the_degeneration_resistors():
    degenerated = split_length_parameters(0.5)
    half = degenerated.half_p._replace(
        i_sink=25e-6, gs_sink=0.5e-3, r_sink_head=300.0, r_sink_body=3700.0,
        i_source=25e-6, gs_source=0.25e-3, r_source_head=150.0, r_source_body=3850.0,
    )
    degenerated = degenerated._replace(half_p=half, half_n=half)
    plain = mismatch.offset_sigma(split_length_parameters(0.5), CASES / "model_stage1.spice")
    sigma = mismatch.offset_sigma(degenerated, CASES / "model_stage1_degenerated.spice")

    # the sink resistor 1.41 x 16 moves 25 uA by 0.5 mS / 3 per ohm and weighs a / 0.3 mS, the
    # source resistor 2.85 x 8 moves 25 uA by 0.25 mS / 2 per ohm and weighs 1 / 0.3 mS
    head = mismatch.kit_constant("sky130_fd_pr__res_generic_po_head")
    body = mismatch.kit_constant("sky130_fd_pr__res_high_po")
    sink = math.hypot(300 * head / math.sqrt(1.41), 3700 * body / math.sqrt(1.41 * 16))
    source = math.hypot(150 * head / math.sqrt(2.85), 3850 * body / math.sqrt(2.85 * 8))
    terms = [
        (25e-6 * 0.5e-3 / 3 * 0.5 / 0.3e-3 * sink) ** 2,
        (25e-6 * 0.25e-3 / 2 / 0.3e-3 * source) ** 2,
    ]
    assert sigma ** 2 == pytest.approx(plain ** 2 + 2 * sum(terms), rel=1e-9)

    # a resistor that the netlist lacks fails
    with pytest.raises(MeasureError, match="xrbp"):
        mismatch.offset_sigma(degenerated, CASES / "model_stage1.spice")


def test_resistance_sigma_of_head_and_body():
    assert mismatch.resistance_sigma(400, 3000, 1.41, 16, 1, 0.06, 0.02) == pytest.approx(
        math.hypot(400 * 0.06 / math.sqrt(1.41), 3000 * 0.02 / math.sqrt(1.41 * 16)), rel=1e-12
    )
    with pytest.raises(MeasureError, match="no area"):
        mismatch.resistance_sigma(400, 3000, 0, 16, 1, 0.06, 0.02)


def test_degeneration_divides_gm_and_conductance():
    gm, g = blocks.degenerated(0.4e-3, 0.08e-3, 4e-6, 4e3)
    loop = 1 + 0.484e-3 * 4e3
    assert gm == pytest.approx(0.4e-3 / loop, rel=1e-12)
    assert g == pytest.approx(4e-6 / loop, rel=1e-12)
    assert blocks.degenerated(0.4e-3, 0.08e-3, 4e-6, 0.0) == pytest.approx((0.4e-3, 4e-6), rel=1e-12)


def test_supply_branch_shunts_fb_p():
    plain = split_length_parameters(0.8)
    branch = plain._replace(rcp=2e3, ccp=3.4e-12)
    frequency = np.array([1e5, 1e6, 2e7, 3e8])

    def admittance(parameters):
        net = amplifier.amplifier(parameters)
        net.b[net.node("fb_p")] = 1.0
        return 1 / net.solve(frequency)[:, net.node("fb_p")]

    expected = 1 / (2e3 + 1 / (2j * math.pi * frequency * 3.4e-12))
    assert admittance(branch) - admittance(plain) == pytest.approx(expected, rel=1e-6)


def test_supply_branch_instances_from_the_netlist(tmp_path):
    netlist = tmp_path / "stage1.spice"
    netlist.write_text(
        ".subckt railamp_stage1 vdd vss inp inn out1 out1d fb_p fb_n vbn vbs\n"
        "XMcp vdd ncp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=1\n+ mult=1 m=1\n"
        "XRcp ncp fb_p vss sky130_fd_pr__res_high_po W=0.69 L=3 mult=1 m=1\n.ends\n"
    )
    assert blocks.has_instance(netlist, "railamp_stage1", "xrcp")
    assert not blocks.has_instance(netlist, "railamp_stage1", "xrbp")
    assert blocks.supply_branch(tmp_path, "header.spice", CASES / "model_stage1.spice", {}) == {}

    # half a branch fails
    with pytest.raises(blocks.BlockError, match="no instance xrcp"):
        blocks.supply_branch(tmp_path, "header.spice", CASES / "model_stage1_degenerated.spice", {})


# block runs and their output

def test_missing_printed_value_fails():
    log = "top_p_gm = 4.5e-04\nbottom_p_gm = 1.8e-04\n"
    assert blocks.printed(log, ["top_p_gm"], "stage1")["top_p_gm"] == pytest.approx(4.5e-4)
    with pytest.raises(blocks.BlockError, match="no value printed for bottom_n_gm"):
        blocks.printed(log, ["top_p_gm", "bottom_n_gm"], "stage1")


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "stage1_out1.txt").write_text("frequency v(out1) v(out1)\n1e3 abc 0\n")
    with pytest.raises(blocks.BlockError, match="stage1_out1.txt"):
        blocks.read_vectors(tmp_path, "stage1_out1.txt", ["v(out1)"])
    with pytest.raises(blocks.BlockError, match="missing.txt"):
        blocks.read_vectors(tmp_path, "missing.txt", ["v(out1)"])


def test_ngspice_error_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nq1 a b c nomodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError, match="broken"):
        blocks.run(tmp_path, "broken", deck)


def test_extracted_wiring_by_net_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt railamp vdd vss inp inn out ibias\n"
        "Cw0 fb_n fb_p 5e-15\nCw1 out1 vss 2e-15\nCw2 gp xs3_vpcas 1e-15\nCw3 vdd vss 1e-12\n"
        "Cw4 out vss 3e-15\nX0 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5\n.ends\n"
    )
    assert blocks.wiring(netlist) == [("fb_n", "fb_p", 5e-15), ("out1", None, 2e-15), ("gp", None, 1e-15), ("out", None, 3e-15)]
    netlist.write_text(netlist.read_text().replace("Cw4 out vss 3e-15", "Cw4 out vss 3pF?"))
    with pytest.raises(blocks.BlockError, match="not understood"):
        blocks.wiring(netlist)


def test_schematic_amplifier_has_no_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    leaves = "".join(f".subckt {cell} a b\nr1 a b 1k\n.ends\n" for cell in blocks.LEAVES)
    netlist.write_text(leaves + ".subckt railamp vdd vss inp inn out ibias\n.ends\n")
    assert blocks.wiring(netlist) == []

    # one leaf short is not the schematic, and an extraction without capacitors fails
    netlist.write_text(leaves.replace(".subckt railamp_comp", ".subckt other") + ".subckt railamp a\n.ends\n")
    with pytest.raises(blocks.BlockError, match="no extracted capacitance"):
        blocks.wiring(netlist)


def test_bypass_instances_from_the_netlist(tmp_path):
    netlist = tmp_path / "stage3.spice"
    netlist.write_text(
        ".subckt railamp_stage3 vdd vss gp gn out vbn vbnc vbp\n"
        "XCfs gp nfs sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n+ MF=2 m=2\n"
        "XRfs nfs gn vss sky130_fd_pr__res_high_po W=1.41 L=0.5 mult=1 m=1\n.ends\n"
    )
    assert blocks.instance_lines(netlist, "railamp_stage3", blocks.BYPASS) == [
        "XCfs gp nfs sky130_fd_pr__cap_mim_m3_1 W=30 L=30  MF=2 m=2",
        "XRfs nfs gn vss sky130_fd_pr__res_high_po W=1.41 L=0.5 mult=1 m=1",
    ]
    with pytest.raises(blocks.BlockError, match="no instance xcfs"):
        blocks.instance_lines(CASES / "model_stage1.spice", "railamp_stage1", blocks.BYPASS)


def test_gate_drive_recovers_gn_apart_from_the_bypass():
    frequency = np.array([blocks.LOW_HZ, 1e4, 1e5, 1e6, blocks.CAPACITANCE_HZ])
    s = 2j * math.pi * frequency
    bypass = {"rfs": 400.0, "cfs": 3.6e-12}
    g_gn, c_gn, gm_float, float_pole_hz = 0.5e-3, 0.15e-12, 0.45e-3, 130e6
    branch = 1 / (bypass["rfs"] + 1 / (s * bypass["cfs"]))
    node = g_gn + s * c_gn + branch
    follow = (gm_float / (1 + s / (2 * math.pi * float_pole_hz)) + branch) / node
    gate = blocks.gate_drive(frequency, 1 / node, follow, bypass)
    assert gate["g_gn"] == pytest.approx(g_gn, rel=1e-9)
    assert gate["c_gn"] == pytest.approx(c_gn, rel=1e-6)
    assert gate["gm_float"] == pytest.approx(gm_float, rel=1e-9)
    assert gate["float_pole_hz"] == pytest.approx(float_pole_hz, rel=1e-6)

    # a forward path that leads has no pole to fit
    with pytest.raises(blocks.BlockError, match="one pole"):
        blocks.gate_drive(frequency, 1 / node, (gm_float + s * 1e-15 + branch) / node, bypass)


def test_45_degree_point_of_one_pole():
    frequency = np.logspace(3, 11, 161)
    assert blocks.lag_45_hz(frequency, 0.9 / (1 + 1j * frequency / 1.7e9)) == pytest.approx(1.7e9, rel=0.02)
    with pytest.raises(blocks.BlockError, match="45 degrees"):
        blocks.lag_45_hz(frequency[:60], 0.9 / (1 + 1j * frequency[:60] / 1.7e9))


def test_one_way_capacitance():
    net = Network(["a", "b"])
    net.transcapacitance("b", None, "b", "a", 1e-12)
    net.conductance("b", None, 1e-3)
    assert not net.c[net.node("a")].any()
    net.drive("a", 1.0)
    frequency = np.array([1e6, 1e9])
    s = 2j * math.pi * frequency
    assert net.response("b", frequency) == pytest.approx(s * 1e-12 / (1e-3 + s * 1e-12), rel=1e-9)


def test_project_deck_needs_both_includes(tmp_path):
    deck = tmp_path / "ac.sp"
    deck.write_text("title\n.include ../spice/railamp.spice\n.include fixture.spice\n.end\n")
    text = bench.project_deck(deck, "/h.spice", "/x/cells.spice", "/b/fixture.spice")
    assert text.splitlines()[:4] == ["title", ".include /h.spice", ".include /x/cells.spice", ".include /b/fixture.spice"]
    deck.write_text("title\n.include ../spice/railamp.spice\n.end\n")
    with pytest.raises(bench.UsageError, match="expected the includes"):
        bench.project_deck(deck, "/h.spice", "/x/cells.spice", "/b/fixture.spice")
