"""The damaged copies of tests/damage/ (the project's planted bugs): the one list, and how each kind
of damage is applied to a copy. Every copy is written to the folder the caller gives (pytest's tmp)
under the name damaged_<id>__<cell>, never under build/cells or library/."""
from __future__ import annotations

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from fidrail import kit

DAMAGE = Path(__file__).parent / "damage"
LIST = DAMAGE / "list.yaml"
HEADER = "Deliberate test bug:"
VIEWS = ("generator", "gds", "cdl", "lef", "liberty", "deck")
# KLayout's netlist comparer takes two values of a device parameter as equal within this relative
# tolerance when the device class sets none of its own; the kit's LVS deck sets tolerances only for
# the inductor (5 % on w, s, d) and the diode (1 % on A, P) classes, none for MOS, rppd or the taps
# (tests/test_damage.py reads the deck and measures it).
LVS_REL_TOL = 1e-6


@dataclass(frozen=True)
class Damage:
    id: str
    view: str                    # generator | gds | cdl | lef | liberty | deck
    check: str                   # the check that must fail on the copy
    alone: tuple[str, ...]       # the checks that must still pass on it
    rule: str | None = None      # DRC: the rule whose markers the copy must give

    @property
    def path(self) -> Path:
        return DAMAGE / f"{self.id}.{'patch' if self.view == 'generator' else 'py'}"


def load() -> list[Damage]:
    rows = yaml.safe_load(LIST.read_text())
    out = []
    for r in rows:
        if set(r) - {"id", "view", "check", "alone", "rule"} or r.get("view") not in VIEWS:
            raise ValueError(f"{LIST}: bad entry {r}")
        out.append(Damage(r["id"], r["view"], r["check"], tuple(r.get("alone", ())), r.get("rule")))
    return out


def of(view: str | None = None, check: str | None = None) -> list[Damage]:
    return [d for d in load() if (view is None or d.view == view) and (check is None or d.check == check)]


def name(d: Damage, cell: str) -> str:
    """The damaged copy's name (file stem, top cell, .SUBCKT): never a cell's name."""
    return f"damaged_{d.id}__{cell}"


