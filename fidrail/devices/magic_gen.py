"""Devices from Magic's sg13g2 device generators, driven in batch, cached per parameter set.

A device is (generator, parameters).  Its GDS lands in build/devices/<name>.gds where <name>
carries a hash of the parameters, so a parameter set is drawn once and reused by every cell.
"""
from __future__ import annotations

import hashlib
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import klayout.db as db

from fidrail import kit

GENERATORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

# Parameters that make a generator's output DRC clean on its own (Magic 8.3.629's default MOS
# parameters are not: small Via1/Metal2 pads break M2.d and close gate pads break M1.b).  Fidrail
# wires the terminals itself in Metal1/Metal2 and draws its own guard rings, so the generator draws
# none.
CLEAN_DEFAULTS = {
    "mos": {"guard": 0, "conn_gates": 1, "viasrc": 0, "viadrn": 0, "viagate": 0, "doports": 0},
    "rppd": {"guard": 0, "bar": 0, "vias": 0, "doports": 0},
    "cap_cmim": {"doports": 0},
}


@dataclass(frozen=True)
class Device:
    kind: str
    params: tuple[tuple[str, float | int], ...]

    @classmethod
    def make(cls, kind: str, **params) -> "Device":
        if kind not in GENERATORS:
            raise kit.FidrailError(f"unknown device generator '{kind}' (known: {', '.join(sorted(GENERATORS))})")
        base = CLEAN_DEFAULTS["mos" if "mos" in kind else kind]
        return cls(kind, tuple(sorted({**base, **params}.items())))

    def param(self, name: str):
        return dict(self.params)[name]

    @property
    def name(self) -> str:
        digest = hashlib.sha1(repr((self.kind, self.params)).encode()).hexdigest()[:8]
        return f"{self.kind}_{digest}"

    @property
    def tcl_params(self) -> str:
        return " ".join(f"{k} {v}" for k, v in self.params)


def cache_dir() -> Path:
    return kit.BUILD / "devices"


def gds_path(dev: Device) -> Path:
    return cache_dir() / f"{dev.name}.gds"


# Hang guard of the one Magic run that draws a cell's devices: rc_hv's five take ~2 s (the whole
# cell build 3.2 s). Firing it is an error (kit.run raises).
GENCELL_TIMEOUT = 600


def build(devices) -> dict[Device, Path]:
    """Draw every device not yet in the cache in one Magic run; return device -> GDS path."""
    devices = list(dict.fromkeys(devices))
    missing = [d for d in devices if not gds_path(d).exists()]
    if missing:
        out = cache_dir()
        out.mkdir(parents=True, exist_ok=True)
        jobs = [{"kind": d.kind, "name": d.name, "tcl_params": d.tcl_params,
                 "tmp_path": str(out / f".{d.name}.{os.getpid()}.gds")} for d in missing]
        script = out / f".gencell.{os.getpid()}.tcl"
        env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        script.write_text(env.get_template("gencell.tcl.j2").render(devices=jobs))
        print(f"[devices] drawing {len(missing)} device(s) with Magic", file=sys.stderr)
        proc = kit.run(kit.magic_cmd(script), cwd=out, log=out / "magic_gencell.log", timeout=GENCELL_TIMEOUT)
        done = {ln.split()[1] for ln in proc.stdout.splitlines() if ln.startswith("FIDRAIL_DEVICE_DONE")}
        for job in jobs:
            tmp = Path(job["tmp_path"])
            if job["name"] not in done or not tmp.exists() or tmp.stat().st_size < 200:
                tmp.unlink(missing_ok=True)
                raise kit.FidrailError(f"Magic did not draw {job['name']} ({job['kind']} {job['tcl_params']}); "
                                       f"see {out / 'magic_gencell.log'}")
            if job["kind"] == "rppd":
                _complete_poly_resistor(tmp, job["name"])
            os.replace(tmp, out / f"{job['name']}.gds")
        script.unlink(missing_ok=True)
    return {d: gds_path(d) for d in devices}


def _complete_poly_resistor(gds: Path, cell: str) -> None:
    """Magic 8.3.629's sg13g2 GDS style writes a poly resistor's body only as PolyRes (128/0)
    and HeatRes (52/0): no GatPoly under the body and no EXTBlock, although its own cifout
    section asks for EXTBlock.  Without the body poly there is no resistor on the mask and the
    kit's LVS (res_derivations.lvs: rppd = PolyRes & EXTBlock & pSD & SalBlock, ports on GatPoly)
    finds none.  Draw what the generator meant: GatPoly under PolyRes and EXTBlock grown 0.18 um
    around the resistor poly, the figure in Magic's own cifout rule."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    poly = ly.layer(5, 0)
    body = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
    if body.is_empty():
        raise kit.FidrailError(f"{cell}: Magic drew no PolyRes body; cannot complete the resistor")
    top.shapes(poly).insert(body)
    allpoly = (db.Region(top.begin_shapes_rec(poly)) + body).merged()
    top.shapes(ly.layer(111, 0)).insert(allpoly.sized(int(0.18 / ly.dbu)).merged())
    ly.write(str(gds))
