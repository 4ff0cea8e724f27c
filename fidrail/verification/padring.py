"""A small test chip: the kit's IO ring with the Fidrail clamps as its power pads, built at test time.

  python3 -m fidrail.verification.padring [--run-dir DIR] [--cores N] [--skip-drc] [--skip-lvs]
  python3 -m fidrail.verification.padring --reference      (kit IOPadVdd/IOPadIOVdd in their place)
  python3 -m fidrail.verification.padring --kit-evidence   (kit LVS on the kit IO cells alone)

OpenROAD places the ring the way the ORFS ihp-sg13g2 platform does (platforms/ihp-sg13g2/pad.tcl,
our script fidrail/verification/padring/padring.tcl): IO sites at IO_OFFSET from the die edge,
the pads at fixed places on the rows, sg13g2_Corner in the corners, the kit's IO fillers in the
gaps, connect_by_abutment, and a bondpad_70x70 (ORFS platform cell) outside every pad, all placed
by the platform's one line at its stock offset (BOND_LINE: the bond-pad line README.md gives for a
design, with the platform's IO_BONDPAD_NAME and IO_BONDPAD_SIZE written out).
Every cell of fidrail/cells/registry.py stands where a kit power pad would: the lv cells where
sg13g2_IOPadVdd would (VDD, 1.2 V core supply), the hv cells where sg13g2_IOPadIOVdd would (IOVDD,
3.3 V), half of each class on a horizontal row and half on a vertical one (the ring turns the
cell by R90 there, as its LEF allows); the grounds stay the kit's sg13g2_IOPadVss /
sg13g2_IOPadIOVss; one sg13g2_IOPadIn and one sg13g2_IOPadOut4mA are the signal pads.  The core
is empty (no standard cells, no core power ring).

The DEF is turned into a GDS with klayout.db by instancing, by name, the cells of the kit GDS,
of the ORFS bond pad GDS and of our freshly built GDS (all read at run time, nothing copied into
the repo); a text label on every bond pad names its net.  Then the nets that hold a piece of the
kit's guard bands and reach none of the rails are counted (fidrail.verification.ring_nets), and the
kit DRC (--no_density) and the kit LVS (deep mode) run on the whole chip against a top-level CDL
written from the same ring.  `make padring` (run_both) builds and counts the kit-only ring beside
it (the --reference ring, in <run-dir>/reference), runs the kit DRC of both at once and names every
DRC rule of the Fidrail ring that the kit-only ring does not show.

Kit issue handled here (see the report): the kit's sg13g2_io.cdl names its poly resistors
`$[res_rppd]`, a model the kit's own KLayout LVS reader does not know (it knows rppd), so the
reader stops on it.  The LVS therefore includes a copy made at run time under build/ in which only
that model name is changed to rppd.

Everything is written under build/padring (or --run-dir).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.cells import registry
from fidrail.frame.lef_reader import read_lef
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.sizing.model import voltage_class
from fidrail.verification import ring_nets
from fidrail.verification.drc import DrcResult, run_drc
from fidrail.verification.lvs import LVS_TIMEOUT, NoVerdict, run_lvs
from fidrail.verification.lvs import read_run as lvs_read_run

TOP = "fidrail_padring"
SCRIPT = Path(__file__).with_name("padring") / "padring.tcl"
RAIL_PINS = {"vdd": "VDD", "vss": "VSS", "iovdd": "IOVDD", "iovss": "IOVSS"}
BOND_MASTER = "bondpad_70x70"
# The one bond-pad line of the ring (padring.tcl runs it as written; README.md, "Using the cells in an
# ORFS ihp-sg13g2 design", gives it with the platform's variables in place of the master and size):
# the ORFS ihp-sg13g2 platform's own line (platforms/ihp-sg13g2/
# pad.tcl: offset 5.0 um along the pad, -IO_BONDPAD_SIZE across it) with the Fidrail pads' instance
# pattern beside the kit's.  Our cells' pad-side pin sits at x 5..75 um like the kit's power pads.
BOND_OFFSET = (5.0, -70.0)
BOND_PATTERNS = ("sg13g2_IOPad*", "fidrail_clamp_*")
BOND_LINE = (f"place_bondpad -bond {BOND_MASTER} {{{' '.join(BOND_PATTERNS)}}} "
             f"-offset {{{BOND_OFFSET[0]:.1f} {BOND_OFFSET[1]:.1f}}}")

# ---------------------------------------------------------------- ring rules (um)
@dataclass(frozen=True)
class Pad:
    inst: str
    master: str
    row: str
    centre: float                    # along the row, die coordinates (um)
    signals: dict = field(default_factory=dict)   # signal pin -> net
    bond_net: str = ""               # the net of the bond pad (its label)


# Each row: its kit pad first, then its share of our cells (lv on north and east, hv on south and
# west), in registry order.
# Instance names follow the ORFS ihp-sg13g2 convention that the platform's place_bondpad pattern
# relies on (sg13g2_IOPad*, instance names): the kit's pads sg13g2_IOPad_<role>, ours <cell>_pad.
KIT_PADS = {
    "IO_NORTH": ("sg13g2_IOPad_in", "sg13g2_IOPadIn", {"pad": "in_pad", "p2c": "in_p2c"}, "in_pad"),
    "IO_EAST": ("sg13g2_IOPad_vss", "sg13g2_IOPadVss", {}, "VSS"),
    "IO_SOUTH": ("sg13g2_IOPad_out", "sg13g2_IOPadOut4mA", {"pad": "out_pad", "c2p": "out_c2p"}, "out_pad"),
    "IO_WEST": ("sg13g2_IOPad_iovss", "sg13g2_IOPadIOVss", {}, "IOVSS"),
}
CLASS_ROWS = {"lv": ("IO_NORTH", "IO_EAST"), "hv": ("IO_SOUTH", "IO_WEST")}
OURS = tuple(registry.CELLS)


def _our_rows() -> dict[str, list[str]]:
    rows: dict[str, list[str]] = {r: [] for r in KIT_PADS}
    for vclass, (first, second) in CLASS_ROWS.items():
        mine = [c for c in OURS if registry.cell(c).vclass == vclass]
        half = (len(mine) + 1) // 2
        rows[first] += mine[:half]
        rows[second] += mine[half:]
    return rows


BONDPAD = 70.0                      # ORFS IO_BONDPAD_SIZE
SEALRING_GAP = 70.0                 # ORFS IO_SEALRING_OFFSET (room for a seal ring; none drawn)
IO_OFFSET = BONDPAD + SEALRING_GAP  # die edge -> outer edge of the pad cells (ORFS pad.tcl)
IO_LENGTH = 180.0                   # pad cell height = corner size
ROW_START = IO_OFFSET + IO_LENGTH   # 320 um: where every row starts (die coordinates)
# Pads at PAD_PITCH centre to centre, the first FIRST_OFFSET into its row: the widest cell (150 um)
# leaves 20 um of filler to its neighbour, and the bond pads (70 um) 100 um of space between them.
PAD_PITCH = 170.0
FIRST_OFFSET = 95.0
SLOTS = max(len(v) for v in _our_rows().values()) + 1           # pads on the fullest row
ROW = 2 * FIRST_OFFSET + (SLOTS - 1) * PAD_PITCH               # length of each IO row between the corners
DIE = 2 * ROW_START + ROW
IO_FILL = ["sg13g2_Filler10000", "sg13g2_Filler4000", "sg13g2_Filler2000",
           "sg13g2_Filler1000", "sg13g2_Filler400", "sg13g2_Filler200"]


def _pads() -> tuple[Pad, ...]:
    out = []
    for row, names in _our_rows().items():
        inst, master, signals, bond = KIT_PADS[row]
        out.append(Pad(inst, master, row, ROW_START + FIRST_OFFSET, signals, bond))
        for k, cell in enumerate(names, 1):
            rail = RAIL_PINS[voltage_class(registry.cell(cell).vclass)["rail"]]
            out.append(Pad(f"{cell}_pad", cell, row,
                           ROW_START + FIRST_OFFSET + k * PAD_PITCH, {}, rail))
    return tuple(out)


PADS = _pads()
# The reference ring (--reference): the same ring with the kit's own power pads, to tell the kit's
# own DRC/LVS findings from ours.
KIT_POWER_OF_CLASS = {"lv": "sg13g2_IOPadVdd", "hv": "sg13g2_IOPadIOVdd"}
KIT_POWER = {c: KIT_POWER_OF_CLASS[registry.cell(c).vclass] for c in OURS}


def ring_pads(reference: bool = False) -> tuple[Pad, ...]:
    if not reference:
        return PADS
    def inst(p: Pad) -> str:          # a kit power pad in our cell's place: named as the kit's pads are
        return "sg13g2_IOPad_" + p.master.removeprefix("fidrail_clamp_") if p.master in KIT_POWER else p.inst
    return tuple(Pad(inst(p), KIT_POWER.get(p.master, p.master), p.row, p.centre, p.signals, p.bond_net)
                 for p in PADS)


def rules_text() -> str:
    return (f"die {DIE:.0f} x {DIE:.0f} um; IO offset {IO_OFFSET:.0f} um (bond pad {BONDPAD:.0f} + seal-ring gap "
            f"{SEALRING_GAP:.0f}); corners {IO_LENGTH:.0f} um; rows {ROW:.0f} um with up to {SLOTS} pads at a "
            f"pitch of {PAD_PITCH:.0f} um, the first centred {FIRST_OFFSET:.0f} um into its row; "
            f"bond pads {BONDPAD:.0f} x {BONDPAD:.0f} outside each pad at the platform's stock offset "
            f"({BOND_OFFSET[0]:g}, {BOND_OFFSET[1]:g}) um: `{BOND_LINE}`")


def log(msg: str) -> None:
    print(f"[padring {time.strftime('%H:%M:%S')}] {msg}", flush=True)


# ---------------------------------------------------------------- inputs
def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise FidrailError("FLOW_HOME is not set: export FLOW_HOME=/opt/orfs/flow (the ORFS flow folder)")
    plat = Path(fh) / "platforms" / "ihp-sg13g2"
    if not plat.is_dir():
        raise FidrailError(f"no platforms/ihp-sg13g2 under FLOW_HOME={fh}")
    return plat


def platform_file(*parts: str) -> Path:
    p = flow_home().joinpath(*parts)
    if not p.is_file():
        raise FidrailError(f"ORFS platform file missing: {p}")
    return p


def inputs() -> dict:
    """Every file the ring reads (the kit's, the ORFS platform's, our cells' LEF and Liberty views),
    each checked to exist: a missing one is a one-line error before the run folder is made."""
    io_lib = kit.kit_path("libs.ref", "sg13g2_io", "lib", "sg13g2_io_dummy.lib")
    inp = {
        "tech_lef": platform_file("lef", "sg13g2_tech.lef"),
        "std_lef": kit.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"),
        "io_lef": kit.io_lef(),
        "bond_lef": platform_file("lef", f"{BOND_MASTER}.lef"),
        "bond_gds": platform_file("gds", f"{BOND_MASTER}.gds"),
        "io_lib": io_lib,
        "io_cdl": kit.kit_path("libs.ref", "sg13g2_io", "cdl", "sg13g2_io.cdl"),
        "our_lef": {c: kit.REPO / "library" / c / f"{c}.lef" for c in OURS},
        "our_lib": {c: kit.REPO / "library" / c / f"{c}.lib" for c in OURS},
    }
    for what in ("our_lef", "our_lib"):
        for c, p in inp[what].items():
            if not p.is_file():
                raise FidrailError(f"no {'LEF' if what == 'our_lef' else 'Liberty'} view of {c} at "
                                   f"{kit.display_path(p)}: run `python3 -m fidrail.flow views --cells {c}` first")
    return inp


def build_cells(out_dir: Path) -> dict[str, Path]:
    """Our cells' GDS, built fresh into out_dir (not the shared build/cells)."""
    return {c: registry.cell(c).build(out_dir=out_dir / c) for c in OURS}


# ---------------------------------------------------------------- OpenROAD
# Hang guard of the ring placement: pads and fillers only, no routing, 0.2 s here. Firing it is an
# error (kit.run raises).
OPENROAD_TIMEOUT = 600


def _tcl_list(items) -> str:
    return "[list " + " ".join("{" + str(i) + "}" for i in items) + "]"


def place(run_dir: Path, inp: dict, pads_: tuple[Pad, ...] = PADS) -> Path:
    """Write the netlist and config.tcl, run OpenROAD, return the DEF."""
    sizes = {}
    for lef in [inp["io_lef"], *inp["our_lef"].values()]:
        for name, m in read_lef(lef).macros.items():
            sizes[name] = m.size
    vlines = [f"module {TOP} ();"]
    nets = sorted({n for p in pads_ for n in p.signals.values()})
    vlines.append(f"  wire {', '.join(nets)};")
    pads = []
    for p in pads_:
        conns = ", ".join(f".{pin}({net})" for pin, net in p.signals.items())
        vlines.append(f"  {p.master} {p.inst} ({conns});")
        w = sizes[p.master][0]
        pads.append(f"{p.inst} {p.row} {p.centre - w / 2:.3f}")
    vlines.append("endmodule")
    verilog = run_dir / f"{TOP}.v"
    verilog.write_text("\n".join(vlines) + "\n")
    lefs = [inp["tech_lef"], inp["std_lef"], inp["io_lef"], inp["bond_lef"], *inp["our_lef"].values()]
    libs = [inp["io_lib"], *inp["our_lib"].values()]
    for f in lefs + libs:
        if not Path(f).is_file():
            raise FidrailError(f"missing {f}: run python3 -m fidrail.flow views")
    core_lo, core_hi = ROW_START + 20, DIE - ROW_START - 20
    deff = run_dir / f"{TOP}.def"
    cfg = [
        f"set TOP {TOP}",
        f"set LEFS {_tcl_list(lefs)}",
        f"set LIBS {_tcl_list(libs)}",
        f"set VERILOG {{{verilog}}}",
        f"set DIE_AREA {{0 0 {DIE:.3f} {DIE:.3f}}}",
        f"set CORE_AREA {{{core_lo:.3f} {core_lo:.3f} {core_hi:.3f} {core_hi:.3f}}}",
        f"set IO_OFFSET {IO_OFFSET:.3f}",
        f"set PADS {_tcl_list(pads)}",
        f"set IO_FILL {{{' '.join(IO_FILL)}}}",
        f"set DEF {{{deff}}}",
    ]
    (run_dir / "config.tcl").write_text("\n".join(cfg) + "\n")
    if deff.exists():
        deff.unlink()
    proc = kit.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                   cwd=run_dir, log=run_dir / "openroad.log", timeout=OPENROAD_TIMEOUT)
    err = next((ln.strip() for ln in proc.stdout.splitlines() if re.match(r"\[ERROR", ln) or ln.startswith("Error")), None)
    if proc.returncode != 0 or err or not deff.is_file():
        raise FidrailError(f"OpenROAD ring placement failed ({err or f'exit {proc.returncode}'}); "
                           f"see {run_dir / 'openroad.log'}")
    return deff


