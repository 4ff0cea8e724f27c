"""Netlist adapter: a cell's CDL / SPICE netlist -> an ngspice-ready include file.

CDL (LVS) netlists name the kit devices as if they were primitives (`MN1 d g s b sg13_lv_nmos ...`,
`R1 a b rppd ...`), but in the kit's ngspice models they are subcircuits: such cards become X
instances. rppd has a third terminal (bn, the substrate) in the model: when the CDL gives only two,
bn is tied to the class's ground rail. Tap devices ptap1 / ntap1 (R or X cards with A= P=, for LVS
only) are dropped as devices; when they join two different nets (a rail and a bulk net such as
sub! or nw, as the schematics mark the guard rings) the two nets are tied with 1 mOhm, because
dropping the card would leave the bulk net floating; a second tap between the same two nodes adds
no tie, and a p-tap on the other domain's ground (the pad ring's guard band) none either.
Plain R / C cards with a value (parasitics of an extracted netlist) and X instances pass unchanged,
but for their names: every element name becomes a plain word (PlainNames). The decks save the clamp
fingers' currents by instance path (`save @n.xdut.<finger>.n<model>[ide]`) in ngspice's control
language, which expands `$<word>` as a variable; klayout-pex names its devices X$36, so
`save @n.xdut.x$36...` saved nothing ("no such variable"). The names are changed once, where the
bench netlist is written, rather than quoted in every deck: each path is used again in `let`
expressions, and every such use would need the same quoting. Nodes keep their names: the decks probe
only the ports and the gate / RC nodes, which extracted netlists get renamed to plain words.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from fidrail import kit

PORTS = ("iovdd", "iovss", "vdd", "vss")

# kit devices that are subcircuits in ngspice, by the card letter they appear under in CDL
RES_DEVICES = {"rppd", "rsil", "rhigh"}          # 2 terminals in CDL, 3 in the model (1 2 bn)
CAP_DEVICES = {"cap_cmim", "cap_rfcmim"}
DIODE_DEVICES = {"dantenna", "dpantenna"}
TAP_DEVICES = {"ptap1", "ntap1"}
RAILS = {"iovdd", "iovss", "vdd", "vss"}
KNOWN = RES_DEVICES | CAP_DEVICES | DIODE_DEVICES | TAP_DEVICES
# A name ngspice's control language reads as one word, unchanged (see the module doc).
PLAIN = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class PlainNames:
    """Element names made plain words: each character outside [A-Za-z0-9_] becomes '_', and a name that
    then equals another (ngspice compares names without case) gets a numbered suffix. `renamed` counts
    the names changed."""

    def __init__(self, taken: set[str]):
        self.taken = {n.lower() for n in taken}
        self.renamed = 0

    def __call__(self, name: str) -> str:
        if PLAIN.fullmatch(name):
            return name
        base = re.sub(r"[^A-Za-z0-9_]", "_", name)
        new, k = base, 1
        while new.lower() in self.taken:
            new, k = f"{base}_{k}", k + 1
        self.taken.add(new.lower())
        self.renamed += 1
        return new


def node_net(node: str) -> str:
    """Net of a netlist node: an extracted netlist splits a net into nodes, Magic's extresist as
    <net>.t<N> / <net>.n<N>, klayout-pex's R network as <net>.$<N>.<layer> / <net>.P<N>.<layer> (e.g.
    vss.$5683.Metal1, \\$6.P1.GatPoly). A rail piece kpex numbers iovss$2 (not connected to the rest
    inside the cell) is the rail: pex joins such pieces by name, as Magic does. A schematic node is
    its net."""
    net = re.sub(r"\.(?:[tn]\d+|(?:\$|P)\d+\.[A-Za-z][A-Za-z0-9]*)$", "", node)
    return re.sub(r"^(iovdd|iovss|vdd|vss)\$\d+$", r"\1", net, flags=re.I)


def is_clamp_finger(model: str, d: str, g: str, s: str, rail: str, ground: str) -> bool:
    """Whether a MOS card (model, drain, gate, source nodes) is a clamp NMOS finger: an NMOS with one
    channel terminal on the rail net and the other on the ground net and its gate on neither (the only
    such NMOS in every Fidrail topology; a MOS capacitor has both channel terminals on one net)."""
    rail, ground = rail.lower(), ground.lower()
    d, g, s = (node_net(n).lower() for n in (d, g, s))
    return model.lower().endswith("nmos") and {d, s} == {rail, ground} and g not in (rail, ground)


def clamp_fingers(text: str, cell: str, rail: str, ground: str) -> list[tuple[str, str]]:
    """The clamp NMOS fingers (is_clamp_finger) among the sg13_lv_nmos / sg13_hv_nmos cards of .SUBCKT
    `cell` in an adapted (ngspice-ready) netlist: (instance name, model) per finger."""
    out, inside = [], False
    for line in _logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "x":
            continue
        bare = [t for t in tok[1:] if "=" not in t]
        if len(bare) < 5 or not re.fullmatch(r"sg13_(lv|hv)_nmos", bare[4].lower()):
            continue
        if is_clamp_finger(bare[4], *bare[:3], rail, ground):
            out.append((tok[0].lower(), bare[4].lower()))
    return out


@dataclass
class Adapted:
    cell: str
    ports: list[str]                 # the .SUBCKT's port order
    text: str                        # ngspice-ready netlist
    converted: dict[str, int] = field(default_factory=dict)   # what the adapter changed


def _logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; keep comments as they are."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line)
    return out


def _model_of(tokens: list[str]) -> tuple[int, str] | None:
    """Index and lower-case name of the first bare (non key=value) token after the nodes."""
    # CDL's "$[model]" form
    for i, tok in enumerate(tokens):
        m = re.fullmatch(r"\$\[(\w+)\]", tok)
        if m:
            return i, m.group(1).lower()
    return None


def _split_params(tokens: list[str]) -> tuple[list[str], list[str]]:
    bare, params = [], []
    for tok in tokens:
        (params if "=" in tok else bare).append(tok)
    return bare, params


def adapt(path: Path, cell: str, ground: str) -> Adapted:
    """Read `path`, check it defines .SUBCKT `cell` with ports iovdd iovss vdd vss, convert it.

    `ground` is the port name the rppd substrate terminal is tied to (the class's ground rail).
    """
    path = Path(path)
    if not path.is_file():
        raise kit.FidrailError(f"netlist not found: {path}")
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise kit.FidrailError(f"cannot read netlist {path}: {exc}") from None

    lines = _logical_lines(text)
    header = None
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            header = tok
            break
    if header is None:
        raise kit.FidrailError(f"{path}: no '.SUBCKT {cell}' in the netlist (malformed or wrong cell)")
    ports = [t for t in header[2:] if "=" not in t]
    if sorted(p.lower() for p in ports) != sorted(PORTS):
        raise kit.FidrailError(f"{path}: .SUBCKT {cell} has ports {' '.join(ports)}; "
                               f"expected exactly {' '.join(PORTS)} (any order)")
    gnd = next(p for p in ports if p.lower() == ground.lower())

    out: list[str] = [f"* adapted for ngspice by fidrail.simulation.netlist from {path}"]
    count = {"mos": 0, "res": 0, "cap": 0, "diode": 0, "tap_tied": 0, "tap_other_ground": 0}
    tied: set[tuple[str, str]] = set()
    cards = [ln.strip() for ln in lines if ln.strip() and ln.strip()[0] not in "*.+"]
    plain = PlainNames({c.split()[0] for c in cards})
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            out.append(line)
            continue
        s = s.split(" $ ")[0].rstrip() if " $ " in s else s      # CDL trailing comments
        tok = s.split()
        head = tok[0].lower()
        if head == ".end":
            continue
        if head.startswith("."):
            out.append(s)
            continue
        name = plain(tok[0])
        dollar = _model_of(tok)
        rest = [t for t in tok[1:] if t != "/" and not t.startswith("$")]   # CDL "X a b / sub"
        bare, params = _split_params(rest)
        ptxt = (" " + " ".join(params)) if params else ""
        letter = head[0]
        if letter == "m":
            # M name d g s b model params  ->  X name d g s b model params
            if len(bare) < 5:
                raise kit.FidrailError(f"{path}: MOS card needs 4 nodes and a model: {s}")
            out.append(f"X{name} {' '.join(bare[:5])}{ptxt}")
            count["mos"] += 1
            continue
        if letter in "rcdx":
            if dollar:
                model, nodes = dollar[1], bare
            else:
                idx = next((i for i, t in enumerate(bare) if i >= 2 and t.lower() in KNOWN), None)
                if letter == "x" and idx is None and bare:
                    idx = len(bare) - 1
                model = bare[idx].lower() if idx is not None else ""
                nodes = bare[:idx] if idx is not None else bare
            if model in TAP_DEVICES:
                # LVS-only tap: the substrate / well net it marks IS its rail electrically.
                # Dropping the card would leave that bulk net floating, so it becomes a tie.
                if len(nodes) < 2:
                    raise kit.FidrailError(f"{path}: tap card needs 2 nodes: {s}")
                net = node_net(nodes[0])
                if model == "ptap1" and net.lower() in RAILS and net.lower() != gnd.lower():
                    # the pad ring's guard band on the other domain's ground (fidrail.layout.bands:
                    # an lv cell carries an iovss p-tap line, an hv cell a vss one): a tie would join
                    # that ground to this cell's substrate node, which the benches never drive
                    out.append(f"* LVS-only tap {model} of another domain's ground left out: {s}")
                    count["tap_other_ground"] += 1
                    continue
                if (nodes[0], nodes[1]) in tied:
                    # a second tap between the same two nodes (a guard band beside a guard ring):
                    # its 1 mOhm would only sit in parallel with the first tie
                    out.append(f"* LVS-only tap {model} between nodes already tied: {s}")
                    continue
                tied.add((nodes[0], nodes[1]))
                out.append(f"* LVS-only tap {model} replaced by a tie: {s}")
                out.append(f"Rtie_{name} {nodes[0]} {nodes[1]} 1m")
                count["tap_tied"] += 1
                continue
            if model in RES_DEVICES:
                if len(nodes) == 2:                  # CDL: 2 terminals; model: 1 2 bn
                    nodes = nodes + [gnd]
                xname = name if letter == "x" else f"X{name}"
                out.append(f"{xname} {' '.join(nodes[:3])} {model}{ptxt}")
                count["res"] += 1
                continue
            if model in CAP_DEVICES or model in DIODE_DEVICES:
                xname = name if letter == "x" else f"X{name}"
                out.append(f"{xname} {' '.join(nodes)} {model}{ptxt}")
                count["cap" if model in CAP_DEVICES else "diode"] += 1
                continue
            if dollar:
                raise kit.FidrailError(f"{path}: unknown device model '{dollar[1]}' in: {s}")
            if letter == "x":
                out.append(f"{name} {' '.join(bare)}{ptxt}")
                continue
        out.append(" ".join([name] + tok[1:]))
    if plain.renamed:
        count["renamed"] = plain.renamed
        out.insert(1, f"* {plain.renamed} element name(s) made plain words for ngspice's control language "
                      f"(fidrail.simulation.netlist.PlainNames)")
    return Adapted(cell=cell, ports=ports, text="\n".join(out) + "\n", converted=count)
