# Deliberate test bug: the clamp-gate inverter MPI/MNI removed in a copy of the CDL (one inverter
# stage less): MNI's card deleted, MPI's replaced by a 1 mOhm resistor from the clamp gate to the
# node MPI's gate was on, the inverter's input (whichever node that is in the cell's schematic: rc in
# the RC clamp, drv in the multi-RC, n1 in the central, the latch node x in the timed-shutoff). That
# node is high at DC, where the inverter held the clamp gate low; the clamp gate now follows it and
# stands high too (near the rail; further below it where the central clamp's keeper MNK or the
# timed-shutoff clamp's RG and latch pull on it), so the clamp MNC conducts at DC; the DC leakage
# check must fail.
from damaged import regex_edit


def damage(text: str) -> str:
    text = regex_edit(text, r"^MPI\s+\S+\s+(\S+)\s.*$", r"RTIE gate \1 1m", 1)
    return regex_edit(text, r"^MNI\s.*$", "", 1)