# ---------------------------------------------------------------- DEF -> GDS
# DEF orientation -> KLayout rotation/mirror code (OpenDB: FN = MY, FS = MX, FW = MX R90, FE = MY R90).
ORIENT = {"N": db.Trans.R0, "W": db.Trans.R90, "S": db.Trans.R180, "E": db.Trans.R270,
          "FN": db.Trans.M90, "FS": db.Trans.M0, "FW": db.Trans.M45, "FE": db.Trans.M135}


@dataclass
class Component:
    name: str
    master: str
    x: int          # DEF location (lower left of the placed cell's box), DEF units
    y: int
    orient: str


def read_def(path: Path) -> tuple[int, tuple[int, int, int, int], list[Component]]:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise FidrailError(f"cannot read DEF {path}: {getattr(exc, 'strerror', None) or exc}") from None
    m = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    units = int(m.group(1)) if m else 1000
    d = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    if not d:
        raise FidrailError(f"{path}: no DIEAREA")
    sec = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not sec:
        raise FidrailError(f"{path}: no COMPONENTS section")
    comps = []
    for stmt in sec.group(2).split(";"):
        s = stmt.split()
        if not s:
            continue
        pm = re.search(r"\+\s+(?:FIXED|PLACED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", stmt)
        if s[0] != "-" or len(s) < 3 or not pm:
            raise FidrailError(f"{path}: unplaced or unreadable component: {' '.join(s)[:80]}")
        comps.append(Component(s[1], s[2], int(pm.group(1)), int(pm.group(2)), pm.group(3)))
    # A component lost from the section (a cut file, two statements run together) would be a ring
    # with a pad less that reads as a whole one: the count the DEF states must be met.
    if len(comps) != int(sec.group(1)):
        raise FidrailError(f"{path}: COMPONENTS {sec.group(1)} stated, {len(comps)} read")
    return units, tuple(int(v) for v in d.groups()), comps


