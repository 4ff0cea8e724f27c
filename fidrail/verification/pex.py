"""Parasitic extraction of a clamp cell: Magic 8.3 (R+C) and klayout-pex (2.5D, CC or RC).

Both extractors return an ngspice-usable netlist whose top ``.subckt`` is named after the cell,
with the four rails as ports in the order ``iovdd iovss vdd vss``, devices as X instances of the
kit's models (sg13_lv_nmos, rppd, ...), and parasitic R and C elements. The netlist is written to
a temporary name and renamed into place, so the returned path never holds a half-written file;
any failure raises kit.FidrailError with a one-line message. That includes a run killed by its hang
guard (MAGIC_TIMEOUT, KPEX_TIMEOUT): no mode stands in for another (RC failing never gives CC).

    extract_magic(gds, top, out_dir)             -> out_dir/<top>.magic_pex.spice
    extract_kpex(gds, top, cdl, out_dir, "RC")   -> out_dir/<top>.kpex_rc.spice
    netlist_stats(path)                          -> devices per model, R and C counts, total C

klayout-pex lives in its own Python 3.12 venv (install_kpex.sh beside this file): $FIDRAIL_KPEX_VENV
or <build>/venv-kpex.
"""
from __future__ import annotations

import os
import re
import shutil
import time
from pathlib import Path

from fidrail import kit
from fidrail.kit import FidrailError

RAILS = ("iovdd", "iovss", "vdd", "vss")
HERE = Path(__file__).resolve().parent
MAGIC_TEMPLATE = HERE / "magic_pex.tcl"
KPEX_INSTALL = HERE / "install_kpex.sh"

# Kit device models a clamp netlist may hold (X instances in both extractors' output).
KIT_MODELS = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim",
    "dantenna", "dpantenna", "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa",
    "ptap1", "ntap1", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
ANTENNA_RE = re.compile(r"^device \S+ (dantenna|dpantenna) ", re.M)


# --------------------------------------------------------------------------- netlist text

