"""The frame template every cell obeys: loaded and checked here, measured by frame.measure."""
from __future__ import annotations

import dataclasses
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from fidrail.kit import FidrailError
from fidrail.layout.layers import METALS

TEMPLATE = Path(__file__).with_name("sg13g2_io_frame.yaml")
REQUIRED = ("site", "cell_height", "pad_cell_width", "symmetry", "class", "rails", "bands", "pad_pin")
TAPS = {"ntap": "NWell", "ptap": "pSD"}     # a band's tap kind -> the layer it sits in


@dataclass(frozen=True)
class Rail:
    net: str
    layer: str
    y0: float
    y1: float
    span: str            # "full": edge to edge; "edge": stubs of width `stub` at both edges
    stub: float = 0.0


@dataclass(frozen=True)
class Band:
    """A guard band of the kit's pad ring (fidrail.frame.bands): a tap line crossing both cell edges."""
    net: str
    tap: str                                  # "ntap" (Activ in NWell) or "ptap" (Activ in pSD)
    spans: dict                               # layer -> (y0, y1) where it crosses the cell edge
    overhang: float                           # how far the well / implant layer reaches past the edge
    inset: float = 0.0                        # where the kit's filler starts the band's Activ, from its edge
    marker: tuple | None = None               # the kit's Substrate marker span over a p-tap line

    @property
    def well(self) -> str:
        return TAPS[self.tap]


@dataclass(frozen=True)
class Frame:
    site_name: str
    site_width: float
    height: float
    pad_width: float
    symmetry: str
    lef_class: str
    rails: tuple[Rail, ...]
    pad_pin: dict
    bands: tuple[Band, ...] = ()

    def rails_of(self, net: str) -> list[Rail]:
        return [r for r in self.rails if r.net == net]

    def check_width(self, width: float) -> None:
        n = width / self.site_width
        if abs(n - round(n)) > 1e-6 or n < 1:
            raise FidrailError(f"cell width {width} is not a multiple of the site pitch {self.site_width}")


def write_atomic(path: Path, text: str) -> None:
    """Write via a temp file and rename, so no half-written file is ever left behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        # mkstemp makes the file 0600; a view is read by others (a pad-ring flow, a reviewer): 0644
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        # a rename that failed (the path a folder, a full disk) leaves no temporary file behind
        Path(tmp).unlink(missing_ok=True)
        raise


def _number(value, what: str) -> float:
    """A finite number from the template; a string, a YAML boolean or a missing value is not one."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _rail(r, i: int) -> Rail:
    """One rail entry, checked: a rail that is read wrong would make the frame check check less."""
    if not isinstance(r, dict) or set(r) - {"net", "layer", "y0", "y1", "span", "stub"}:
        raise ValueError(f"rail #{i + 1} is {r!r}, not a mapping of net, layer, y0, y1, span[, stub]")
    what = f"rail #{i + 1} ({r.get('net')}/{r.get('layer')})"
    net, layer, span = r.get("net"), r.get("layer"), r.get("span")
    if not isinstance(net, str) or not net:
        raise ValueError(f"{what}: net {net!r} is not a name")
    if layer not in METALS:
        raise ValueError(f"{what}: layer {layer!r} is not one of {', '.join(METALS)}")
    if span not in ("full", "edge"):
        raise ValueError(f"{what}: span {span!r} is neither 'full' nor 'edge'")
    y0, y1 = _number(r.get("y0"), f"{what} y0"), _number(r.get("y1"), f"{what} y1")
    if span == "edge":
        stub = _number(r.get("stub"), f"{what} stub")
        if stub <= 0:
            raise ValueError(f"{what}: stub {stub} is not positive")
    elif "stub" in r:
        raise ValueError(f"{what}: a full rail has no stub")
    else:
        stub = 0.0
    return Rail(net, layer, y0, y1, span, stub)


def _band(b, i: int, height: float) -> Band:
    """One guard band entry, checked whole: a band read short would make the frame check check less."""
    what = f"band #{i + 1}"
    if not isinstance(b, dict) or not {"net", "tap", "spans", "overhang", "inset"} <= set(b) \
            or set(b) - {"net", "tap", "spans", "overhang", "inset", "marker"}:
        raise ValueError(f"{what} is {b!r}, not a mapping of net, tap, spans, overhang, inset[, marker]")
    net, tap = b["net"], b["tap"]
    if not isinstance(net, str) or not net:
        raise ValueError(f"{what}: net {net!r} is not a name")
    if tap not in TAPS:
        raise ValueError(f"{what}: tap {tap!r} is neither ntap nor ptap")
    want = {"Activ", "Metal1", TAPS[tap]}
    if not isinstance(b["spans"], dict) or set(b["spans"]) != want:
        raise ValueError(f"{what}: spans {b['spans']!r} are not of {', '.join(sorted(want))}")
    spans = {}
    for layer, span in b["spans"].items():
        if not isinstance(span, list) or len(span) != 2:
            raise ValueError(f"{what}: {layer} span {span!r} is not [y0, y1]")
        y0, y1 = (_number(v, f"{what} {layer}") for v in span)
        if not 0 <= y0 < y1 <= height:
            raise ValueError(f"{what}: {layer} y {y0}..{y1} is not inside the cell")
        spans[layer] = (y0, y1)
    a, m, w = spans["Activ"], spans["Metal1"], spans[TAPS[tap]]
    if not (w[0] <= a[0] and a[1] <= w[1] and a[0] <= m[0] and m[1] <= a[1]):
        raise ValueError(f"{what}: Activ {a} is not inside {TAPS[tap]} {w}, or Metal1 {m} not inside Activ")
    if not isinstance(b["overhang"], dict) or set(b["overhang"]) != {TAPS[tap]}:
        raise ValueError(f"{what}: overhang {b['overhang']!r} is not of {TAPS[tap]}")
    over = _number(b["overhang"][TAPS[tap]], f"{what} overhang")
    if over < 0:
        raise ValueError(f"{what}: overhang {over} is negative")
    inset = _number(b["inset"], f"{what} inset")
    if inset < 0:
        raise ValueError(f"{what}: inset {inset} is negative")
    marker = None
    if "marker" in b:
        mk = b["marker"]
        if not isinstance(mk, dict) or set(mk) != {"Substrate"} or not isinstance(mk["Substrate"], list):
            raise ValueError(f"{what}: marker {mk!r} is not a Substrate span")
        marker = tuple(_number(v, f"{what} marker") for v in mk["Substrate"])
    return Band(net, tap, spans, over, inset, marker)