def write_gds(deff: Path, inp: dict, our_gds: dict[str, Path], out: Path,
              pads_: tuple[Pad, ...] = PADS) -> tuple[Path, list[Component]]:
    units, die, comps = read_def(deff)
    ly = db.Layout()
    ly.dbu = 0.001
    scale = 1.0 / (units * ly.dbu)         # DEF units -> layout dbu
    opts = db.LoadLayoutOptions()
    opts.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    for src in [kit.io_gds(), inp["bond_gds"], *our_gds.values()]:
        try:
            ly.read(str(src), opts)
        except RuntimeError as exc:
            raise FidrailError(f"cannot read {src}: {str(exc).splitlines()[0]}") from None
    sizes = {}
    for lef in [inp["io_lef"], inp["bond_lef"], *inp["our_lef"].values()]:
        for name, m in read_lef(lef).macros.items():
            sizes[name] = m.size
    if ly.has_cell(TOP):
        raise FidrailError(f"a GDS read for the ring already has a cell {TOP}")
    top = ly.create_cell(TOP)
    for c in comps:
        cell = ly.cell(c.master)
        if cell is None or c.master not in sizes:
            raise FidrailError(f"DEF component {c.name}: no GDS cell / LEF macro {c.master}")
        if c.orient not in ORIENT:
            raise FidrailError(f"DEF component {c.name}: orientation {c.orient} not handled")
        w, h = (round(v / ly.dbu) for v in sizes[c.master])
        rot = db.Trans(ORIENT[c.orient], 0, 0)
        box = db.Box(0, 0, w, h).transformed(rot)
        x, y = round(c.x * scale), round(c.y * scale)
        t = db.Trans(ORIENT[c.orient], x - box.left, y - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), t))
    # Net names on the bond pads (text on TopMetal2's pin-text layer, what the kit's LVS reads).
    tli = ly.layer(*layers.text("TopMetal2"))
    bonds = {c.name: c for c in comps if c.master == BOND_MASTER}
    for p in pads_:
        b = bonds.get(f"IO_BOND_{p.inst}")
        if b is None:
            raise FidrailError(f"OpenROAD placed no bond pad for {p.inst}")
        cx = round(b.x * scale) + round(BONDPAD / ly.dbu) // 2
        cy = round(b.y * scale) + round(BONDPAD / ly.dbu) // 2
        top.shapes(tli).insert(db.Text(p.bond_net, db.Trans(cx, cy)))
    bli = ly.layer(*layers.DRAWING["prBoundary"])
    top.shapes(bli).insert(db.Box(*(round(v * scale) for v in die)))
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.select_cell(top.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), save)
    return out, comps


