import heapq
import sys
from collections import defaultdict

import numpy as np

# Kit sheet resistances, typical (ohm/sq)
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047, "metal5": 0.0285}
HALF_CURRENT = 750e-6 / 2      # half a k = 16 source
DROP_LIMIT = 0.3e-3
LENGTH_LIMIT = 0.01


def read(path):
    wires, roots, leaves, sources = defaultdict(list), {}, defaultdict(list), []
    for line in open(path):
        word = line.split()
        if word[0] == "source":
            sources.append(float(word[1]))
        elif word[0] == "root":
            roots[word[1]] = (float(word[2]), float(word[3]))
        elif word[0] == "leaf":
            leaves[word[1]].append((float(word[2]), float(word[3])))
        else:
            wires[word[0]].append((word[1], *map(float, word[2:])))
    return wires, roots, leaves, sources


def bus_drop(rects, sources, fed, pieces=2000):
    """Potential along a bus of parallel layers held at 0 V at the points fed, with currents sunk at
    points. rects: (layer, x0, y0, x1, y1) of the bus; sources: (x, current). Returns (x, volts)."""
    x0 = min(r[1] for r in rects)
    x1 = max(r[3] for r in rects)
    conductance_um = sum((r[4] - r[2]) / SHEET[r[0]] for r in rects)
    x = np.linspace(x0, x1, pieces + 1)
    step = x[1] - x[0]
    g = conductance_um / step
    nearest = lambda where: int(round((where - x0) / step))
    matrix = np.zeros((pieces + 1, pieces + 1))
    rhs = np.zeros(pieces + 1)
    for i in range(pieces):
        matrix[i, i] += g
        matrix[i + 1, i + 1] += g
        matrix[i, i + 1] -= g
        matrix[i + 1, i] -= g
    for where, current in sources:
        rhs[nearest(where)] += current
    for where in fed:
        i = nearest(where)
        matrix[i, :] = 0
        matrix[i, i] = 1
        rhs[i] = 0
    return x, np.linalg.solve(matrix, rhs)


def path_lengths(rects, root, leaves):
    """Centreline length from root to each leaf through the net's touching wires (Dijkstra)."""
    lines = []
    for layer, x0, y0, x1, y1 in rects:
        if x1 - x0 >= y1 - y0:
            lines.append(("h", (y0 + y1) / 2, x0, x1))
        else:
            lines.append(("v", (x0 + x1) / 2, y0, y1))
    points = [defaultdict(set) for _ in lines]

    def add(k, p):
        points[k][p[0] if lines[k][0] == "h" else p[1]].add(p)

    for a, (ka, ca, a0, a1) in enumerate(lines):
        for b, (kb, cb, b0, b1) in enumerate(lines):
            if ka == "h" and kb == "v" and a0 <= cb <= a1 and b0 <= ca <= b1:
                add(a, (cb, ca))
                add(b, (cb, ca))
    for p in [root] + leaves:
        for k, (kind, c, lo, hi) in enumerate(lines):
            if kind == "h" and abs(p[1] - c) < 0.6 and lo <= p[0] <= hi:
                add(k, (p[0], c))
            if kind == "v" and abs(p[0] - c) < 0.6 and lo <= p[1] <= hi:
                add(k, (c, p[1]))
    graph = defaultdict(list)
    for k, kind in enumerate(lines):
        ordered = [q for key in sorted(points[k]) for q in points[k][key]]
        for p, q in zip(ordered, ordered[1:]):
            d = abs(p[0] - q[0]) + abs(p[1] - q[1])
            graph[p].append((q, d))
            graph[q].append((p, d))
    snap = lambda p: min(graph, key=lambda q: abs(q[0] - p[0]) + abs(q[1] - p[1]))
    start = snap(root)
    best = {start: 0.0}
    queue = [(0.0, start)]
    while queue:
        d, p = heapq.heappop(queue)
        if d > best[p]:
            continue
        for q, e in graph[p]:
            if d + e < best.get(q, np.inf):
                best[q] = d + e
                heapq.heappush(queue, (d + e, q))
    return [best[snap(leaf)] + abs(snap(leaf)[1] - leaf[1]) for leaf in leaves]


def main(path="build/layout/segments.txt"):
    wires, roots, leaves, slots = read(path)
    bus = [r for r in wires["VSS"] if r[2] == 0.0 and r[4] == 20.0]
    width = bus[0][4] - bus[0][2]
    x0 = min(r[1] for r in bus)
    x1 = max(r[3] for r in bus)
    print(f"vss_bus_um = {x1 - x0:.1f} x {width:.1f} (met1 to met5)")
    worst = 0.0
    for name, fed in (("ends", (x0, x1)), ("centre", (0.0,))):
        x, volts = bus_drop(bus, [(s, HALF_CURRENT) for s in slots], fed)
        at_slots = np.interp(slots, x, volts)
        cells = (at_slots + at_slots[::-1]) / 2
        drop = at_slots.max()
        worst = max(worst, drop)
        print(f"vss_drop_mv ({name} fed) = {drop * 1e3:.4f}")
        print(f"vss_slot_spread_mv ({name} fed) = {(at_slots.max() - at_slots.min()) * 1e3:.4f}")
        print(f"vss_cell_spread_mv ({name} fed) = {(cells.max() - cells.min()) * 1e3:.4f}")
    ok = worst <= DROP_LIMIT
    for net in ("LOP", "LON"):
        lengths = np.array(path_lengths(wires[net], roots[net], leaves[net]))
        spread = (lengths.max() - lengths.min()) / lengths.mean()
        print(f"{net.lower()}_branch_um = {lengths.min():.2f} to {lengths.max():.2f} ({len(lengths)} taps)")
        print(f"{net.lower()}_branch_spread_pct = {spread * 100:.3f}")
        ok = ok and spread <= LENGTH_LIMIT
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