def _module(d: Damage):
    spec = importlib.util.spec_from_file_location(f"damage_{d.id}", d.path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---------------------------------------------------------------- text views (CDL, LEF, Liberty)

def apply_text(d: Damage, text: str) -> str:
    new = _module(d).damage(text)
    assert new != text, f"damage {d.id} changed nothing"
    return new


def rename_subckt(text: str, cell: str, new: str) -> str:
    """`.SUBCKT cell` (and `.ENDS cell`) renamed to `new`; exactly one .SUBCKT cell."""
    out, n = re.subn(rf"(?im)^(\.SUBCKT\s+){re.escape(cell)}(?=\s)", rf"\g<1>{new}", text)
    assert n == 1, f"{n} '.SUBCKT {cell}' lines"
    return re.sub(rf"(?im)^(\.ENDS\s+){re.escape(cell)}\s*$", rf"\g<1>{new}", out)


def cdl_copy(d: Damage, cell: str, cdl: Path, out_dir: Path, rename: bool = True) -> Path:
    """A copy of the cell's CDL with the damage, named damaged_<id>__<cell>.cdl, its .SUBCKT
    renamed so too (rename=False keeps the cell's name inside, for the benches, which look the
    cell up by it)."""
    out = Path(out_dir) / f"{name(d, cell)}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = apply_text(d, Path(cdl).read_text())
    out.write_text(f"* {name(d, cell)}: {d.path.name} applied to {cell}\n"
                   + (rename_subckt(text, cell, name(d, cell)) if rename else text))
    return out


# ---------------------------------------------------------------- GDS

def gds_copy(d: Damage, cell: str, gds: Path, out_dir: Path) -> Path:
    out = Path(out_dir) / f"{name(d, cell)}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    _module(d).damage(Path(gds), cell, out, name(d, cell))
    return out


def rename_top(gds: Path, top: str, new: str, out: Path) -> Path:
    """A copy of `gds` whose top `top` is named `new`, its subcells following it (<new>__...,
    fidrail.verification.gds_names.rename_top): the copy shares no cell name with the good cell
    when both are read into one layout."""
    import klayout.db as db

    from fidrail.verification import gds_names
    ly = db.Layout()
    ly.read(str(gds))
    gds_names.rename_top(ly, top, new)
    ly.write(str(out))
    return out


# ---------------------------------------------------------------- generator source

def patched_package(d: Damage, root: Path) -> Path:
    """A copy of the fidrail package under `root` with the damage's patch applied; returns `root`.
    A patch that does not apply (exactly) fails here: the copy is never built undamaged."""
    root = Path(root)
    shutil.copytree(kit.REPO / "fidrail", root / "fidrail", ignore=shutil.ignore_patterns("__pycache__"))
    # no repository above the copy: git apply then patches the files as they are
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(root.parent)}
    proc = subprocess.run(["git", "apply", "-p1", "--whitespace=nowarn", str(d.path)], cwd=root, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 0, f"{d.path.name} no longer applies to fidrail/: {proc.stderr.strip()}"
    return root


BUILD_SCRIPT = """
import sys
from pathlib import Path
import fidrail
root, cell, out = Path(sys.argv[1]).resolve(), sys.argv[2], Path(sys.argv[3])
assert Path(fidrail.__file__).resolve().is_relative_to(root), f"fidrail from {fidrail.__file__}, not {root}"
from fidrail.cells import registry
print(registry.cell(cell).build(out_dir=out))
"""


def generator_copy(d: Damage, root: Path, cell: str, out_dir: Path, devices: Path, timeout: float = 600) -> Path:
    """`cell` built from the patched package copy under `root` (patched_package) in a Python of its
    own, its build folder inside `root` (seeded with a copy of the device cache `devices`, which no
    damage touches); returns out_dir/damaged_<id>__<cell>.gds, top cell so named. The build's own
    file (the cell's name) lives in a temporary folder that is removed."""
    root = Path(root)
    build = root / "build"
    if devices.is_dir() and not (build / "devices").exists():
        shutil.copytree(devices, build / "devices", dirs_exist_ok=True)
    env = {**os.environ, "PYTHONPATH": str(root), "FIDRAIL_BUILD": str(build)}
    out = Path(out_dir) / f"{name(d, cell)}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=root) as tmp:
        proc = subprocess.run([sys.executable, "-c", BUILD_SCRIPT, str(root), cell, tmp], cwd=root, env=env,
                              capture_output=True, text=True, timeout=timeout)
        assert proc.returncode == 0, f"build of {cell} from {root} failed: {proc.stderr.strip()[-2000:]}"
        return rename_top(Path(proc.stdout.split()[-1]), cell, name(d, cell), out)


# ---------------------------------------------------------------- edits the damage files use

def regex_edit(text: str, pattern: str, repl: str, count: int) -> str:
    """Replace every match of `pattern` (multi-line, any case); it must match exactly `count` lines."""
    rx = re.compile(pattern, re.M | re.I)
    n = len(rx.findall(text))
    assert n == count, f"{pattern!r} matches {n} lines, expected {count} (schematic changed?)"
    return rx.sub(repl, text)


def scale_param(text: str, device: str, param: str, factor: float) -> str:
    """`param`=<value><unit> of the card `device` multiplied by `factor` (10 significant digits)."""
    rx = re.compile(rf"(?im)^({re.escape(device)}\s.*?\s{param}=)([0-9.eE+-]+)([a-z]*)(?=\s|$)")
    m = rx.findall(text)
    assert len(m) == 1, f"{len(m)} cards {device} with {param}=, expected 1"
    return rx.sub(lambda g: f"{g.group(1)}{float(g.group(2)) * factor:.10g}{g.group(3)}", text)


def parallel_sum(text: str, device: str, param: str) -> float:
    """`param` summed over the card `device` and every card of the same model between the same two
    nodes (either way round): KLayout's comparer combines parallel taps (its diode class) into one
    device whose A and P are the sums, and compares the sums."""
    cards = [ln.split() for ln in text.splitlines() if ln.strip() and ln[0] not in "*.+"]
    own = [c for c in cards if c[0].upper() == device.upper()]
    assert len(own) == 1, f"{len(own)} cards {device}, expected 1"
    nodes, model = {own[0][1], own[0][2]}, own[0][3]
    total = 0.0
    for c in cards:
        if len(c) > 3 and {c[1], c[2]} == nodes and c[3] == model:
            val = [w.split("=", 1)[1] for w in c[4:] if w.upper().startswith(param.upper() + "=")]
            assert len(val) == 1, f"card {c[0]}: {len(val)} values of {param}"
            m = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", val[0], re.I)
            assert m and m.group(2).lower() in SI, f"card {c[0]}: {param}={val[0]} unread"
            total += float(m.group(1)) * SI[m.group(2).lower()]
    return total


SI = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15, "m": 1e-3}