# ---------------------------------------------------------------- CDL
def subckt_pins(*cdls: Path) -> dict[str, list[str]]:
    pins = {}
    for cdl in cdls:
        text = re.sub(r"\n\+", " ", Path(cdl).read_text())
        for m in re.finditer(r"^\.subckt\s+(\S+)\s*(.*)$", text, re.I | re.M):
            pins[m.group(1)] = [t for t in m.group(2).split() if "=" not in t]
    return pins


def kit_cdl_for_lvs(src: Path, out: Path) -> tuple[Path, int]:
    """The kit's sg13g2_io.cdl with `$[res_rppd]` renamed rppd (see the module docstring)."""
    text = Path(src).read_text()
    fixed, n = re.subn(r"\$\[res_rppd\]", "rppd", text)
    out.write_text(f"* Generated at run time from {src}: only $[res_rppd] -> rppd ({n} resistors), so that\n"
                   f"* the kit's KLayout LVS reader can read it.  Not a kit file of the repo.\n" + fixed)
    return out, n


def write_cdl(comps: list[Component], kit_cdl: Path, out: Path, pads_: tuple[Pad, ...] = PADS) -> Path:
    ours = [registry.cell(c).cdl for c in OURS]
    pins = subckt_pins(kit_cdl, *ours)
    signals = {p.inst: p.signals for p in pads_}
    ports = [p.bond_net for p in pads_]
    lines = [f"* {TOP}: the pad ring, written by fidrail.verification.padring from the placed DEF.",
             "* The substrate is one net across the chip: global, so every subckt that uses it gets it as",
             "* a pin, as the deep-mode layout extraction gives every cell a substrate pin.",
             ".GLOBAL sub!",
             f'.include "{kit_cdl}"', *(f'.include "{c}"' for c in ours), "",
             f".SUBCKT {TOP} {' '.join(ports)}"]
    for c in sorted(comps, key=lambda c: c.name):
        if c.master == BOND_MASTER:
            continue                       # metal only: no device
        if c.master not in pins:
            raise FidrailError(f"no subckt {c.master} in {kit_cdl} or our CDLs")
        nets = []
        for pin in pins[c.master]:
            net = RAIL_PINS.get(pin.lower()) or signals.get(c.name, {}).get(pin)
            if net is None:
                raise FidrailError(f"{c.name} ({c.master}): pin {pin} has no net in the ring")
            nets.append(net)
        lines.append(f"X{c.name} {' '.join(nets)} {c.master}")
    lines += [".ENDS", ""]
    out.write_text("\n".join(lines))
    return out


