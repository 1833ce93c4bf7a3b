import math
import os
import re
from pathlib import Path

from railamp.measure import MeasureError
from railamp.post import UsageError, instance_sizes

KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def threshold_constant(model, text=None):
    """Kit constant A_VT of a device flavour, in V um: sigma(VT) = A_VT / sqrt(W L m), W and L in um."""
    if text is None:
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GLOBALS
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"\bsw_mm_vth0_{model}\s*=\s*({NUMBER})", text)
    if not match:
        raise MeasureError(f"no threshold mismatch constant for {model} in the kit")
    return float(match[1])


def threshold_sigma(constant, width, length, multiplier=1):
    if not (width > 0 and length > 0 and multiplier >= 1):
        raise MeasureError(f"device of W {width} um, L {length} um, m {multiplier} has no area")
    return constant / math.sqrt(width * length * multiplier)


def offset_sigma(parameters, stage1_netlist):
    """Input offset sigma in V from threshold mismatch in stage 1: pair, mirror load, sinks and sources.

    In each half the top device's threshold is seen through the bottom device's
    degeneration and the bottom device's through the top device, so they weigh
    gm_top (1 - a) and gm_bottom a against the half's gm. A sink's current
    error leaves the split node and reaches the drain in the share a, so it
    weighs gm_sink a. A source's error and the mirror's enter the drain nodes
    directly and weigh gm_source and gm_mirror. Stage 2 is left out, since it
    lies behind the gain of stage 1.
    """
    devices = ("xm1pt", "xm1pb", "xm1lo", "xmbp", "xmsp")
    try:
        sizes = {name: instance_sizes(stage1_netlist, "railamp_stage1", name) for name in devices}
    except UsageError as error:
        raise MeasureError(str(error)) from None
    nfet_lvt = threshold_constant("sky130_fd_pr__nfet_01v8_lvt")
    nfet = threshold_constant("sky130_fd_pr__nfet_01v8")
    pfet_lvt = threshold_constant("sky130_fd_pr__pfet_01v8_lvt")

    half = parameters.half_p
    weights = (
        (half.gm_top * (1 - half.ratio_a) / half.gm, threshold_sigma(nfet_lvt, *sizes["xm1pt"])),
        (half.gm_bottom * half.ratio_a / half.gm, threshold_sigma(nfet_lvt, *sizes["xm1pb"])),
        (parameters.gm_mirror / half.gm, threshold_sigma(pfet_lvt, *sizes["xm1lo"])),
        (half.gm_sink * half.ratio_a / half.gm, threshold_sigma(nfet, *sizes["xmbp"])),
        (half.gm_source / half.gm, threshold_sigma(pfet_lvt, *sizes["xmsp"])),
    )
    return math.sqrt(2 * sum((weight * sigma) ** 2 for weight, sigma in weights))
