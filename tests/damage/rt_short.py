# Deliberate test bug: the trigger resistor RT shorted in a copy of the CDL (a 1 mOhm plain resistor
# in its place): the detection node rc is tied to the other end of RT (the rail in the RC, multi-RC
# and timed-shutoff clamps, ground in the central clamp), so the RC detector no longer sees the
# stress edge and no longer turns the clamp on; the rail runs well above v_max under the HBM pulse,
# and the HBM pulse check must fail.
from damaged import regex_edit


def damage(text: str) -> str:
    return regex_edit(text, r"^RT\s+(\S+)\s+(\S+)\s.*$", r"RT \1 \2 1m", 1)
