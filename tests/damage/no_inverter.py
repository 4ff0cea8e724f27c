# Deliberate test bug: the clamp-gate inverter MPI/MNI removed in a copy of the CDL (one inverter
# stage less), the clamp gate tied straight to the inverter's input: that input (rc, or the latch
# node x of the timed-shutoff clamp) sits at the rail at DC, so the clamp is on; the DC leakage check
# must fail.
from damaged import regex_edit


def damage(text: str) -> str:
    text = regex_edit(text, r"^MPI\s+\S+\s+(\S+)\s.*$", r"RTIE gate \1 1m", 1)
    return regex_edit(text, r"^MNI\s.*$", "", 1)
