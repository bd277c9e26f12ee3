"""Deliberate damage to a copy of a cell GDS, located from the geometry (labels,
connectivity and the cell's LEF), never from hard-coded coordinates. Each
function edits a klayout.db Layout in place and returns a one-line
description of what it changed."""
import klayout.db as kdb

from afpg import tech
from afpg.signoff.drawn import region as _region


class DamageError(RuntimeError):
    """The damage could not be placed (the geometry is not as expected)."""


def _li(ly, name):
    return ly.layer(*tech.LAYERS[name])


def _um(ly, v):
    return f"{v * ly.dbu:.3f}"


def m1_spacing(ly, cell, gap_um=0.10, search_um=0.40) -> str:
    """Grow one Metal1 shape toward its closest neighbour until the two are
    gap_um apart (below M1.b): a strip filling the space between the two
    facing edges, less gap_um."""
    m1 = _region(ly, cell, "Metal1").merged()
    gap = round(gap_um / ly.dbu)
    pairs = [ep for ep in m1.space_check(round(search_um / ly.dbu), False,
                                         kdb.Metrics.Projection)
             if ep.first.dx() * ep.second.dy() == ep.first.dy() * ep.second.dx()  # parallel
             and ep.distance() > gap]
    if not pairs:
        raise DamageError(f"no two Metal1 shapes closer than {search_um} um")
    # the closest pair with the longest facing run: the clearest spacing cut
    ep = min(pairs, key=lambda e: (e.distance(), -e.first.length()))
    box = ep.bbox()                       # spans both facing edges and the gap
    a, b = ep.first, ep.second
    if a.dx() == 0:                       # vertical edges: the gap is along x
        x1, x2 = a.p1.x, b.p1.x
        x2 = x2 - gap if x2 > x1 else x2 + gap
        strip = kdb.Box(min(x1, x2), box.bottom, max(x1, x2), box.top)
    else:
        y1, y2 = a.p1.y, b.p1.y
        y2 = y2 - gap if y2 > y1 else y2 + gap
        strip = kdb.Box(box.left, min(y1, y2), box.right, max(y1, y2))
    cell.shapes(_li(ly, "Metal1")).insert(strip)
    left = (m1 + kdb.Region(strip)).merged().space_check(gap + 1)
    if left.is_empty():
        raise DamageError("the grown Metal1 strip did not cut the spacing")
    return (f"Metal1 strip {strip.to_dtype(ly.dbu)} grown from a shape that sat "
            f"{_um(ly, ep.distance())} um from its neighbour, leaving {gap_um} um")


