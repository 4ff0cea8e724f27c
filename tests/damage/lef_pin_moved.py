# Deliberate test bug: the first Metal5 rectangle of the vdd pin moved 30 um up in a copy of the
# LEF, off the cell's top and off any vdd metal; the LEF pin-on-metal check (check_lef_pins) must
# report that rectangle.
from damaged import move_lef_rect


def damage(text: str) -> str:
    return move_lef_rect(text, "vdd", "Metal5", dy=30.0)
