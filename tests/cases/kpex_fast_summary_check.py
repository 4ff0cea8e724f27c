"""Run in the klayout-pex venv: kpex_driver's --fast-summary functions against kpex 0.6.12's own, on
random cases. Prints one line 'worst <relative difference> <cases>' and exits 0, or raises.

    <venv>/bin/python tests/cases/kpex_fast_summary_check.py [seed]
"""
from __future__ import annotations

import math
import random
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
from klayout_pex.rcx25 import capacitance_distributor as cd
from klayout_pex.rcx25 import extraction_results as er

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "fidrail" / "verification"))
import kpex_driver  # noqa: E402


def sites_of(rnd: random.Random, n: int, w: int) -> cd.NodeSites:
    grid = rnd.random() < 0.5            # rail-like rows of via blocks, or scattered nodes
    sites = [cd.NodeSite(float((i % 20) * (w // 20)), float((i // 20) * 700), f"n{i % max(1, n // 2)}")
             if grid else cd.NodeSite(rnd.uniform(0, w), rnd.uniform(0, w / 3), f"n{i % max(1, n // 2)}")
             for i in range(n)]
    return cd.NodeSites(sites)


def main(seed: int) -> None:
    rnd = random.Random(seed)
    worst, cases = 0.0, 0
    for _ in range(25):
        w = rnd.choice([2000, 50000])
        ns = sites_of(rnd, rnd.choice([1, 2, 7, 40, 120]), w)
        reg = kdb.Region()
        for _ in range(rnd.randint(1, 3)):
            x0, y0 = rnd.randint(-1000, w), rnd.randint(-1000, w // 3)
            reg.insert(kdb.Box(x0, y0, x0 + rnd.randint(10, w), y0 + rnd.randint(10, w // 3)))
        reg.merge()
        reg.insert(kdb.Polygon([kdb.Point(0, 0), kdb.Point(w // 2, 3000), kdb.Point(w // 3, w // 4)]))
        origin = reg.bbox().center()
        area = cd.Area.from_region(reg, origin)
        # the bucket grid finds a nearest site (the same one but for ties) and then kpex's candidates
        grid = kpex_driver.SiteGrid(ns.sites)
        for _ in range(20):
            x, y = rnd.uniform(-w / 2, 1.5 * w), rnd.uniform(-w / 2, w)
            a_site, b_site = ns.nearest(x, y), grid.nearest(x, y)
            assert abs(math.hypot(a_site.x - x, a_site.y - y) - math.hypot(b_site.x - x, b_site.y - y)) < 1e-9
            box = kdb.DBox(x, y, x + rnd.uniform(0, w / 4), y + rnd.uniform(0, w / 8))
            if ns.nearest(box.center().x, box.center().y) == grid.nearest(box.center().x, box.center().y):
                assert ns.candidates(box) == grid.candidates(box)
            cases += 1
        a, b = defaultdict(float), defaultdict(float)
        for name, part in area.parts(ns, "net", origin):
            a[name] += part.area()
        for name, part in kpex_driver.area_parts(area, ns, "net", origin):
            b[name] += part.area()
        total = sum(a.values())
        worst = max([worst] + [abs(a[k] - b[k]) / total for k in set(a) | set(b)])
        cases += 1
        for _ in range(4):
            p = (rnd.uniform(0, w), rnd.uniform(0, w / 3))
            q = (p[0] + rnd.choice([0.0, rnd.uniform(-w, w)]), p[1] + rnd.choice([0.0, rnd.uniform(-w / 3, w / 3)]))
            box = kdb.DBox(min(p[0], q[0]), min(p[1], q[1]), max(p[0], q[0]), max(p[1], q[1]))
            ea, eb = defaultdict(float), defaultdict(float)
            for t0, t1, name in cd.edge_parts(p, q, ns.candidates(box)):
                ea[name] += t1 - t0
            for t0, t1, name in kpex_driver.segment_parts(p, q, ns):
                eb[name] += t1 - t0
            worst = max([worst] + [abs(ea[k] - eb[k]) for k in set(ea) | set(eb)])
            cases += 1
    # mirror-image nodes across an edge (e.g. via blocks above and below a rail's edge): tied over the
    # whole edge, kpex gives it to the first in its order; so must the halving
    for _ in range(10):
        n = rnd.choice([10, 60, 300])
        pitch = rnd.choice([500.0, 1300.0])
        ns = cd.NodeSites([cd.NodeSite(i // 2 * pitch, 900.0 * (1 if i % 2 else -1), f"m{i}") for i in range(n)])
        p, q = (-700.0, 0.0), (n // 2 * pitch + 300.0, 0.0)
        box = kdb.DBox(p[0], p[1], q[0], q[1])
        want, got = cd.edge_parts(p, q, ns.candidates(box)), kpex_driver.segment_parts(p, q, ns)
        assert [w[2] for w in want] == [g[2] for g in got], (want[:4], got[:4])
        worst = max([worst] + [abs(w[1] - g[1]) for w, g in zip(want, got)])
        cases += 1
    # small-capacitance merge: must be identical (same targets, same sums in the same order)
    for _ in range(20):
        nodes = [f"a.{i}" for i in range(8)] + [f"b.{i}" for i in range(6)] + ["a", "b", "c"]
        net_by_node = {n: n.split(".")[0] for n in nodes}
        caps = {}
        for _ in range(rnd.randint(1, 60)):
            k = er.NetCoupleKey(rnd.choice(nodes), rnd.choice(nodes)).normed()
            caps[k] = rnd.choice([1e-4, 5e-4, 1e-3, 2e-3, 0.5, rnd.uniform(0, 2e-3), rnd.uniform(0, 1)])
        want = er.merged_small_capacitances(caps, net_by_node, er.MIN_NODE_CAPACITANCE)
        got = kpex_driver.merged_small_capacitances(caps, net_by_node, er.MIN_NODE_CAPACITANCE)
        assert want == got, (want, got)
        cases += 1
    assert worst < 1e-9, worst
    print(f"worst {worst:.3g} {cases}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 1)
