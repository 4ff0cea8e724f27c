# Deliberate test bug: the cell_leakage_power of a copy of the cell's Liberty view halved; the check
# that the committed views equal the regenerated ones (stale_views) must report the file.
import re


def damage(text: str) -> str:
    new, n = re.subn(r"(cell_leakage_power : )([0-9.eE+-]+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.4f}",
                     text, count=1)
    assert n == 1, "no cell_leakage_power in the Liberty view"
    return new