def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined; comments and blank lines kept as they are."""
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] = out[-1] + " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def _strip_comment(line: str) -> str:
    # ngspice: '$' after whitespace starts an inline comment; ';' too.
    return re.split(r"\s[$;]", line, maxsplit=1)[0]


def _find_top(lines: list[str], top: str) -> tuple[int, int]:
    """Indices of the '.subckt top' and its '.ends' line."""
    start = None
    for i, ln in enumerate(lines):
        words = ln.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == top.lower():
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return start, i
    raise FidrailError(f"empty netlist: no '.subckt {top}' … '.ends' in the extractor's output")


def _elements(lines: list[str]) -> list[list[str]]:
    out = []
    for ln in lines:
        s = _strip_comment(ln).strip()
        if s and s[0] not in "*.":
            out.append(s.split())
    return out


def _instance_model(words: list[str]) -> str:
    """Model of an X instance: the last word that is not a parameter assignment."""
    for w in reversed(words[1:]):
        if "=" not in w:
            return w
    return ""


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(tok)
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}
    unit = m.group(2).lower()
    # (ngspice's scale factors, atto among them: "2a" is 2e-18, never 2)
    for key in ("meg", "a", "f", "p", "n", "u", "m", "k", "g", "t"):
        if unit.startswith(key):
            return float(m.group(1)) * scale[key]
    return float(m.group(1))


def element_value(words: list[str]) -> float:
    """The value of an R or C element line (its fourth word, a number with an optional SPICE scale
    suffix). A line without one, or one this reader cannot read as a number (a parameter, an
    expression, a garbled token), is an error naming the line: never an element counted without its
    value, nor one left out of a total."""
    kind = {"R": "an R", "C": "a C"}.get(words[0][0].upper(), f"a {words[0][0].upper()}")
    if len(words) < 4:
        raise FidrailError(f"{kind} element without a value: {' '.join(words)[:120]!r}")
    try:
        return _value(words[3])
    except ValueError:
        raise FidrailError(f"{kind} element whose value {words[3]!r} is not a number: "
                           f"{' '.join(words)[:120]!r}") from None


def _stats(body: list[str]) -> dict:
    devices: dict[str, int] = {}
    n_r = n_c = 0
    c_total = r_total = 0.0
    for w in _elements(body):
        kind = w[0][0].upper()
        if kind == "X":
            model = _instance_model(w)
            devices[model] = devices.get(model, 0) + 1
        elif kind == "R":
            r_total += element_value(w)
            n_r += 1
        elif kind == "C":
            c_total += element_value(w)
            n_c += 1
        elif kind == "M":
            model = w[5] if len(w) > 5 else "?"
            devices[model] = devices.get(model, 0) + 1
    return {"devices": devices, "n_devices": sum(devices.values()), "n_r": n_r, "n_c": n_c,
            "c_total_f": c_total, "r_total_ohm": r_total}


def netlist_stats(path: Path, top: str | None = None) -> dict:
    """Counts in the top .subckt of a PEX netlist: devices per model, R, C, total C (F). An R or C
    whose value cannot be read is an error naming the netlist and the line (element_value)."""
    lines = logical_lines(Path(path).read_text())
    if top is None:
        top = next((ln.split()[1] for ln in lines
                    if ln.split() and ln.split()[0].lower() == ".subckt"), "")
    s, e = _find_top(lines, top)
    try:
        st = _stats(lines[s + 1:e])
    except FidrailError as exc:
        raise FidrailError(f"{path}: {exc}") from None
    st["ports"] = lines[s].split()[2:]
    return st


def _write_atomic(path: Path, text: str) -> None:
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()


def _finish(raw: Path, dst: Path, top: str, tool: str, notes: list[str], need_r: bool,
            log: Path | None = None) -> Path:
    """Check the extractor's netlist, put the rails first as the only ports, write dst atomically.
    No netlist, an empty one, or one without `.subckt top` … `.ends` (e.g. cut short) is an error
    naming the extractor's `log`."""
    see = f"; log: {log}" if log is not None else ""
    if not raw.is_file():
        raise FidrailError(f"{tool}: no netlist (no output at {raw}){see}")
    # (errors="replace": a garbled file is then an error for what it lacks, not a decode traceback)
    text = raw.read_text(errors="replace")
    if not text.strip():
        raise FidrailError(f"{tool}: empty netlist ({raw}){see}")
    lines = logical_lines(text)
    try:
        s, e = _find_top(lines, top)
    except FidrailError as exc:
        raise FidrailError(f"{tool}: {exc} ({raw}){see}") from None
    ports = lines[s].split()[2:]
    body = lines[s + 1:e]
    # kpex numbers the pieces of a rail drawn in pieces in whichever order its threads meet them: a
    # run may name every port piece iovdd$1 and no port iovdd. The first such piece is then the rail.
    named = {p.lower() for p in ports}
    first_piece = {}
    for p in sorted(ports):
        m = re.fullmatch(r"\\?(iovdd|iovss|vdd|vss)\\?\$\d+", p, re.I)
        if m and m.group(1).lower() not in named and m.group(1).lower() not in first_piece.values():
            first_piece[p] = m.group(1).lower()
    if first_piece:
        body, _ = _join_nodes(body, first_piece)
        ports = [first_piece.get(p, p) for p in ports]
    by_lower = {p.lower(): p for p in ports}
    missing = [r for r in RAILS if r not in by_lower]
    if missing:
        raise FidrailError(f"{tool}: rail(s) {' '.join(missing)} not among the extracted ports "
                           f"({' '.join(ports) or 'none'}): label each rail (Metal1 8/25 or Metal3 pin/text) "
                           f"and keep the rails apart")
    # A rail drawn as pieces that the cell itself does not connect (e.g. the same rail on two
    # metals, stitched only in the pad ring) comes out of KLayout as iovdd, iovdd$1, …; Magic
    # joins same-named labels by name. Join them here too, so both extractors agree.
    # (kpex's LVS may already join the labels while its 2.5D netlist still names the piece iovdd$1)
    nodes = set(ports) | {t for w in _elements(body) for t in w[1:] if "=" not in t}
    split = {n: by_lower[m.group(1).lower()] for n in nodes
             if (m := re.fullmatch(r"\\?(iovdd|iovss|vdd|vss)\\?\$\d+", n, re.I))}
    if split:
        body, dropped = _join_nodes(body, split)
        ports = [p for p in ports if p not in split]
        notes.append("rail pieces not connected inside the cell, joined by name as Magic does: "
                     + " ".join(f"{a}->{b}" for a, b in sorted(split.items()))
                     + (f" ({dropped} C between joined pieces dropped)" if dropped else ""))
    if tool == "magic":
        try:
            body, moved = _magic_float_bodies(body, raw.with_suffix(".ext"))
        except FidrailError as exc:
            raise FidrailError(f"{tool}: {exc} ({raw}){see}") from None
        if moved:
            notes.append(f"{moved} resistor-body node(s) carried only capacitors (Magic's rppd/rsil/"
                         "rhigh body node): each such C was split half to each resistor terminal")
    try:
        st = _stats(body)
    except FidrailError as exc:
        raise FidrailError(f"{tool}: {exc} ({raw}){see}") from None
    if st["n_devices"] == 0:
        raise FidrailError(f"{tool}: no devices found in '.subckt {top}' (wrong cell, or layers not recognised)")
    unknown = sorted(m for m in st["devices"] if m not in KIT_MODELS)
    if unknown:
        raise FidrailError(f"{tool}: devices not named as kit models: {' '.join(unknown)}")
    if st["n_c"] == 0:
        raise FidrailError(f"{tool}: no parasitic capacitance in the netlist")
    if need_r and st["n_r"] == 0:
        raise FidrailError(f"{tool}: no parasitic resistance in the netlist")
    internal = [p for p in ports if p.lower() not in RAILS]
    if internal:
        notes.append("labelled non-rail nets kept as internal nodes: " + " ".join(internal))

    rails = [by_lower[r] for r in RAILS]
    devs = " ".join(f"{m}={n}" for m, n in sorted(st["devices"].items()))
    head = [f"* {top}: parasitic extraction by {tool} (fidrail.verification.pex)",
            f"* ports: {' '.join(RAILS)}; devices: {devs}; R: {st['n_r']}; C: {st['n_c']} "
            f"(total {st['c_total_f'] * 1e15:.4g} fF)"]
    head += [f"* note: {n}" for n in notes]
    # (ngspice node names are case-insensitive: a rail labelled IOVDD stays IOVDD here)
    # keep whatever the extractor wrote around the top cell (its header, any other subckts)
    out = head + lines[:s] + [f".subckt {top} {' '.join(rails)}"] + body + lines[e:] + [""]
    _write_atomic(dst, "\n".join(out))
    return dst


