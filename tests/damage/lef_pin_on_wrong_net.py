# Deliberate test bug: the first Metal5 rectangle of the vdd pin moved onto the vss rail in a copy
# of the LEF (a pin drawn over metal of another net); the LEF pin-on-metal check (check_lef_pins)
# must report it as belonging to net vss.
from damaged import move_lef_rect

from fidrail.frame import template


def damage(text: str) -> str:
    vss = next(r for r in template.load().rails if r.net == "vss" and r.layer == "Metal5")
    return move_lef_rect(text, "vdd", "Metal5", y=(vss.y0, vss.y1))
