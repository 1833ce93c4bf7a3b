import math
import os
import re
from pathlib import Path

from railamp.measure import MeasureError
from railamp.post import UsageError, instance_sizes

KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_constant(name, text=None):
    """A mismatch constant sw_mm_NAME of the kit's global parameters."""
    if text is None:
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GLOBALS
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"\bsw_mm_{name}\s*=\s*({NUMBER})", text)
    if not match:
        raise MeasureError(f"no mismatch constant sw_mm_{name} in the kit")
    return float(match[1])


def threshold_constant(model, text=None):
    """Kit constant A_VT of a device flavour, in V um: sigma(VT) = A_VT / sqrt(W L m), W and L in um."""
    try:
        return kit_constant(f"vth0_{model}", text)
    except MeasureError:
        raise MeasureError(f"no threshold mismatch constant for {model} in the kit") from None


def threshold_sigma(constant, width, length, multiplier=1):
    if not (width > 0 and length > 0 and multiplier >= 1):
        raise MeasureError(f"device of W {width} um, L {length} um, m {multiplier} has no area")
    return constant / math.sqrt(width * length * multiplier)


def resistance_sigma(head, body, width, length, multiplier, head_constant, body_constant):
    """Sigma in ohms of a res_high_po of the kit: its head and body vary apart, as in the kit's model."""
    if not (width > 0 and length > 0 and multiplier >= 1):
        raise MeasureError(f"resistor of W {width} um, L {length} um, m {multiplier} has no area")
    head_sigma = head * head_constant / math.sqrt(width * multiplier)
    body_sigma = body * body_constant / math.sqrt(width * length * multiplier)
    return math.hypot(head_sigma, body_sigma)


def offset_sigma(parameters, stage1_netlist):
    """Input offset sigma in V from threshold and resistor mismatch in stage 1: pair, mirror, sinks, sources.

    In each half the top device's threshold is seen through the bottom device's
    degeneration and the bottom device's through the top device, so they weigh
    gm_top (1 - a) and gm_bottom a against the half's gm. A sink's current
    error leaves the split node and reaches the drain in the share a, so it
    weighs gm_sink a. A source's error and the mirror's enter the drain nodes
    directly and weigh gm_source and gm_mirror. A degeneration resistor R of
    a sink or source moves its current I by I gs / (1 + gs R) per ohm, gs
    being the device's gm + gmbs + gds, and that current weighs as the
    device's own. Stage 2 is left out, since it lies behind the gain of
    stage 1.
    """
    half = parameters.half_p
    resistors = {"xrbp": half.r_sink_head + half.r_sink_body, "xrsp": half.r_source_head + half.r_source_body}
    devices = ("xm1pt", "xm1pb", "xm1lo", "xmbp", "xmsp") + tuple(name for name, value in resistors.items() if value)
    try:
        sizes = {name: instance_sizes(stage1_netlist, "railamp_stage1", name) for name in devices}
    except UsageError as error:
        raise MeasureError(str(error)) from None
    nfet_lvt = threshold_constant("sky130_fd_pr__nfet_01v8_lvt")
    nfet = threshold_constant("sky130_fd_pr__nfet_01v8")
    pfet_lvt = threshold_constant("sky130_fd_pr__pfet_01v8_lvt")

    weights = [
        (half.gm_top * (1 - half.ratio_a) / half.gm, threshold_sigma(nfet_lvt, *sizes["xm1pt"])),
        (half.gm_bottom * half.ratio_a / half.gm, threshold_sigma(nfet_lvt, *sizes["xm1pb"])),
        (parameters.gm_mirror / half.gm, threshold_sigma(pfet_lvt, *sizes["xm1lo"])),
        (half.gm_sink * half.ratio_a / half.gm, threshold_sigma(nfet, *sizes["xmbp"])),
        (half.gm_source / half.gm, threshold_sigma(pfet_lvt, *sizes["xmsp"])),
    ]
    if any(resistors.values()):
        head_constant = kit_constant("sky130_fd_pr__res_generic_po_head")
        body_constant = kit_constant("sky130_fd_pr__res_high_po")
    terms = (
        ("xrbp", half.i_sink, half.gs_sink, half.r_sink_head, half.r_sink_body, half.ratio_a),
        ("xrsp", half.i_source, half.gs_source, half.r_source_head, half.r_source_body, 1.0),
    )
    for name, current, gs, head, body, share in terms:
        if not resistors[name]:
            continue
        sigma = resistance_sigma(head, body, *sizes[name], head_constant, body_constant)
        weights.append((current * gs / (1 + gs * (head + body)) * share / half.gm, sigma))
    return math.sqrt(2 * sum((weight * sigma) ** 2 for weight, sigma in weights))