def _join_nodes(body: list[str], alias: dict[str, str]) -> tuple[list[str], int]:
    """Rename nodes (whole tokens of element lines) per alias; drop C elements left on one node."""
    out, dropped = [], 0
    for ln in body:
        w = _strip_comment(ln).split()
        if not w or w[0][0] in "*.+" or not any(t in alias for t in w[1:]):
            out.append(ln)
            continue
        w = [w[0]] + [alias.get(t, t) for t in w[1:]]
        if w[0][0].upper() == "C" and len(w) >= 3 and w[1] == w[2]:
            dropped += 1
            continue
        out.append(" ".join(w))
    return out, dropped


def _magic_float_bodies(body: list[str], ext: Path) -> tuple[list[str], int]:
    """Magic gives each poly resistor a body node of its own that carries only capacitors
    (coupling and to substrate): a floating node that makes ngspice's op singular. Split each of
    its capacitors half to each terminal of that resistor (π model of the distributed body)."""
    elems = _elements(body)
    conductive: set[str] = set()
    cap_nodes: set[str] = set()
    for w in elems:
        k = w[0][0].upper()
        if k == "C":
            cap_nodes.update(w[1:3])
        elif k == "R":
            conductive.update(w[1:3])
        elif k == "X":
            conductive.update(x for x in w[1:] if "=" not in x)
    floating = cap_nodes - conductive
    if not floating or not ext.exists():
        return body, 0
    # body node -> the two terminal nets of its resistor, from the .ext device lines
    term: dict[str, tuple[str, str]] = {}
    for m in re.finditer(r'^device rsubckt (\S+) .*$', ext.read_text(), re.M):
        if m.group(1) not in RESISTOR_MODELS:
            continue
        names = re.findall(r'"([^"]*)"', m.group(0))
        if len(names) >= 4:
            term[names[1]] = (names[2], names[3])
    # terminal nets -> the nodes on the resistor instance line (after extresist: net.tN)
    def base(n: str) -> str:
        return re.sub(r"\.[tn]\d+$", "", n).rstrip("#")
    inst: dict[tuple[str, str], tuple[str, str]] = {}
    for w in elems:
        if w[0][0].upper() == "X" and _instance_model(w) in RESISTOR_MODELS:
            nodes = [x for x in w[1:] if "=" not in x][:2]
            inst.setdefault((base(nodes[0]), base(nodes[1])), (nodes[0], nodes[1]))
    target: dict[str, tuple[str, str]] = {}
    for node in floating:
        if node in term:
            a, b = (base(t) for t in term[node])
            ends = inst.get((a, b)) or (inst.get((b, a)) or (None, None))[::-1]
            if ends[0] is not None:
                target[node] = ends
    if not target:
        return body, 0
    out = []
    for ln in body:
        w = _strip_comment(ln).split()
        if w and w[0][0].upper() == "C" and len(w) >= 4 and (w[1] in target or w[2] in target):
            ends = [[(t, 0.5) for t in target[n]] if n in target else [(n, 1.0)] for n in w[1:3]]
            val = element_value(w)
            k = 0
            for n1, f1 in ends[0]:
                for n2, f2 in ends[1]:
                    if n1 != n2:
                        out.append(f"{w[0]}_{k} {n1} {n2} {val * f1 * f2:.6g}")
                    k += 1
            continue
        out.append(ln)
    return out, len(target)