def _poly_nets(ly, cell):
    """Metal1-Cont-GatPoly connectivity (no diffusion) named by 8/25 labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_layer(_li(ly, n), n) for n in ("Metal1", "Cont", "GatPoly")}
    txt = l2n.make_text_layer(_li(ly, "Metal1.text"), "Metal1.text")
    for n in lay.values():
        l2n.connect(n)
    l2n.connect(lay["Metal1"], lay["Cont"])
    l2n.connect(lay["Cont"], lay["GatPoly"])
    l2n.connect(lay["Metal1"], txt)
    l2n.extract_netlist()
    return l2n, lay


def _net_region(l2n, lay, layer, net_name):
    circ = l2n.netlist().top_circuit()
    net = circ.net_by_name(net_name) if circ else None
    if net is None:
        raise DamageError(f"no net labelled {net_name}")
    return l2n.shapes_of_net(net, lay[layer], True)


def gate_of(ly, cell, pin: str) -> kdb.Region:
    """Gate areas (GatPoly over Activ) driven by the poly of input `pin`."""
    l2n, lay = _poly_nets(ly, cell)
    poly = _net_region(l2n, lay, "GatPoly", pin)
    gates = poly & _region(ly, cell, "Activ")
    if gates.is_empty():
        raise DamageError(f"input {pin} drives no gate")
    return gates


def contact_removed(ly, cell, pin: str) -> str:
    """Remove every contact between input `pin`'s Metal1 and its gate poly,
    so the pin no longer reaches its gate."""
    l2n, lay = _poly_nets(ly, cell)
    poly = _net_region(l2n, lay, "GatPoly", pin)
    m1 = _net_region(l2n, lay, "Metal1", pin)
    li = _li(ly, "Cont")
    doomed = [s for s in cell.shapes(li).each()
              if not (kdb.Region(s.polygon) & poly).is_empty()
              and not (kdb.Region(s.polygon) & m1).is_empty()]
    if not doomed:
        raise DamageError(f"no contact joins {pin}'s Metal1 to its poly in the top cell")
    where = [str(s.bbox().to_dtype(ly.dbu)) for s in doomed]
    for s in doomed:
        cell.shapes(li).erase(s)
    return f"removed {len(doomed)} poly contact(s) of {pin}: {', '.join(where)}"


def tree_cut(ly, cell, pin_a: str, pin_b: str, cut_um=0.07) -> str:
    """Cut the diffusion shared by the series gates of `pin_a` and `pin_b`:
    a strip across the Activ between the two gates, clear of contacts."""
    ga, gb = gate_of(ly, cell, pin_a), gate_of(ly, cell, pin_b)
    act = _region(ly, cell, "Activ")
    for pa in ga.each():
        for pb in gb.each():
            ba, bb = pa.bbox(), pb.bbox()
            if ba.right <= bb.left or bb.right <= ba.left:      # side by side in x
                lo, hi = sorted((ba, bb), key=lambda b: b.left)
                y1, y2 = max(ba.bottom, bb.bottom), min(ba.top, bb.top)
                between = kdb.Box(lo.right, y1, hi.left, y2)
                vertical = True
            elif ba.top <= bb.bottom or bb.top <= ba.bottom:
                lo, hi = sorted((ba, bb), key=lambda b: b.bottom)
                x1, x2 = max(ba.left, bb.left), min(ba.right, bb.right)
                between = kdb.Box(x1, lo.top, x2, hi.bottom)
                vertical = False
            else:
                continue
            if between.empty() or (kdb.Region(between) - act).area() > 0:
                continue                       # not one diffusion between them
            # narrow down to the part free of contacts (a contacted middle node
            # is cut on the pin_b side of its contact)
            free = kdb.Region(between) - _region(ly, cell, "Cont").sized(round(0.02 / ly.dbu))
            piece = max(free.each(), key=lambda p: p.area(), default=None)
            if piece is None:
                continue
            pb_ = piece.bbox()
            c = round(cut_um / ly.dbu)
            big = 10**7
            if vertical:
                mid = (pb_.left + pb_.right) // 2
                band = kdb.Box(mid - c // 2, -big, mid + c - c // 2, big)
            else:
                mid = (pb_.bottom + pb_.top) // 2
                band = kdb.Box(-big, mid - c // 2, big, mid + c - c // 2)
            island = act.merged().interacting(kdb.Region(between))  # only this diffusion
            cut = kdb.Region(band) & island
            li = _li(ly, "Activ")
            new = act - cut
            cell.shapes(li).clear()
            cell.shapes(li).insert(new)
            return (f"cut {cut_um} um of Activ between the {pin_a} and {pin_b} gates "
                    f"at {cut.bbox().to_dtype(ly.dbu)} (gate space "
                    f"{_um(ly, between.width() if vertical else between.height())} um)")
    raise DamageError(f"no diffusion shared by the {pin_a} and {pin_b} gates")


def swap_labels(ly, cell, a: str, b: str) -> str:
    """Exchange the texts `a` and `b` on every layer of the top cell."""
    n = 0
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    if n < 2:
        raise DamageError(f"found {n} labels of {a}/{b}, expected both")
    return f"swapped {n} labels {a} <-> {b}"


def metal_past_lef(ly, cell, lef_boxes: list, target, out_nm=65, size_nm=200, step_nm=5) -> str:
    """Add a size x size Metal1 box on an edge of `target` (a LEF rectangle,
    nm, origin at the prBoundary corner), `out_nm` of it outside that edge
    and the rest inside, where the outside part touches no LEF rectangle:
    Metal1 a router would route into. Edges bottom, top, left, right; along
    each, positions from its middle outward in steps of step_nm."""
    pr = _region(ly, cell, "prBoundary").bbox()
    shift = kdb.Vector(pr.left, pr.bottom)
    lef = kdb.Region([kdb.Box(*b).moved(shift) for b in lef_boxes])
    t = kdb.Box(*target).moved(shift)
    s, o = size_nm, out_nm
    inner = s - o
    for edge in ("bottom", "top", "left", "right"):
        along = t.width() if edge in ("bottom", "top") else t.height()
        if along < s:
            continue
        mid = (t.left + t.right) // 2 if edge in ("bottom", "top") else (t.bottom + t.top) // 2
        for k in range(0, along // 2 // step_nm + 1):
            for c in dict.fromkeys((mid - k * step_nm, mid + k * step_nm)):
                lo = c - s // 2
                box = {"bottom": kdb.Box(lo, t.bottom - o, lo + s, t.bottom + inner),
                       "top": kdb.Box(lo, t.top - inner, lo + s, t.top + o),
                       "left": kdb.Box(t.left - o, lo, t.left + inner, lo + s),
                       "right": kdb.Box(t.right - inner, lo, t.right + o, lo + s)}[edge]
                inside = kdb.Region(box) & kdb.Region(t)
                outside = kdb.Region(box) - kdb.Region(t)
                if inside.area() != s * inner or not (outside & lef).is_empty():
                    continue
                cell.shapes(_li(ly, "Metal1")).insert(box)
                return (f"Metal1 box {box.to_dtype(ly.dbu)} on the {edge} edge of "
                        f"{t.to_dtype(ly.dbu)}, {out_nm} nm of it outside the LEF")
    raise DamageError(f"no free {size_nm} nm stretch along the edges of {target}")