def scale_parallel(text: str, device: str, param: str, rel: float) -> str:
    """`param` of the card `device` moved so that the sum over it and the cards in parallel with it
    (parallel_sum) moves by the fraction `rel`: the change the comparer sees."""
    m = re.search(rf"(?im)^{re.escape(device)}\s.*?\s{param}=([0-9.eE+-]+)([a-z]*)(?=\s|$)", text)
    assert m, f"no card {device} with {param}="
    own = float(m.group(1)) * SI[m.group(2).lower()]
    return scale_param(text, device, param, 1 + rel * parallel_sum(text, device, param) / own)


def move_lef_rect(text: str, net: str, layer: str, dy: float = 0.0, y: tuple | None = None) -> str:
    """Move the first RECT of pin `net` on `layer` by dy (or to y0..y1 = y)."""
    lines = text.splitlines()
    inside = cur = None
    for i, ln in enumerate(lines):
        w = ln.split()
        if w[:1] == ["PIN"]:
            inside = w[1]
        elif w[:1] == ["LAYER"]:
            cur = w[1]
        elif w[:1] == ["RECT"] and inside == net and cur == layer:
            x0, y0, x1, y1 = (float(v) for v in w[1:5])
            y0, y1 = y if y else (y0 + dy, y1 + dy)
            lines[i] = f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no RECT of {net} on {layer}")


def remove_obs_layer(text: str, layer: str) -> str:
    """The LAYER `layer` statement of the macro's OBS and its rectangles removed (the pins and every
    other layer's OBS kept); exactly one such statement in the OBS."""
    lines = text.splitlines()
    out, inside, dropping, found = [], False, False, 0
    for ln in lines:
        w = ln.split()
        if w[:1] == ["OBS"]:
            inside = True
        elif inside and w[:1] == ["END"]:
            inside = dropping = False
        elif inside and w[:1] == ["LAYER"]:
            dropping = w[1] == layer
            found += dropping
        if not (inside and dropping):
            out.append(ln)
    assert found == 1, f"{found} OBS LAYER {layer} statements, expected 1"
    return "\n".join(out) + "\n"


def remove_lef_ports(text: str, layer: str, where) -> str:
    """Every PORT (of any pin) whose rectangles are all on `layer` and each satisfy where(x0, y0, x1,
    y1) removed from the LEF text, the rest kept as written; at least one such port."""
    lines = text.splitlines()
    out, port, removed = [], None, 0
    for ln in lines:
        w = ln.split()
        if w[:1] == ["PORT"]:
            port = [ln]
            continue
        if port is not None:
            port.append(ln)
            if w[:1] == ["END"]:
                rects = [tuple(float(v) for v in p.split()[1:5]) for p in port if p.split()[:1] == ["RECT"]]
                lays = {p.split()[1] for p in port if p.split()[:1] == ["LAYER"]}
                if rects and lays == {layer} and all(where(*r) for r in rects):
                    removed += 1
                else:
                    out += port
                port = None
            continue
        out.append(ln)
    assert removed, f"no PORT on {layer} to remove"
    return "\n".join(out) + "\n"