# --------------------------------------------------------------------------- Magic

def _flat_copy(gds: Path, top: str, dst: Path) -> None:
    """Flat copy of the cell, so Magic's GDS input sees marker layers (EXTBlock, …) and the
    shapes they mark together even when they sit in different cells of the hierarchy."""
    try:
        import klayout.db as db
    except ImportError:
        raise FidrailError("the klayout Python module is needed to flatten the GDS: pip install klayout") from None
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise FidrailError(f"no cell '{top}' in {gds}")
    cell.flatten(-1, True)
    _without_band_ptaps(ly, cell)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(str(dst), opt)


def _without_band_ptaps(ly, cell) -> None:
    """Take the p-tap Activ (with its Cont and Substrate marker) of the pad ring's guard bands out
    of Magic's copy (fidrail.layout.bands draws them at both cell edges, on iovss and on vss).
    Magic's SG13G2 tech knows no ptap1: it joins every p-tap through the substrate, so the two
    bands short iovss to vss ("Ports iovss and vss are electrically shorted"), and Magic 8.3's
    extresist then segfaults (seen on every cell).  The bands are substrate ties at the cell
    edges, outside every path of the clamp's current; the cell's own guard rings keep tying its
    substrate.  klayout-pex and the kit's LVS see the whole cell."""
    import klayout.db as db
    from fidrail.frame import template
    from fidrail.layout import bands, layers
    li = ly.find_layer(*layers.DRAWING["prBoundary"])
    if li is None or cell.bbox_per_layer(li).empty():
        return          # no pad frame (a test layout): no guard bands to take out
    width = cell.dbbox_per_layer(li).width()
    zone = db.Region()
    for band in template.load().bands:
        if band.tap == "ptap":
            a0, a1 = band.spans["Activ"]
            zone.insert(db.DBox(0, a0, bands.STUB, a1).to_itype(ly.dbu))
            zone.insert(db.DBox(width - bands.STUB, a0, width, a1).to_itype(ly.dbu))
    for name in ("Activ", "Cont", "Substrate"):
        lj = ly.find_layer(*layers.DRAWING[name])
        if lj is None:
            continue
        shapes = cell.shapes(lj)
        kept = db.Region(shapes) - zone
        shapes.clear()
        shapes.insert(kept)


# Hang guard of one Magic R+C extraction: 2-6 min per cell alone on 2 cores, but an hv cell took
# 5986 s on this 8-core machine under a load of ~20 (other extractions and benches at once).
MAGIC_TIMEOUT = 3 * 3600


def _run_magic(work: Path, flat: Path, top: str, do_res: bool, log: Path):
    prelude = work / "pex_run.tcl"
    prelude.write_text(
        f"set fidrail_gds {{{flat}}}\n"
        f"set fidrail_top {{{top}}}\n"
        f"set fidrail_do_res {1 if do_res else 0}\n"
        f"source {{{MAGIC_TEMPLATE}}}\n")
    return kit.run(kit.magic_cmd(prelude), cwd=work, log=log, timeout=MAGIC_TIMEOUT)


