"""Measure the pad-ring frame once from the kit's sg13g2_io LEF and write the frame template.

Run: python3 -m fidrail.frame.measure [--out fidrail/frame/sg13g2_io_frame.yaml]
Every generator reads the written template only; no frame figure is typed anywhere else.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import yaml

from fidrail import kit
from fidrail.frame import bands as kit_bands
from fidrail.frame.lef_reader import read_lef
from fidrail.frame.template import TEMPLATE, write_atomic

RAIL_LAYERS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
POWER_PADS = {"lv": ("sg13g2_IOPadVdd", "vdd"), "hv": ("sg13g2_IOPadIOVdd", "iovdd")}
SPACER = "sg13g2_Filler200"


def measure(lef_path: Path) -> dict:
    lef = read_lef(lef_path)
    vdd_pad = lef.macros.get(POWER_PADS["lv"][0])
    spacer = lef.macros.get(SPACER)
    if vdd_pad is None or spacer is None:
        raise kit.FidrailError(f"{lef_path}: {POWER_PADS['lv'][0]} or {SPACER} missing, not the sg13g2_io LEF?")
    site = lef.sites[vdd_pad.site]
    width, height = vdd_pad.size

    # Rails: what a power pad carries from edge to edge (x0 == 0 and x1 == width).  TopMetal2 in
    # the power pad is split into edge stubs, because its middle carries the pad strap; record the
    # stub width so a cell reproduces it.
    rails = []
    for net in sorted(vdd_pad.pins):
        for layer, x0, y0, x1, y1 in vdd_pad.pins[net]:
            if layer not in RAIL_LAYERS:
                continue
            if x0 == 0.0 and x1 == width:
                rails.append({"net": net, "layer": layer, "y0": y0, "y1": y1, "span": "full"})
            elif x0 == 0.0 and y0 > 0.0:
                rails.append({"net": net, "layer": layer, "y0": y0, "y1": y1, "span": "edge",
                              "stub": round(x1 - x0, 3)})
    rails.sort(key=lambda r: (RAIL_LAYERS.index(r["layer"]), r["y0"]))

    pads = {}
    for vclass, (name, net) in POWER_PADS.items():
        macro = lef.macros[name]
        shapes = [s for s in macro.pins[net] if s[2] == 0.0]
        layers = sorted({s[0] for s in shapes}, key=RAIL_LAYERS.index)
        _, x0, y0, x1, y1 = shapes[0]
        pads[vclass] = {"kit_cell": name, "net": net, "layers": layers,
                        "x0": x0, "y0": y0, "x1": x1, "y1": y1, "class": macro.cls}
    return {
        "source": "libs.ref/sg13g2_io/lef/sg13g2_io.lef (measured by fidrail.frame.measure)",
        "site": {"name": vdd_pad.site, "width": site["size"][0], "height": site["size"][1],
                 "class": site.get("class", "")},
        "cell_height": height,
        "pad_cell_width": width,
        "symmetry": vdd_pad.symmetry,
        "class": vdd_pad.cls,
        "rails": rails,
        "bands": kit_bands.measure(kit.io_gds(), width),
        "pad_pin": pads,
    }


def main(argv=None) -> int:
    """Exit code (every entry point's, README.md) 0: the template written; 2: could not run -- no kit,
    a LEF it cannot measure, a folder it cannot write (one line on stderr)."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.frame.measure", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=TEMPLATE)
    args = ap.parse_args(argv)
    try:
        frame = measure(kit.io_lef())
        try:
            write_atomic(args.out, "# Pad-ring frame of sg13g2_io, measured from the kit's LEF. Do not edit by hand:\n"
                         "# regenerate with `python3 -m fidrail.frame.measure`.\n"
                         + yaml.safe_dump(frame, sort_keys=False))
        except OSError as exc:
            raise kit.FidrailError(f"cannot write {args.out}: {exc.strerror or exc}") from None
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)
    print(f"wrote {args.out}: {len(frame['rails'])} rails, {len(frame['bands'])} guard bands, site {frame['site']['name']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
