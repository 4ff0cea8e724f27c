# Deliberate test bug: the last two ports of the cell's .SUBCKT line swapped in a copy of the CDL
# (vdd and vss: every instance that connects by position gets its rails the wrong way round). The
# kit LVS matches pins by name and passes it; the LVS step's port-order check (against the LEF's
# pin order) must fail it, alone: the layout is the good cell's, whose DRC stays clean.
import re


def damage(text: str) -> str:
    heads = re.findall(r"(?im)^\.SUBCKT\s.*$", text)
    assert len(heads) == 1, f"{len(heads)} .SUBCKT lines, expected 1"
    tok = heads[0].split()
    assert len(tok) >= 4, f"fewer than two ports: {heads[0]}"
    tok[-2], tok[-1] = tok[-1], tok[-2]
    return text.replace(heads[0], " ".join(tok), 1)