def extract_magic(gds: Path, top: str, out_dir: Path) -> Path:
    """Magic 8.3 R+C extraction of `top` in `gds`; returns out_dir/<top>.magic_pex.spice."""
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    if not gds.is_file():
        raise FidrailError(f"no GDS at {gds}")
    kit.tool("magic")
    out_dir.mkdir(parents=True, exist_ok=True)
    dst = out_dir / f"{top}.magic_pex.spice"
    if dst.exists():
        dst.unlink()          # never leave an old netlist that looks like this run's
    work = out_dir / "magic"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    flat = work / f"{top}_flat.gds"
    _flat_copy(gds, top, flat)

    notes: list[str] = []
    t0 = time.monotonic()
    log = work / "magic_pex.log"
    proc = _run_magic(work, flat, top, True, log)
    ext = work / f"{top}.ext"
    if "FIDRAIL_PEX_DONE" not in proc.stdout:
        # Magic 8.3.629 segfaults in "extract all" with "extract do resistance" on IHP antenna
        # diodes; the .ext written so far shows them. Retry without it (extresist still runs).
        if ext.exists() and ANTENNA_RE.search(ext.read_text(errors="replace")):
            first = work / "magic_pex.first.log"
            log.replace(first)
            proc = _run_magic(work, flat, top, False, log)
            notes.append("antenna diodes present: 'extract do resistance' left off (Magic crashes "
                         "with it); extresist ran with the diodes hidden; diodes sit on their net's main node")
        if "FIDRAIL_PEX_DONE" not in proc.stdout:
            tail = [ln for ln in proc.stdout.splitlines() if ln.strip()][-1:] or ["no output"]
            raise FidrailError(f"Magic PEX of {top} failed (exit {proc.returncode}, last line: "
                               f"{tail[0][:120]!r}); log: {log}")
    m = re.search(r"FIDRAIL_ANTENNA_HIDDEN (\d+)", proc.stdout)
    if m and int(m.group(1)) and not notes:
        notes.append(f"{m.group(1)} antenna diode(s) hidden from extresist; they sit on their net's main node")
    notes.append("the guard bands' p-tap Activ at the cell edges left out (Magic joins every p-tap "
                 "through the substrate and would short iovss to vss)")
    notes.append(f"Magic run {time.monotonic() - t0:.1f} s")
    raw = work / f"{top}.spice"
    return _finish(raw, dst, top, "magic", notes, need_r=True, log=log)


# --------------------------------------------------------------------------- klayout-pex

def kpex_venv() -> Path:
    return Path(os.environ.get("FIDRAIL_KPEX_VENV") or kit.BUILD / "venv-kpex")


def kpex_exe() -> Path:
    exe = kpex_venv() / "bin" / "kpex"
    if not exe.exists():
        raise FidrailError(f"klayout-pex not installed in {kpex_venv()}: run bash {KPEX_INSTALL}")
    return exe


# R-network settings for kpex RC on pad cells (fidrail/verification/kpex_driver.py explains why):
# KLayout's network simplification on, the resistor-by-resistor debug report off, the cuts of the
# rail-stack via layers (Via3, Via4, TopVia1, TopVia2: ~10^5 cuts per cell) merged into blocks
# (contacts, Via1 and Via2, the device and gate wiring, keep one node per cut), and kpex's summary
# (small-C merge, C distribution onto the R nodes) by equivalent faster code, computed once.
KPEX_FAST_R = {"simplify": True, "no_r_report": True, "via_merge": 0.5,
               "via_merge_layers": ("via3", "via4", "topvia1", "topvia2"), "fast_summary": True}


# Hang guard of one klayout-pex run: RC took 293-563 s per cell (the eight cells, KPEX_FAST_R), CC
# 1-2 min, on this 8-core machine shared with other jobs. As for Magic (MAGIC_TIMEOUT), a loaded
# machine stretches a run ten-fold, so the guard is 3 h. Firing it is an error, never a fallback.
KPEX_TIMEOUT = 3 * 3600


