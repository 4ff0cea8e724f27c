# Deliberate test bug: the area A of the ptap1 guard-ring device RP made smaller in a copy of the
# CDL, so that the summed A of RP and the ptap1 cards in parallel with it (the guard band's p-tap on
# the cell's ground: RBV on the lv cells, RBS on the hv cells; the comparer combines them into one
# device) falls by 1.1 times the LVS tolerance (relative 1e-6, KLayout's default, which the kit deck
# keeps for the taps); the LVS must fail, alone: the layout is the good cell's, whose DRC stays
# clean.
from damaged import LVS_REL_TOL, scale_parallel


def damage(text: str) -> str:
    return scale_parallel(text, "RP", "A", -1.1 * LVS_REL_TOL)
