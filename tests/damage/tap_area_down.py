# Deliberate test bug: the area A of the ptap1 guard-ring device RP made smaller by 1.1 times the
# LVS tolerance (relative 1e-6, KLayout's default, which the kit deck keeps for the taps) in a copy
# of the CDL; the LVS must fail, alone: the layout is the good cell's, whose DRC stays clean.
from damaged import LVS_REL_TOL, scale_param


def damage(text: str) -> str:
    return scale_param(text, "RP", "A", 1 - 1.1 * LVS_REL_TOL)
