"""Run klayout-pex (`kpex extract ...`) with KLayout R-extractor settings its CLI does not expose.

Runs INSIDE the klayout-pex venv (Python 3.12), not in Fidrail's interpreter:

    <venv>/bin/python fidrail/verification/kpex_driver.py [--via-merge UM] [--via-merge-layers A,B]
        [--simplify] [--no-r-report] [--fast-summary] -- extract --pdk ihp-sg13g2 ...

Why: kpex 0.6.12 hard-codes, for its 2.5D RC mode, `RExtractor(via_merge_distance=0,
skip_simplify=True)` (rcx25/extractor.py). On a pad-cell clamp the four rails run through the cell
as Metal3..TopMetal2 stacks with ~10^5 via cuts; every cut becomes a node of the resistor network.
KLayout's RNetExtractor has two documented knobs for exactly this
(klayout.pex.RExtractorTechVia.merge_distance: "vias closer than this are merged into bigger
blocks ... an optimization to reduce the complexity of the via extraction";
RExtractorTech.skip_simplify=False: the default network simplification, serial resistors joined).
This driver sets them, and optionally skips writing every resistor of the network into the debug
report (*_k25d_pex_report.rdb.gz), which alone takes minutes. These alone left the lv cell at
20-23 min: the time was in kpex's summary, which --fast-summary replaces.

Accuracy note for --via-merge: a merged block's resistance is the via area-resistance divided by the
block area, and the block includes the spacing between cuts, so a merged array comes out lower in
resistance than the sum of its cuts in parallel (by the cut fill factor). Apply it only to layers
whose arrays are large (the rail stacks), where the array resistance is milliohms either way; the
caller records which layers were merged in the netlist header.

--fast-summary (kpex's summary of an RC extraction: the same netlist, less work; measured on the lv
clamp cell, see fidrail/simulation/extracted.py KPEX_RC_NOTE). Three parts of kpex 0.6.12's
CellExtractionResults.summarize are replaced by equivalent code:
- merged_small_capacitances: each capacitance < 1e-3 fF goes to the largest one between the same
  nets that shares a node with it; kpex searches the large ones for each small one (quadratic: the
  rail-to-rail pairs have thousands of each). Here the largest per node is indexed first; same
  choice, ties included (the first in kpex's order), same sums in the same order.
- the distribution of the capacitances onto the resistor-network nodes: kpex gives each part of an
  area (or edge) to the node nearest to it, clipping the area against the bisector of every other
  candidate node for every candidate (Area.clipped_to_cell: k^2 clips for k candidates; a rail
  overlap spanning the cell has hundreds). Here the area (or edge) is first halved, recursively,
  until the nodes that can be nearest to a point of the piece (kpex's own NodeSites.candidates
  bound, applied to the piece) are a handful; kpex's clip (or its walk along an edge, with the
  coefficients of the whole edge) then runs on each piece. The pieces partition the area, so each
  node gets the same area (to rounding, 1e-13 relative). The first candidates come from a bucket
  grid of the node sites (SiteGrid; kpex scans every site in the x range of the box).
- kpex summarizes three times in RC mode (CSV, netlist, netlist check); the summary is a pure
  function of the extraction, so it is computed once and reused.
"""
from __future__ import annotations

import argparse
import math
import sys

# --fast-summary: pieces are halved until at most LEAF nodes can be nearest to a point of them
LEAF = 6
MAX_DEPTH = 48