def extract_kpex(gds: Path, top: str, cdl: Path, out_dir: Path, mode: str = "RC",
                 timeout: float = KPEX_TIMEOUT, r_settings: dict | None = None) -> Path:
    """klayout-pex 2.5D extraction (mode CC: C only, RC: R and C); returns
    out_dir/<top>.kpex_<mode>.spice.

    `timeout` (s, the hang guard) kills the whole run (FidrailError). `r_settings` (RC only; e.g.
    KPEX_FAST_R) runs kpex through kpex_driver.py with KLayout R-extractor settings the kpex CLI does
    not expose: keys simplify, no_r_report, via_merge (um), via_merge_layers, fast_summary; they are
    noted in the header."""
    mode = mode.upper()
    if mode not in ("CC", "RC"):
        raise FidrailError(f"kpex mode must be CC or RC, not {mode!r}")
    gds, cdl, out_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(out_dir).resolve()
    for p, what in ((gds, "GDS"), (cdl, "CDL")):
        if not p.is_file():
            raise FidrailError(f"no {what} at {p}")
    exe = kpex_exe()
    kit.tool("klayout")       # kpex runs its LVS with the klayout executable
    out_dir.mkdir(parents=True, exist_ok=True)
    dst = out_dir / f"{top}.kpex_{mode.lower()}.spice"
    if dst.exists():
        dst.unlink()
    run_dir = out_dir / f"kpex_{mode.lower()}"
    cell_dir = run_dir / f"{top}__{top}"
    if cell_dir.exists():
        shutil.rmtree(cell_dir)
    env = kit.spice_env()     # PDK=ihp-sg13g2, PDK_ROOT
    env["COLUMNS"] = "240"    # kpex logs through rich: keep error lines unwrapped
    # --log-level info: kpex echoes its LVS log and its whole CSV netlist into the console log at
    # its default level (96 000 lines through rich for the lv cell's RC netlist: ~3 min)
    kargs = ["extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", top,
             "--schematic", str(cdl), "--2.5D", "--mode", mode, "--out-dir", str(run_dir),
             "--threads", str(kit.cores()), "--log-level", "info"]
    rs = dict(r_settings or {}) if mode == "RC" else {}
    if rs:
        drv = [str(exe.parent / "python"), str(HERE / "kpex_driver.py")]
        if rs.get("simplify"):
            drv.append("--simplify")
        if rs.get("no_r_report"):
            drv.append("--no-r-report")
        if rs.get("fast_summary"):
            drv.append("--fast-summary")
        if rs.get("via_merge"):
            drv += ["--via-merge", str(rs["via_merge"]),
                    "--via-merge-layers", ",".join(rs.get("via_merge_layers") or ())]
        cmd = drv + ["--"] + kargs
    else:
        cmd = [str(exe)] + kargs
    log = out_dir / f"kpex_{mode.lower()}.log"
    t0 = time.monotonic()
    proc = kit.run(cmd, cwd=out_dir, log=log, env=env, timeout=timeout)
    raw = cell_dir / f"{top}_k25d_pex_netlist.spice"
    if proc.returncode != 0 or not raw.exists():
        err = [ln.strip() for ln in proc.stdout.splitlines() if re.search(r"ERROR|Error|error", ln)]
        if proc.returncode == 0:
            why = f"exit 0 but no netlist at {raw}"
        else:
            why = re.sub(r"\s+", " ", err[-1])[:200] if err else f"exit {proc.returncode}"
        raise FidrailError(f"klayout-pex on {top} failed: {why}; log: {log}")
    notes = [f"klayout-pex 2.5D, mode {mode}, run {time.monotonic() - t0:.1f} s"]
    if rs:
        m = re.search(r"FIDRAIL_KPEX_DRIVER (.*)", proc.stdout)
        notes.append("R network through fidrail/verification/kpex_driver.py: "
                     + (m.group(1).strip() if m else "driver settings not confirmed in the log")
                     + (" (merged via blocks: resistance from the block area, i.e. lower than the "
                        "cuts in parallel by the fill factor)" if rs.get("via_merge") else ""))
        if not m:
            raise FidrailError(f"klayout-pex driver did not apply its R settings (kpex version changed?); log: {log}")
    lvs_log = cell_dir / f"{top}_lvs.log"     # (its lines are not echoed at --log-level info)
    if lvs_log.is_file() and re.search(r"Netlists don't match", lvs_log.read_text(errors="replace")):
        notes.append("klayout-pex's own LVS reported a mismatch with the CDL (it does not merge fingers: "
                     "a CDL device with ng=N meets N layout devices; see the log); connectivity is the layout's")
    return _finish(raw, dst, top, "klayout-pex", notes, need_r=(mode == "RC"), log=log)