# ---------------------------------------------------------------- DRC findings by cell
@dataclass(frozen=True)
class Finding:
    rule: str
    owners: frozenset          # masters of the top-level instances the marker touches
    severity: float            # space rules: the measured space (um, smaller is worse);
    box: tuple                 # other rules: the marker depth across the pad edge (um, larger is worse)
    space: bool


def _top_transforms(ly: db.Layout, top: db.Cell) -> dict[int, list[db.DCplxTrans]]:
    """Every cell's placements in the top cell's coordinates (um)."""
    out: dict[int, list[db.DCplxTrans]] = {top.cell_index(): [db.DCplxTrans()]}
    stack = [(top, db.DCplxTrans())]
    while stack:
        cell, t = stack.pop()
        for inst in cell.each_inst():
            for ta in ([inst.dcplx_trans] if inst.size() == 1 else
                       [inst.dcplx_trans * db.DCplxTrans(a * inst.da + b * inst.db)
                        for a in range(inst.na) for b in range(inst.nb)]):
                tt = t * ta
                out.setdefault(inst.cell_index, []).append(tt)
                stack.append((ly.cell(inst.cell_index), tt))
    return out


def drc_findings(gds: Path, lyrdb: Path, top_alias: str | None = None) -> list[Finding]:
    """Each DRC marker, flattened to the top, with the ring instances it touches.
    `lyrdb` may come from a run over a batch holding the ring alone (drc.write_batch, drc.check_batch;
    the test session puts the ring in a batch of its own): its top is then named `top_alias` there,
    and a marker in a context variant of a cell ("cell$2") belongs to that cell.  Every marker of the
    report is the ring's: one in a cell that neither the cell's name nor its variant's base name finds
    in the ring (another layout's, the batch's top cell, a garbled report), one in a cell placed
    nowhere under the ring's top, and one that carries no geometry are each an error
    (kit.FidrailError naming the marker), never a marker left out of the findings."""
    import klayout.rdb as rdb
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    if top is None:
        raise FidrailError(f"{gds}: no cell {TOP}")
    places = [(ly.cell(i.cell_index).name, i.dbbox()) for i in top.each_inst()]
    where = _top_transforms(ly, top)
    rep = rdb.ReportDatabase("")
    rep.load(str(lyrdb))
    mid_lo, mid_hi = ROW_START, DIE - ROW_START
    out = []
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        cname = rep.cell_by_id(item.cell_id()).name()
        if top_alias and cname.split("$")[0] == top_alias:
            cname = TOP
        cell = ly.cell(cname) or ly.cell(cname.rsplit("$", 1)[0])
        if cell is None:
            raise FidrailError(f"{lyrdb}: a {rule} marker in cell {cname}, which the ring {gds} does not hold "
                               f"(nor a cell of its base name {cname.rsplit('$', 1)[0]}): it cannot be placed "
                               f"in the ring")
        trans = where.get(cell.cell_index(), [])
        if not trans:
            raise FidrailError(f"{lyrdb}: a {rule} marker in cell {cell.name}, which is placed nowhere under "
                               f"{TOP} in {gds}: it cannot be placed in the ring")
        for t in trans:
            box, space = db.DBox(), None
            for v in item.each_value():
                if v.is_edge_pair():
                    ep = v.edge_pair().transformed(t)
                    box += ep.bbox()
                    space = ep.distance() if space is None else min(space, ep.distance())
                elif v.is_polygon():
                    box += v.polygon().transformed(t).bbox()
                elif v.is_box():
                    box += v.box().transformed(t)
                elif v.is_edge():
                    box += v.edge().transformed(t).bbox()
                elif v.is_path():
                    box += v.path().transformed(t).bbox()
            if box.empty():
                raise FidrailError(f"{lyrdb}: a {rule} marker in cell {cell.name} carries no geometry (an empty "
                                   f"box): it cannot be placed in the ring")
            c = box.center()
            # depth across the pad edge: the north/south rows run along x, east/west along y
            across = box.height() if (c.y < mid_lo or c.y > mid_hi) else box.width()
            owners = frozenset(n for n, b in places if b.enlarged(0.001, 0.001).overlaps(box)
                               or b.enlarged(0.001, 0.001).touches(box))
            out.append(Finding(rule, owners, space if space is not None else across,
                               (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)),
                               space is not None))
    return out


def drc_problems_of_ours(findings: list[Finding]) -> list[str]:
    """Markers touching a Fidrail cell that the kit's own pad cells in the same ring do not match:
    a rule the kit pads do not break, or a worse value than the kit pads' worst on that rule."""
    kit_worst: dict[str, float] = {}
    for f in findings:
        if any(o.startswith("sg13g2_IOPad") for o in f.owners) and not (f.owners & set(OURS)):
            w = kit_worst.get(f.rule)
            kit_worst[f.rule] = f.severity if w is None else (min(w, f.severity) if f.space else max(w, f.severity))
    problems = []
    for f in findings:
        ours = sorted(f.owners & set(OURS))
        if not ours:
            continue
        w = kit_worst.get(f.rule)
        if w is None:
            problems.append(f"{f.rule} at {f.box} in {'/'.join(ours)}: the kit's pads in the ring do not break it")
        elif (f.space and f.severity < w - 1e-6) or (not f.space and f.severity > w + 1e-6):
            what = "space" if f.space else "depth"
            problems.append(f"{f.rule} at {f.box} in {'/'.join(ours)}: {what} {f.severity:.3f} um, "
                            f"worse than the kit's pads' {w:.3f} um")
    return problems