def main(argv: list[str]) -> int:
    if "--" not in argv:
        print("kpex_driver: usage: kpex_driver.py [options] -- extract ...", file=sys.stderr)
        return 2
    cut = argv.index("--")
    ap = argparse.ArgumentParser(prog="kpex_driver.py")
    ap.add_argument("--via-merge", type=float, default=0.0, help="KLayout via merge distance in um")
    ap.add_argument("--via-merge-layers", default="", help="comma list of canonical via layer names "
                    "(kpex tech names, e.g. via3,via4,topvia1,topvia2); empty: all vias")
    ap.add_argument("--simplify", action="store_true", help="let KLayout simplify the R network")
    ap.add_argument("--no-r-report", action="store_true",
                    help="do not write the resistor network into the kpex report (debug output only)")
    ap.add_argument("--fast-summary", action="store_true",
                    help="kpex's RC summary (small-C merge, C distribution onto the R-network nodes) by "
                         "equivalent faster code, computed once")
    opts = ap.parse_args(argv[:cut])
    kpex_argv = argv[cut + 1:]

    import klayout_pex.rcx25.extractor as rcx
    from klayout_pex.rcx25.r.r_extractor import RExtractor as _Base

    merge_layers = {s.strip().lower() for s in opts.via_merge_layers.split(",") if s.strip()}
    merged: list[str] = []

    class RExtractor(_Base):  # noqa: D401 - same interface, other settings
        def __init__(self, *a, **kw):
            super().__init__(*a, **kw)
            if opts.simplify:
                self.skip_simplify = False

        def prepare_r_extractor_tech_pb(self, rex_tech):
            super().prepare_r_extractor_tech_pb(rex_tech)
            if opts.via_merge > 0:
                for via in rex_tech.vias:
                    name = via.layer.canonical_layer_name.lower()
                    if not merge_layers or name in merge_layers:
                        via.merge_distance = opts.via_merge
                        merged.append(name)
            print(f"FIDRAIL_KPEX_DRIVER simplify={not self.skip_simplify} via_merge={opts.via_merge} "
                  f"merged_layers={','.join(sorted(set(merged))) or 'none'} "
                  f"fast_summary={opts.fast_summary}", flush=True)

    rcx.RExtractor = RExtractor
    if opts.no_r_report:
        from klayout_pex.rcx25.extraction_reporter import ExtractionReporter
        ExtractionReporter.output_rex_request = lambda self, *a, **kw: None
        ExtractionReporter.output_rex_result = lambda self, *a, **kw: None

    if opts.fast_summary:
        install_fast_summary()

    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + kpex_argv
    return kpex_main()


# --------------------------------------------------------------------------- --fast-summary

def candidates(sites: list, box) -> list:
    """kpex's NodeSites.candidates(box) over a list of sites that holds every candidate of box
    (those of an enclosing box): the sites that can be the nearest to a point of box."""
    if len(sites) == 1:
        return sites
    cx, cy = (box.left + box.right) / 2.0, (box.bottom + box.top) / 2.0
    site = min(sites, key=lambda s: (s.x - cx) ** 2 + (s.y - cy) ** 2)
    radius = math.hypot(max(abs(site.x - box.left), abs(site.x - box.right)),
                        max(abs(site.y - box.bottom), abs(site.y - box.top)))
    return [s for s in sites
            if math.hypot(max(box.left - s.x, 0.0, s.x - box.right),
                          max(box.bottom - s.y, 0.0, s.y - box.top)) <= radius]


