"""The readers of the kit's files other than its process specification that the `spec` tests share:
the `.LIB` sections of an ngspice model library and their `.param` values, the PVT of a Liberty text
(ours or the kit IO library's of a corner) and our Liberty PVT against the kit's, and the key paths
where two parsed YAML structures differ. A kit file that cannot be read or says two things is a
SourceError (tests/spec_sources.py), never a value."""
from __future__ import annotations

import math
import re
from pathlib import Path

from fidrail import kit
from fidrail.sizing import model
from spec_sources import SourceError


def lib_sections(path: Path) -> dict[str, str]:
    """Section name (lower case) -> its text, of an ngspice library file (`.LIB name` ... `.ENDL`)."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise SourceError(f"cannot read kit file {path}: {exc.strerror}") from None
    out, name, body = {}, None, []
    for line in text.splitlines():
        m = re.match(r"\s*\.lib\s+(\S+)\s*$", line, re.I)
        if m and name is None:
            name, body = m.group(1).lower(), []
        elif re.match(r"\s*\.endl\b", line, re.I) and name is not None:
            out[name] = "\n".join(body)
            name = None
        elif name is not None:
            body.append(line)
    if not out:
        raise SourceError(f"no .LIB sections in kit file {path}")
    return out


def params(body: str) -> dict[str, float]:
    """`.param name = value` lines of a section, a value a product of numbers (`0.9*1.5E-15`)."""
    out = {}
    for m in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", body, re.M | re.I):
        try:
            out[m.group(1).lower()] = math.prod(float(f) for f in m.group(2).split("*"))
        except ValueError:
            raise SourceError(f".param {m.group(1)} = {m.group(2)}: not a number or product of numbers") from None
    return out


def models_dir() -> Path:
    return kit.ngspice_dir() / "models"


KIT_IO_LIB = {"tt": "sg13g2_io_typ_1p2V_3p3V_25C.lib", "ss": "sg13g2_io_slow_1p08V_3p0V_125C.lib",
              "ff": "sg13g2_io_fast_1p32V_3p6V_m40C.lib"}


def liberty_pvt(text: str, where: str) -> dict:
    """voltage_map (name lower case -> V), nom_temperature, nom_voltage, nom_process and the default
    operating_conditions (process, temperature, voltage) of a Liberty text; SourceError when one is
    missing or not a number."""
    def num(pat, what):
        m = re.search(pat, text, re.M)
        if not m:
            raise SourceError(f"{where}: no {what}")
        try:
            return float(m.group(1))
        except ValueError:
            raise SourceError(f"{where}: {what} {m.group(1)!r} is not a number") from None
    vmap = {}
    for m in re.finditer(r"^\s*voltage_map\s*\(\s*(\w+)\s*,\s*([^)\s]+)\s*\)\s*;", text, re.M):
        try:
            vmap[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise SourceError(f"{where}: voltage_map {m.group(1)} {m.group(2)!r} is not a number") from None
    if not vmap:
        raise SourceError(f"{where}: no voltage_map")
    out = {"voltage_map": vmap,
           "nom_temperature": num(r"^\s*nom_temperature\s*:\s*(\S+?)\s*;", "nom_temperature"),
           "nom_voltage": num(r"^\s*nom_voltage\s*:\s*(\S+?)\s*;", "nom_voltage"),
           "nom_process": num(r"^\s*nom_process\s*:\s*(\S+?)\s*;", "nom_process")}
    m = re.search(r"^\s*default_operating_conditions\s*:\s*(\S+?)\s*;", text, re.M)
    if m:
        oc = re.search(rf"^\s*operating_conditions\s*\(\s*{re.escape(m.group(1))}\s*\)\s*\{{(.*?)\}}", text,
                       re.M | re.S)
        if not oc:
            raise SourceError(f"{where}: default_operating_conditions {m.group(1)} not defined")
        body = oc.group(1)
        out["operating_conditions"] = {
            k: float(re.search(rf"^\s*{k}\s*:\s*(\S+?)\s*;", body, re.M).group(1))
            for k in ("process", "temperature", "voltage")}
    return out


def kit_pvt(corner: str) -> dict:
    """The PVT of the kit IO library of `corner` (1.2 V core family), read from the file's contents;
    its operating conditions must agree with its nom_* values (else the kit says two things)."""
    path = kit.kit_path("libs.ref", "sg13g2_io", "lib", KIT_IO_LIB[corner])
    pvt = liberty_pvt(path.read_text(), str(path))
    oc = pvt.get("operating_conditions")
    if oc is None:
        raise SourceError(f"{path}: no default_operating_conditions")
    for k in ("temperature", "voltage", "process"):
        if oc[k] != pvt[f"nom_{k}"]:
            raise SourceError(f"{path}: operating_conditions {k} {oc[k]:g} but nom_{k} {pvt[f'nom_{k}']:g}")
    for rail in ("vdd", "iovdd", "vss", "iovss"):
        if rail not in pvt["voltage_map"]:
            raise SourceError(f"{path}: no voltage_map {rail}")
    pvt["file"] = str(path)
    return pvt


def pvt_differences(ours: str, where: str, vclass: str, kpvt: dict) -> list[tuple[str, str, object, float]]:
    """Our Liberty text's PVT against the kit's, as (where, term, ours, kit): every rail's voltage_map
    (term "voltage_map VDD" ...), nom_temperature, and nom_voltage = the kit's voltage of the class's
    rail (the kit's own nom_voltage is its core vdd, which is the lv class's rail). A text that
    cannot be read gives the term "cannot compare" with the reason as `ours`."""
    try:
        pvt = liberty_pvt(ours, where)
    except SourceError as exc:
        return [(where, "cannot compare", str(exc), float("nan"))]
    out = []
    for rail in ("vdd", "iovdd", "vss", "iovss"):
        o, k = pvt["voltage_map"].get(rail), kpvt["voltage_map"][rail]
        if o != k:
            out.append((where, f"voltage_map {rail.upper()}", o, k))
    if pvt["nom_temperature"] != kpvt["nom_temperature"]:
        out.append((where, "nom_temperature", pvt["nom_temperature"], kpvt["nom_temperature"]))
    rail = model.voltage_class(vclass)["rail"]
    if pvt["nom_voltage"] != kpvt["voltage_map"][rail]:
        out.append((where, f"nom_voltage ({rail})", pvt["nom_voltage"], kpvt["voltage_map"][rail]))
    return out


def pvt_problems(ours: str, where: str, vclass: str, kpvt: dict) -> list[str]:
    """pvt_differences as lines."""
    kname = Path(kpvt["file"]).name
    out = []
    for w, term, o, k in pvt_differences(ours, where, vclass, kpvt):
        if term == "cannot compare":
            out.append(f"cannot compare: {o}")
        elif term.startswith("nom_voltage"):
            rail = term[len("nom_voltage ("):-1]
            out.append(f"{w}: nom_voltage {o:g}, kit {kname} voltage_map {rail} {k:g}")
        else:
            out.append(f"{w}: {term} {o if term.startswith('voltage_map') else format(o, 'g')}, kit {kname} {k:g}")
    return out


def differences(ours, theirs, path: str = "") -> list[tuple[str, object, object]]:
    """(key path, ours, theirs) of every leaf where two parsed YAML structures differ."""
    if isinstance(ours, dict) and isinstance(theirs, dict):
        out = []
        for k in list(ours) + [k for k in theirs if k not in ours]:
            out += differences(ours.get(k, "<missing>"), theirs.get(k, "<missing>"), f"{path}.{k}" if path else str(k))
        return out
    if isinstance(ours, list) and isinstance(theirs, list):
        out = []
        for n in range(max(len(ours), len(theirs))):
            out += differences(ours[n] if n < len(ours) else "<missing>",
                               theirs[n] if n < len(theirs) else "<missing>", f"{path}[{n}]")
        return out
    return [] if ours == theirs and type(ours) is type(theirs) else [(path, ours, theirs)]
