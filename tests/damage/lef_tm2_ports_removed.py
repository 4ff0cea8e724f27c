# Deliberate test bug: in a copy of the LEF, every TopMetal2 PORT that lies inside the cell (off both
# side edges and above the pad-side edge) is removed: the pad net's TopMetal2 strap fingers over its
# own TopMetal1 rails (vdd over the core-side rail in an lv cell, iovdd over both iovdd rails in an
# hv cell) are no pins any more, while the metal stays drawn and under OBS. The pins that remain
# still sit on their nets' metal and the OBS still covers everything drawn; the comparison with the
# kit's power pad of the cell's class (check_kit_pins) must report the TopMetal2 of the pad net.
from damaged import remove_lef_ports


def damage(text: str) -> str:
    width = float(next(ln.split()[1] for ln in text.splitlines() if ln.split()[:1] == ["SIZE"]))
    return remove_lef_ports(text, "TopMetal2", lambda x0, y0, x1, y1: x0 > 0 and x1 < width and y0 > 0)