class SiteGrid:
    """The sites of a kpex NodeSites in square buckets, for its candidates(box): kpex scans every site
    in the x range of the box (a rail net has thousands of nodes in a column of the cell)."""

    def __init__(self, sites: list):
        self.sites = sites
        xs, ys = [s.x for s in sites], [s.y for s in sites]
        self.x0, self.y0 = min(xs), min(ys)
        w, h = max(xs) - self.x0, max(ys) - self.y0
        self.step = max(math.sqrt(max(w * h, 1.0) / len(sites)) * 2.0, w / 4096.0, h / 4096.0, 1.0)
        self.ni, self.nj = int(w / self.step) + 1, int(h / self.step) + 1
        self.buckets: dict = {}
        for k, s in enumerate(sites):
            self.buckets.setdefault(self._ij(s.x, s.y), []).append(k)

    def _ij(self, x: float, y: float) -> tuple[int, int]:
        return (min(max(int((x - self.x0) // self.step), 0), self.ni - 1),
                min(max(int((y - self.y0) // self.step), 0), self.nj - 1))

    def nearest(self, x: float, y: float):
        """A site at the least distance from (x, y): buckets visited outwards from the point's bucket
        until every bucket left is farther than the best site."""
        i0, j0 = i1, j1 = self._ij(x, y)
        best, best_d2 = None, math.inf

        def visit(ia, ib, ja, jb):
            nonlocal best, best_d2
            for i in range(ia, ib + 1):
                for j in range(ja, jb + 1):
                    for k in self.buckets.get((i, j), ()):
                        s = self.sites[k]
                        d2 = (s.x - x) ** 2 + (s.y - y) ** 2
                        if d2 < best_d2:
                            best, best_d2 = s, d2

        visit(i0, i1, j0, j1)
        while True:
            # the distance to the buckets not visited yet, beyond each side of the visited rectangle
            sides = [(x - (self.x0 + i0 * self.step), "l") if i0 > 0 else None,
                     (self.x0 + (i1 + 1) * self.step - x, "r") if i1 < self.ni - 1 else None,
                     (y - (self.y0 + j0 * self.step), "b") if j0 > 0 else None,
                     (self.y0 + (j1 + 1) * self.step - y, "t") if j1 < self.nj - 1 else None]
            sides = [sd for sd in sides if sd is not None]
            if not sides:
                return best
            if best is not None and best_d2 <= max(min(d for d, _ in sides), 0.0) ** 2:
                return best
            d, side = min(sides)          # grow the rectangle by one bucket on its nearest side
            if side == "l":
                i0 -= 1
                visit(i0, i0, j0, j1)
            elif side == "r":
                i1 += 1
                visit(i1, i1, j0, j1)
            elif side == "b":
                j0 -= 1
                visit(i0, i1, j0, j0)
            else:
                j1 += 1
                visit(i0, i1, j1, j1)

    def candidates(self, box) -> list:
        """Same set as kpex's NodeSites.candidates(box), in kpex's order."""
        if len(self.sites) == 1:
            return self.sites
        site = self.nearest((box.left + box.right) / 2.0, (box.bottom + box.top) / 2.0)
        radius = math.hypot(max(abs(site.x - box.left), abs(site.x - box.right)),
                            max(abs(site.y - box.bottom), abs(site.y - box.top)))
        i0, j0 = self._ij(box.left - radius, box.bottom - radius)
        i1, j1 = self._ij(box.right + radius, box.top + radius)
        found = []
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                for k in self.buckets.get((i, j), ()):
                    s = self.sites[k]
                    if math.hypot(max(box.left - s.x, 0.0, s.x - box.right),
                                  max(box.bottom - s.y, 0.0, s.y - box.top)) <= radius:
                        found.append(k)
        return [self.sites[k] for k in sorted(found)]


def site_candidates(sites, box) -> list:
    """NodeSites.candidates(box) through a SiteGrid kept on the NodeSites object."""
    grid = getattr(sites, "_fidrail_grid", None)
    if grid is None:
        grid = sites._fidrail_grid = SiteGrid(sites.sites)
    return grid.candidates(box)


def area_parts(area, sites, net_name, origin):
    """Same as kpex's Area.parts: (node, part of the area nearest to that node's site)."""
    if sites is None:
        yield net_name, area
        return
    yield from _area_split(area, site_candidates(sites, area.bbox(origin)), origin, 0)


def _area_split(area, cands, origin, depth):
    from klayout_pex.rcx25.capacitance_distributor import Area, clip
    if len(cands) == 1:
        yield cands[0].node_name, area
        return
    if len(cands) <= LEAF or depth >= MAX_DEPTH:
        for i, site in enumerate(cands):
            part = area.clipped_to_cell(cands, i, origin)
            if part.contours:
                yield site.node_name, part
        return
    box = area.bbox(origin)
    if box.width() >= box.height():
        nx, ny, mid = 1.0, 0.0, (box.left + box.right) / 2.0 - origin.x
    else:
        nx, ny, mid = 0.0, 1.0, (box.bottom + box.top) / 2.0 - origin.y
    for s in (1.0, -1.0):
        contours = [(c, sign) for contour, sign in area.contours
                    if len(c := clip(contour, s * nx, s * ny, s * mid)) >= 3]
        if contours:
            half = Area(contours)
            yield from _area_split(half, candidates(cands, half.bbox(origin)), origin, depth + 1)


def segment_parts(p, q, sites) -> list:
    """Same as kpex's edge_parts(p, q, sites.candidates(bbox of p q)): (t0, t1, node) along p -> q,
    for p + t (q - p), 0 <= t <= 1. The segment is halved until a handful of nodes can be nearest to
    a piece; each piece runs kpex's walk along the lowest of the lines a t + b (squared distance to
    each node, less the common t^2 term), with the coefficients of the whole segment, so a node tied
    with another over a whole piece (mirror images across the edge) loses or wins as in kpex."""
    import klayout.db as kdb
    dx, dy = q[0] - p[0], q[1] - p[1]
    out: list = []

    def box(t0, t1):
        return kdb.DBox(min(p[0] + t0 * dx, p[0] + t1 * dx), min(p[1] + t0 * dy, p[1] + t1 * dy),
                        max(p[0] + t0 * dx, p[0] + t1 * dx), max(p[1] + t0 * dy, p[1] + t1 * dy))

    def walk(t0, t1, cands):
        lines = sorted(((2.0 * (dx * (p[0] - s.x) + dy * (p[1] - s.y)),
                         (p[0] - s.x) ** 2 + (p[1] - s.y) ** 2,
                         s.node_name) for s in cands),
                       key=lambda line: (line[1], line[0]))
        t = t0
        a, b, name = lines[0] if t0 == 0.0 else min(lines, key=lambda line: (line[0] * t0 + line[1], line[0]))
        while True:   # kpex's edge_parts from here on, ending at t1
            next_t, next_line = t1, None
            for line in lines:
                if line[0] >= a:
                    continue
                crossing = max(t, (line[1] - b) / (a - line[0]))
                if crossing < next_t or (crossing == next_t and next_line is not None and line[0] < next_line[0]):
                    next_t, next_line = crossing, line
            if next_t > t:
                if out and out[-1][2] == name:
                    out[-1] = (out[-1][0], next_t, name)
                else:
                    out.append((t, next_t, name))
            if next_line is None:
                return
            t = next_t
            a, b, name = next_line

    def split(t0, t1, cands, depth):
        if len(cands) <= LEAF or depth >= MAX_DEPTH:
            walk(t0, t1, cands)
            return
        tm = (t0 + t1) / 2.0
        for u0, u1 in ((t0, tm), (tm, t1)):
            split(u0, u1, candidates(cands, box(u0, u1)), depth + 1)

    split(0.0, 1.0, site_candidates(sites, box(0.0, 1.0)), 0)
    return out


def merged_small_capacitances(capacitances: dict, net_by_node: dict, min_capacitance: float) -> dict:
    """kpex's extraction_results.merged_small_capacitances, with the largest capacitance per node indexed
    (kpex: for each small one, a scan of all large ones between the same nets). Same targets: the
    largest by the original values, the first of kpex's order among equals; same sums, same order.
    Keys: anything sortable with .net1 / .net2 (kpex's NetCoupleKey; fidrail.simulation.extracted
    uses it on the TICER-reduced bench netlists too). Needs no kpex import."""
    from collections import defaultdict
    keys_by_nets: dict = defaultdict(list)
    for key in sorted(capacitances):
        a, b = net_by_node.get(key.net1, key.net1), net_by_node.get(key.net2, key.net2)
        keys_by_nets[(a, b) if a < b else (b, a)].append(key)     # kpex: NetCoupleKey(a, b).normed()

    def better(x, y):           # x beats y as max(...) in kpex's order: larger, or equal and earlier
        return y is None or x[0] > y[0] or (x[0] == y[0] and x[1] < y[1])

    merged: dict = {}
    for keys in keys_by_nets.values():
        large = [k for k in keys if capacitances[k] >= min_capacitance] or [max(keys, key=capacitances.get)]
        best_of_node: dict = {}
        best_all = None
        for i, key in enumerate(large):
            merged[key] = capacitances[key]
            cand = (capacitances[key], i, key)
            for node in {key.net1, key.net2}:
                if better(cand, best_of_node.get(node)):
                    best_of_node[node] = cand
            if better(cand, best_all):
                best_all = cand
        for key in keys:
            if key in merged:
                continue
            target = None
            for node in {key.net1, key.net2}:
                c = best_of_node.get(node)
                if c is not None and better(c, target):
                    target = c
            merged[(target or best_all)[2]] += capacitances[key]
    return merged


def install_fast_summary() -> None:
    """Patch kpex 0.6.12's summary (see the module doc): merged_small_capacitances, Area.parts,
    CapacitanceDistributor._edge_parts, and CellExtractionResults.summarize computed once."""
    from klayout_pex.rcx25 import capacitance_distributor as cd
    from klayout_pex.rcx25 import extraction_results as er

    def _edge_parts(self, net_name, layer_name, edge):
        sites = self.sites(net_name, layer_name)
        if sites is None:
            return [(0.0, 1.0, net_name)]
        return segment_parts((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y), sites)

    cd.Area.parts = lambda self, sites, net_name, origin: area_parts(self, sites, net_name, origin)
    cd.CapacitanceDistributor._edge_parts = _edge_parts
    er.merged_small_capacitances = merged_small_capacitances

    summarize = er.CellExtractionResults.summarize

    def summarize_once(self):
        # the CSV writer, the netlist expander and the netlist check each ask; none changes it
        if getattr(self, "_fidrail_summary", None) is None:
            self._fidrail_summary = summarize(self)
        return self._fidrail_summary

    er.CellExtractionResults.summarize = summarize_once

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]) or 0)
