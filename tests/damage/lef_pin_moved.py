# Deliberate test bug: the first Metal5 rectangle of the vdd pin moved 30 um up in a copy of the
# LEF, off any vdd metal and in part off any Metal5. In an lv cell that is the pad-side pin (y 0 to
# 3), moved to y 30 to 33 inside the cell: over the first iovss rail and the gap above it. In an hv
# cell it is the core-side rail (y 140 to 158), moved to y 170 to 188: over the vss rail up to its top
# (178) and past the cell's top (180). The LEF pin-on-metal check (check_lef_pins) must report that
# rectangle as not on Metal5 metal.
from damaged import move_lef_rect


def damage(text: str) -> str:
    return move_lef_rect(text, "vdd", "Metal5", dy=30.0)