# ---------------------------------------------------------------- LVS (deep mode)
@dataclass
class PadringLvs:
    match: bool
    seconds: float
    log: Path
    summary: str
    circuits: dict[str, str]            # layout circuit (or schematic) name -> xref status
    # extracted layout, top level: our cell instances' named pins -> the top net they sit on
    ours_nets: list[tuple[str, dict[str, str]]] = field(default_factory=list)
    top_pins: list[str] = field(default_factory=list)     # the top circuit's pins (labelled nets)

    def failing(self) -> dict[str, str]:
        return {k: v for k, v in self.circuits.items() if v != "Match"}


def net_problems(lvs: PadringLvs, pads_: tuple[Pad, ...] = PADS) -> list[str]:
    """The ring's nets on the extracted layout, net by net: the top's pins are the labelled
    bond-pad nets, each once (a short merges two labels into one net, 'VDD,VSS'; a lost label
    loses a pin); every Fidrail cell of the ring is found once, its class's rail and ground
    among its pins, and each pin it has sits on the ring net of its name (vdd on VDD, ...)."""
    problems = []
    want = sorted({p.bond_net for p in pads_})
    got = list(lvs.top_pins)
    for net in want:
        if net not in got:
            problems.append(f"top: no pin on the bond-pad net {net}")
    for net in sorted(set(got)):
        if net not in want:
            problems.append(f"top: pin {net} is not a bond-pad net of the ring")
        elif got.count(net) > 1:
            problems.append(f"top: {got.count(net)} pins on the bond-pad net {net}")
    ours = [p.master for p in pads_ if p.master in OURS]
    found = [cell for cell, _ in lvs.ours_nets]
    for cell in ours:
        if found.count(cell) != 1:
            problems.append(f"{cell}: found {found.count(cell)} times in the extracted ring, not once")
    for cell, pins in lvs.ours_nets:
        if cell not in ours:
            problems.append(f"{cell}: extracted, but the ring places none")
            continue
        klass = voltage_class(registry.cell(cell).vclass)
        for pin in sorted({klass["rail"], klass["ground"]} - set(pins)):
            problems.append(f"{cell}: its {pin} pin is on no net of the ring")
        for pin, net in sorted(pins.items()):
            ring_net = RAIL_PINS.get(pin)
            if ring_net is None:
                problems.append(f"{cell}: pin {pin} (net {net or '(unnamed)'}) is not a rail pin")
            elif net != ring_net:
                problems.append(f"{cell}: pin {pin} is on net {net or '(unnamed)'}, not {ring_net}")
    return problems


