# Deliberate test bug: the OBS of Metal4 removed from a copy of the LEF (the pins and every other
# layer's OBS kept), so the cell's drawn Metal4 that is no pin lies open to a router; the LEF OBS
# check (check_lef_obs) must report Metal4, and Metal4 alone.
from damaged import remove_obs_layer


def damage(text: str) -> str:
    return remove_obs_layer(text, "Metal4")
