# Deliberate test bug: the trigger resistor RT shorted in a copy of the CDL (a 1 mOhm plain resistor
# in its place): the clamp never fires, so the rail runs far above v_max; the HBM pulse check must
# fail.
from damaged import regex_edit


def damage(text: str) -> str:
    return regex_edit(text, r"^RT\s+(\S+)\s+(\S+)\s.*$", r"RT \1 \2 1m", 1)