def run_lvs_deep(gds: Path, cdl: Path, top: str, run_dir: Path) -> PadringLvs:
    """The kit's run_lvs.py as fidrail.verification.lvs runs it, plus --run_mode=deep, and the
    per-circuit status read from the .lvsdb cross-reference."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.iterdir():
        if old.is_file():
            old.unlink()
    t0 = time.time()
    cmd = kit.lvs_cmd(Path(gds).resolve(), Path(cdl).resolve(), top, run_dir.resolve()) + ["--run_mode=deep"]
    proc = kit.run(cmd, cwd=run_dir, log=run_dir / "lvs.log", timeout=LVS_TIMEOUT)
    seconds = time.time() - t0
    # the verdict as every kit LVS run is read (exit code, both statements, Outcome row, .lvsdb):
    # a run that gave none is NoVerdict, never a mismatch
    run = lvs_read_run(run_dir, top, proc.returncode, proc.stdout)
    res = PadringLvs(run.kit_match, seconds, run_dir / "lvs.log", run.outcome, dict(run.xref))
    lvs = run.db
    top_c = lvs.netlist().circuit_by_name(top)
    if top_c is not None:
        res.top_pins = sorted(top_c.net_for_pin(p.id()).name or "?" for p in top_c.each_pin())
        for sc in top_c.each_subcircuit():
            ref = sc.circuit_ref()
            if ref.name in OURS:
                nets = {}
                for pin in ref.each_pin():
                    n = sc.net_for_pin(pin.id())
                    if pin.name():
                        nets[pin.name()] = n.name if n is not None else ""
                res.ours_nets.append((ref.name, nets))
    return res


# ---------------------------------------------------------------- evidence on the kit's own cells
KIT_RING_CELLS = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadVss", "sg13g2_IOPadIOVss",
                  "sg13g2_IOPadVdd", "sg13g2_IOPadIOVdd", "sg13g2_Corner", "sg13g2_Filler200",
                  "sg13g2_Filler2000", "sg13g2_Filler4000", "sg13g2_Filler10000")


def kit_evidence(run_dir: Path | None = None, say=log) -> dict[str, str]:
    """The kit's LVS on the kit's IO cells alone (kit GDS against the kit CDL, flat mode as the
    kit runs it): first the CDL as shipped, then the copy with rppd."""
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir or kit.BUILD / "padring_kit_evidence").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    src = kit.kit_path("libs.ref", "sg13g2_io", "cdl", "sg13g2_io.cdl")
    out = {}
    try:
        r = run_lvs(kit.io_gds(), src, "sg13g2_IOPadVdd", run_dir / "as_shipped")
        out["as shipped (sg13g2_IOPadVdd)"] = "match" if r.match else "MISMATCH"
    except NoVerdict as exc:      # (not a hung run: that fails the whole evidence)
        out["as shipped (sg13g2_IOPadVdd)"] = f"unreadable: {exc}"
    say(f"kit CDL as shipped: {out['as shipped (sg13g2_IOPadVdd)']}")
    cdl, _ = kit_cdl_for_lvs(src, run_dir / "sg13g2_io_lvs.cdl")

    def one(cell):
        try:
            r = run_lvs(kit.io_gds(), cdl, cell, run_dir / cell)
            return cell, "match" if r.match else "MISMATCH"
        except NoVerdict as exc:
            return cell, f"no verdict: {exc}"

    with ThreadPoolExecutor(max_workers=min(4, kit.cores())) as pool:
        for cell, verdict in pool.map(one, KIT_RING_CELLS):
            out[cell] = verdict
            say(f"kit cell {cell} alone, kit LVS vs kit CDL (rppd copy): {verdict}")
    return out


# ---------------------------------------------------------------- guard bands
def sizes_of(inp: dict) -> dict[str, tuple[float, float]]:
    """master -> (w, h) um of every cell the ring may place (the kit's IO LEF, the bond pad's, ours)."""
    sizes = {}
    for lef in [inp["io_lef"], inp["bond_lef"], *inp["our_lef"].values()]:
        for name, m in read_lef(lef).macros.items():
            sizes[name] = m.size
    return sizes


def band_nets(gds: Path, deff: Path, inp: dict | None = None, cores: int = 1) -> ring_nets.RingNets:
    """The ring's floating guard-band nets (fidrail.verification.ring_nets), its instances named
    from the DEF it was drawn from."""
    inp = inp or inputs()
    units, _, comps = read_def(deff)
    scale = 1000.0 / units                 # DEF units -> dbu (0.001 um, write_gds)
    names = {(round(c.x * scale), round(c.y * scale)): c.name for c in comps}
    return ring_nets.measure(gds, sizes_of(inp), TOP, names=names, cores=cores)


def say_bands(what: str, nets: ring_nets.RingNets, say=log, listed: bool = True) -> None:
    say(f"guard bands, {what}: {nets.summary()} ({nets.seconds:.0f} s)")
    if listed:
        for f in nets.floating:
            say(f"  floating: {f.text()}")


# ---------------------------------------------------------------- driver
@dataclass
class PadringResult:
    gds: Path
    cdl: Path
    components: list[Component]
    seconds: dict[str, float]
    drc: DrcResult | None = None
    lvs: PadringLvs | None = None
    deff: Path | None = None
    bands: ring_nets.RingNets | None = None        # the floating guard-band nets
    run_dir: Path | None = None


def _drc(res: PadringResult, cores: int, say=log, what: str = "") -> PadringResult:
    res.drc = run_drc(res.gds, TOP, res.run_dir / "drc", cores=cores)
    res.seconds["drc"] = res.drc.seconds
    rules = ", ".join(f"{k} {v}" for k, v in sorted(res.drc.by_rule.items())) or "none"
    say(f"DRC{what}: {res.drc.markers} markers in {res.drc.seconds:.0f} s on {cores} core(s) ({rules})")
    return res


def _lvs(res: PadringResult, say=log) -> PadringResult:
    res.lvs = run_lvs_deep(res.gds, res.cdl, TOP, res.run_dir / "lvs")
    res.seconds["lvs"] = res.lvs.seconds
    say(f"LVS: {'match' if res.lvs.match else 'MISMATCH'} in {res.lvs.seconds:.0f} s ({res.lvs.summary})")
    for name, st in sorted(res.lvs.circuits.items()):
        if name in OURS or name == TOP or st != "Match":
            say(f"LVS circuit {name}: {st}")
    if not res.lvs.match:
        say(f"LVS report: {res.lvs.log.parent}")
    return res


def run(run_dir: Path | None = None, cores: int = 2, drc: bool = True, lvs: bool = True,
        reference: bool = False, say=log, our_gds: dict[str, Path] | None = None,
        bands: bool = True) -> PadringResult:
    """Build the ring (with our clamps, or with the kit's own power pads if `reference`) and
    check it: its floating guard-band nets (`bands`), the kit's DRC, the kit's LVS.  Outputs under
    run_dir (default build/padring, or build/padring_reference).  `our_gds`: cell -> GDS of our
    cells already built (e.g. by a test session); built here if None."""
    run_dir = Path(run_dir or kit.BUILD / ("padring_reference" if reference else "padring")).resolve()
    inp = inputs()          # every input before the run folder is made
    run_dir.mkdir(parents=True, exist_ok=True)
    pads = ring_pads(reference)
    secs = {}
    if reference:
        our_gds = {}
        say("reference ring: the kit's sg13g2_IOPadVdd / sg13g2_IOPadIOVdd in place of the Fidrail clamps")
    elif our_gds is None:
        t0 = time.time()
        our_gds = build_cells(run_dir / "cells")
        secs["cells"] = time.time() - t0
        say(f"built {', '.join(OURS)} in {secs['cells']:.1f} s")
    elif missing := [c for c in OURS if c not in our_gds]:
        raise FidrailError(f"no GDS given for {', '.join(missing)}")
    t0 = time.time()
    deff = place(run_dir, inp, pads)
    secs["openroad"] = time.time() - t0
    say(f"OpenROAD placed the ring in {secs['openroad']:.1f} s -> {deff}")
    t0 = time.time()
    gds, comps = write_gds(deff, inp, our_gds, run_dir / f"{TOP}.gds", pads)
    kit_cdl, n = kit_cdl_for_lvs(inp["io_cdl"], run_dir / "sg13g2_io_lvs.cdl")
    cdl = write_cdl(comps, kit_cdl, run_dir / f"{TOP}.cdl", pads)
    secs["gds"] = time.time() - t0
    say(f"wrote {gds} ({len(comps)} instances) and {cdl}; kit CDL: {n} $[res_rppd] renamed rppd")
    res = PadringResult(gds, cdl, comps, secs, deff=deff, run_dir=run_dir)
    if bands:
        res.bands = band_nets(gds, deff, inp, cores)
        secs["bands"] = res.bands.seconds
        say_bands("kit-only ring" if reference else "Fidrail ring", res.bands, say)
    if drc:
        _drc(res, cores, say)
    if lvs:
        _lvs(res, say)
    return res


def new_drc_rules(ours: DrcResult, kit_only: DrcResult) -> dict[str, int]:
    """The DRC rules with markers in the Fidrail ring and none in the kit-only ring (rule -> markers)."""
    return {r: n for r, n in sorted(ours.by_rule.items()) if n and not kit_only.by_rule.get(r)}


def run_both(run_dir: Path | None = None, cores: int = 2, drc: bool = True, lvs: bool = True,
             say=log) -> tuple[PadringResult, PadringResult]:
    """The Fidrail ring (run_dir, default build/padring) and the kit-only ring (run_dir/reference:
    the kit's power pads in place of ours, the same script), each counted for floating guard-band
    nets; both rings' kit DRC at once, the cores shared; the Fidrail ring's LVS."""
    run_dir = Path(run_dir or kit.BUILD / "padring").resolve()
    ours = run(run_dir, cores, drc=False, lvs=False, say=say)
    ref = run(run_dir / "reference", cores, drc=False, lvs=False, reference=True, say=say)
    if drc:
        from concurrent.futures import ThreadPoolExecutor
        split = {"ours": max(1, (cores + 1) // 2), "ref": max(1, cores // 2)}
        say(f"kit DRC of both rings at once: {split['ours']} + {split['ref']} core(s)")
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(_drc, ours, split["ours"], say, " (Fidrail ring)"),
                    pool.submit(_drc, ref, split["ref"], say, " (kit-only ring)")]
            for j in jobs:
                j.result()
    if lvs:
        _lvs(ours, say)
    return ours, ref


def main(argv=None) -> int:
    """Exit code (every entry point's, README.md) 0: the ring built, no floating guard-band net, its
    DRC and LVS clean (with --kit-evidence: the evidence written); 1: a floating guard-band net, a
    DRC rule of the Fidrail ring that the kit-only ring does not show, a DRC marker or an LVS
    fault; 2: could not run -- bad input, no kit, a missing tool, a tool that failed, a guard-band
    count that cannot run (one line on stderr)."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.verification.padring",
                                 description="Fidrail pad-ring test chip: OpenROAD ring, floating guard-band "
                                             "nets, kit DRC and LVS, beside the same ring of kit pads only")
    ap.add_argument("--run-dir", type=Path, default=None,
                    help="output folder (default build/padring; the kit-only ring in its reference/)")
    ap.add_argument("--cores", type=int, default=min(4, kit.cores()),
                    help="cores of the run (the two rings' DRC share them)")
    ap.add_argument("--skip-drc", action="store_true")
    ap.add_argument("--skip-lvs", action="store_true")
    ap.add_argument("--reference", action="store_true",
                    help="only the ring with the kit's IOPadVdd/IOPadIOVdd instead of the Fidrail clamps")
    ap.add_argument("--kit-evidence", action="store_true",
                    help="instead: run the kit LVS on the kit's IO cells alone (kit GDS vs kit CDL)")
    args = ap.parse_args(argv)
    try:
        if args.cores < 1:
            raise FidrailError(f"--cores {args.cores}: give at least 1")
        # the kit and every tool the run starts, before the first: OpenROAD places the ring, Magic
        # and ngspice build our cells, the kit's DRC and LVS scripts run in kit.kit_python()
        kit.pdk_root()
        if args.kit_evidence:
            kit.kit_python()
            kit_evidence(args.run_dir)
            return 0
        kit.tool("openroad")
        if not args.reference:
            kit.tool("magic")
            kit.tool("ngspice")
        if not (args.skip_drc and args.skip_lvs):
            kit.kit_python()
        # FLOW_HOME, the kit's and our views' files: run() checks them (inputs()) before it makes
        # the run folder
        if args.run_dir is not None and args.run_dir.exists() and not args.run_dir.is_dir():
            raise FidrailError(f"--run-dir {args.run_dir} is a file, not a folder")
        log(f"ring rules: {rules_text()}")
        if args.reference:
            res = run(args.run_dir, args.cores, not args.skip_drc, not args.skip_lvs, True)
            ref = None
        else:
            res, ref = run_both(args.run_dir, args.cores, not args.skip_drc, not args.skip_lvs)
    except (FidrailError, OSError) as exc:
        return kit.cli_error(exc)
    faults = []
    if ref is not None:
        log(f"floating guard-band nets: Fidrail ring {res.bands.count}, kit-only ring {ref.bands.count}")
    if res.bands.count:
        faults.append(f"{res.bands.count} floating guard-band net(s)")
    if ref is not None and res.drc is not None:
        extra = new_drc_rules(res.drc, ref.drc)
        log("DRC rules of the Fidrail ring that the kit-only ring does not show: "
            + (", ".join(f"{r} ({n})" for r, n in extra.items()) or "none"))
        if extra:
            faults.append(f"{len(extra)} DRC rule(s) beyond the kit-only ring's")
    if res.drc is not None and not res.drc.clean:
        faults.append(f"DRC: {res.drc.markers} markers")
    if res.lvs is not None and not res.lvs.match:
        faults.append("LVS: mismatch")
    secs = dict(res.seconds)
    if ref is not None:
        secs.update({f"kit-only {k}": v for k, v in ref.seconds.items()})
    log("done: " + ", ".join(f"{k} {v:.0f} s" for k, v in secs.items()))
    log("result: " + ("; ".join(faults) if faults else "no floating guard-band net, DRC clean, LVS match"))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