def _pad_pin(pp, what: str) -> None:
    """A pad pin entry is whole: a file cut inside it must not read as a pin without its box."""
    keys = {"kit_cell", "net", "layers", "x0", "y0", "x1", "y1", "class"}
    if not isinstance(pp, dict) or set(pp) != keys:
        raise ValueError(f"{what} is {pp!r}, not a mapping of {', '.join(sorted(keys))}")
    if not isinstance(pp["layers"], list) or not pp["layers"] or any(m not in METALS for m in pp["layers"]):
        raise ValueError(f"{what}: layers {pp['layers']!r} are not metals of the kit")
    x0, y0, x1, y1 = (_number(pp[k], f"{what} {k}") for k in ("x0", "y0", "x1", "y1"))
    if not (x0 < x1 and y0 < y1):
        raise ValueError(f"{what}: box {x0}, {y0}, {x1}, {y1} is empty")


def load(path: Path = TEMPLATE) -> Frame:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except OSError:
        raise FidrailError(f"frame template {path} missing: run `python3 -m fidrail.frame.measure`") from None
    except yaml.YAMLError as exc:
        raise FidrailError(f"frame template {path} is not valid YAML: {exc}") from None
    if not isinstance(data, dict) or any(k not in data for k in REQUIRED):
        missing = [k for k in REQUIRED if not isinstance(data, dict) or k not in data]
        raise FidrailError(f"frame template {path} lacks {', '.join(missing)}: regenerate it")
    try:
        if not isinstance(data["rails"], list) or not data["rails"]:
            raise ValueError("no rails: the frame check would have nothing to check")
        rails = tuple(_rail(r, i) for i, r in enumerate(data["rails"]))
        frame = Frame(site_name=data["site"]["name"], site_width=_number(data["site"]["width"], "site width"),
                      height=_number(data["cell_height"], "cell_height"),
                      pad_width=_number(data["pad_cell_width"], "pad_cell_width"),
                      symmetry=data["symmetry"], lef_class=data["class"], rails=rails,
                      pad_pin=data["pad_pin"])
        if not isinstance(data["bands"], list) or not data["bands"]:
            raise ValueError("no bands: the kit's pads carry guard bands, a template without them is cut")
        frame = dataclasses.replace(frame, bands=tuple(_band(b, i, frame.height)
                                                      for i, b in enumerate(data["bands"])))
        if not isinstance(frame.site_name, str) or not frame.site_name:
            raise ValueError(f"site name {frame.site_name!r} is not a name")
        for what, v in (("site width", frame.site_width), ("cell_height", frame.height),
                        ("pad_cell_width", frame.pad_width)):
            if v <= 0:
                raise ValueError(f"{what} {v} is not positive")
        # Every power pad the measurement writes: pad_pin is the file's last entry, so a file cut
        # between two classes would otherwise read as whole with a class less.
        from fidrail.frame.measure import POWER_PADS
        if not isinstance(frame.pad_pin, dict) or sorted(frame.pad_pin) != sorted(POWER_PADS):
            raise ValueError(f"pad_pin is {frame.pad_pin!r}, not a mapping of the classes {', '.join(POWER_PADS)}")
        for vclass, pp in frame.pad_pin.items():
            _pad_pin(pp, f"pad_pin {vclass}")
    except (TypeError, KeyError, ValueError) as exc:
        raise FidrailError(f"frame template {path} is malformed ({exc}): regenerate it") from None
    for r in rails:
        if not (0 <= r.y0 < r.y1 <= frame.height):
            raise FidrailError(f"frame template {path}: rail {r.net}/{r.layer} y-range {r.y0}..{r.y1} outside the cell")
        if r.span == "edge" and 2 * r.stub > frame.pad_width:
            raise FidrailError(f"frame template {path}: rail {r.net}/{r.layer} stubs of {r.stub} at both edges "
                               f"overlap in a pad of {frame.pad_width}")
    return frame
