"""Cell layout as data: rectangles on Magic layers, computed from the topology.

The cell is double height (VSS / VDD / VSS, 7.56 um) on two kit rows:
  lower row  - function unit: NMOS tree + MND near VSS (y=0), MPF near VDD;
  upper row  - driver unit (mirrored): MPX near VDD, ME1..ME3 near VSS (7.56);
               for deep trees also MND, in a strip of its own right of the
               driver, where the row is otherwise empty (a narrower cell).
One vertical poly (PH3N) gates MPF, MPX and ME3 and crosses the VDD rail in a
gap of the n-tap; a second one carries fb from the lower row to ME1.

All coordinates are integer nanometres (Magic's grid is 5 nm), so the data is
exact and the Tcl/LEF written from it are deterministic. Magic is run by
afpg.magic_tcl; this module only computes.

    python3 -m afpg.layout <cell>      -> build/<cell>/{<cell>.mag,<cell>.gds,layout/<cell>.tcl}
"""
from dataclasses import dataclass, field
from . import tech
from .topology import build, NMOS

H = round(tech.CELL_HEIGHT * 1000)       # 7560
ROW = round(tech.ROW_HEIGHT * 1000)      # 3780
SITE = round(tech.SITE_WIDTH * 1000)     # 480
RAIL = round(tech.RAIL_WIDTH * 1000)     # 440

# Rule-driven dimensions (nm), from the kit rule values (docs/*_rules.md).
GATE_L = 130          # sg13_lv minimum L
CUT = 160             # Cont size (Cnt.a)
CUT_SP = 180          # Cont space (Cnt.b)
ACT_ENC = 70          # Activ enclosure of Cont (Cnt.c)
ENDCAP = 180          # poly end cap over Activ (Gat.c)
POLY_ACT = 70         # poly space to Activ (Gat.d)
CG = 260              # contact-to-gate centre distance (>= 80+110+65, Cnt.f)
PITCH = 480           # gate pitch of pinned / uncontacted gates = Metal2 pitch
PAD = 300             # poly landing pad around a poly contact (Cnt.d 0.07)
EDGE = 105            # Activ / M1 keep-in from the cell side (half of Act.b 0.21)
M1_PITCH = round(tech.M1_PITCH_Y * 1000)   # horizontal Metal1 tracks at y = 0.42 k
V1_LONG = 145         # Via1 half size 95 + 50 end cap (V1.c1): Metal1 reach along a pin
V1_SHORT = 105        # Via1 half size 95 + 10 enclosure (V1.c): Metal1 reach across it

# Vertical plan in row coordinates (0 = VSS edge, 3780 = VDD rail), lower row;
# the upper row is the same mirrored about y = 7.56 - r.
N_Y0 = 590            # NMOS Activ bottom (as kit inv_1)
P_Y1 = 3195           # PMOS Activ top (as kit inv_1)
TAP = 150             # tap Activ half height about the rail centre
TAP_CUT_X0 = 160      # first rail cut of the kit cells' grid (x = 160 + 480k)
PIN_Y = 1680          # poly-contact centre of input pads = Metal1 track 4*0.42
NWELL_Y0 = 1750       # NWell bottom (as kit cells), mirrored for the top
NWELL_X = 240         # NWell overhang beyond the cell sides (as kit cells)

# x plan
X_FA = 480            # tree-top contact column (fa)
X_PRE = 1000          # PH3N column: MPF, MPX, ME3 share one poly
FB_PAD_Y = 2700       # lower-row poly contact of the fb poly (row coordinate)
X_BAR_Y = 2520        # upper-row X pin bar centre, row coordinate (= 5.04 = 12*0.42)
FB_BRANCH_Y = 2450    # upper-row poly branch of fb to an upper MND, above the pins
ACT_SPACE = 210       # Activ space (Act.b)


@dataclass(frozen=True)
class Rect:
    layer: str        # Magic layer name
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")
        if any(v % 5 for v in (self.x1, self.y1, self.x2, self.y2)):
            raise ValueError(f"off the 5 nm grid: {self}")


@dataclass(frozen=True)
class Pin:
    name: str
    rect: Rect        # Metal1 pin box (also carries the label)
    direction: str    # INPUT / OUTPUT / INOUT
    use: str          # SIGNAL / CLOCK / POWER / GROUND


@dataclass
class Geometry:
    cell: str
    width: int
    height: int
    ports: tuple
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)   # port order; VSS may appear twice

    def add(self, layer, x1, y1, x2, y2):
        self.rects.append(Rect(layer, x1, y1, x2, y2))


def _snap(v: float) -> int:
    return int(round(v / 5.0)) * 5


def _cuts(lo: int, hi: int) -> list:
    """Cut positions (left/bottom edges) of as many contacts as fit in [lo, hi],
    centred, on the 5 nm grid."""
    n = (hi - lo + CUT_SP) // (CUT + CUT_SP)
    if n < 1:
        return []
    span = n * CUT + (n - 1) * CUT_SP
    start = lo + _snap((hi - lo - span) / 2)
    return [start + i * (CUT + CUT_SP) for i in range(n)]


class _Row:
    """Paints in row coordinates; the upper row mirrors y about the cell top."""

    def __init__(self, geo: Geometry, upper: bool):
        self.geo, self.upper = geo, upper

    def add(self, layer, x1, y1, x2, y2):
        if self.upper:
            y1, y2 = H - y2, H - y1
        self.geo.add(layer, x1, y1, x2, y2)

    def rect(self, layer, x1, y1, x2, y2) -> Rect:
        if self.upper:
            y1, y2 = H - y2, H - y1
        return Rect(layer, x1, y1, x2, y2)


def _strip(row: _Row, kind: str, y0: int, w: int, cols: list):
    """A diffusion strip of series devices. cols: ('c', x) contact columns and
    ('g', x) gate columns, left to right. Paints diff, channels, contacts and
    the Metal1 over each contact (with the 0.05 end cap of M1.c1)."""
    diff, fet, dc = ("ndiff", "nmos", "ndc") if kind == NMOS else ("pdiff", "pmos", "pdc")
    xs = [x for _, x in cols]
    row.add(diff, xs[0] - 150, y0, xs[-1] + 150, y0 + w)
    ys = _cuts(y0 + 120, y0 + w - 120) or _cuts(y0 + ACT_ENC, y0 + w - ACT_ENC)
    for what, x in cols:
        if what == "g":
            row.add(fet, x - GATE_L // 2, y0, x + GATE_L // 2, y0 + w)
        else:
            row.add(dc, x - CUT // 2, ys[0], x + CUT // 2, ys[-1] + CUT)
            row.add("m1", x - CUT // 2, ys[0] - 50, x + CUT // 2, ys[-1] + CUT + 50)
    return ys[0] - 50, ys[-1] + CUT + 50      # y range of the contact Metal1


def _pad(row: _Row, x: int, yc: int, m1=None) -> tuple:
    """Poly landing pad with one poly contact centred at (x, yc), Metal1 over it.
    m1 = (x1, x2, y1, y2) overrides the Metal1 box (pins). Returns the M1 box."""
    row.add("poly", x - PAD // 2, yc - PAD // 2, x + PAD // 2, yc + PAD // 2)
    row.add("pc", x - CUT // 2, yc - CUT // 2, x + CUT // 2, yc + CUT // 2)
    if m1 is None:
        m1 = (x - 130, x + 130, yc - 130, yc + 130)
    row.add("m1", m1[0], m1[2], m1[1], m1[3])
    return m1


def _track(x: int) -> int:
    """The Metal2 track (x = 0.48 k) nearest to x."""
    return round(x / PITCH) * PITCH


def _pin_m1(x: int) -> tuple:
    """x range of a pin over a pad at x that still holds a Via1 landing on the
    nearest Metal2 track (Via1 0.19 + 2 x 0.01 enclosure, 0.05 beyond the cut)."""
    track = _track(x)
    lo = min(x - 130, track - 105)
    hi = max(x + 130, track + 105)
    if x - CUT // 2 - lo < 50:   # keep the M1.c1 end cap over the poly contact
        lo = x - CUT // 2 - 65
    if hi - (x + CUT // 2) < 50:
        hi = x + CUT // 2 + 50
    return lo, hi


def _taps(geo: Geometry, W: int, y: int, kind: str, gaps: list):
    """Full-width tap under a rail at height y, split where a poly crosses
    (gaps: x centres of crossing polys)."""
    diff, cont = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    edges = [0]
    for g in sorted(gaps):
        edges += [g - GATE_L // 2 - POLY_ACT, g + GATE_L // 2 + POLY_ACT]
    edges.append(W)
    for lo, hi in zip(edges[0::2], edges[1::2]):
        # Cuts on the kit cells' rail grid (160 + 480k nm): where a kit cell
        # abuts above or below, its rail cuts then coincide with ours instead
        # of merging into contact bars (CntB.*); the grid is mirror-symmetric
        # in a cell whose width is a multiple of 480.
        c_lo = lo if lo == 0 else lo + ACT_ENC
        c_hi = hi if hi == W else hi - ACT_ENC
        cuts = [cx for cx in range(TAP_CUT_X0, W, PITCH) if c_lo <= cx and cx + CUT <= c_hi]
        if not cuts:   # a tie without a cut is no tie (Magic's LU.d flags it)
            continue
        geo.add(diff, lo, y - TAP, hi, y + TAP)
        for cx in cuts:
            geo.add(cont, cx, y - CUT // 2, cx + CUT, y + CUT // 2)


def _gate_pin(row: _Row, x: int) -> Rect:
    """Poly pad over a gate column at x with its Metal1 pin, which covers the
    Metal1 tracks 1.68 and 2.10 of the row (two Via1 positions)."""
    x1, x2 = _pin_m1(x)
    y1, y2 = PIN_Y - 180, PIN_Y + 620
    _pad(row, x, PIN_Y, (x1, x2, y1, y2))
    return row.rect("m1", x1, y1, x2, y2)


def _discharge_up(up: _Row, xg: int, x_fb_poly: int, w: int) -> Rect:
    """MND in the upper row: VSS contact | gate at xg | fb contact one pitch
    on (as the tree's last gate and fb contact, so pin and pad keep apart).
    fb comes as a poly branch off the fb poly at x_fb_poly, above the pins.
    Returns the gate's pin."""
    xs, xf = xg - CG, xg + PITCH
    _, c_hi = _strip(up, NMOS, N_Y0, w, [("c", xs), ("g", xg), ("c", xf)])
    up.add("m1", xs - 80, 0, xs + 80, c_hi)                         # to VSS rail
    up.add("poly", xg - GATE_L // 2, N_Y0 - ENDCAP, xg + GATE_L // 2, N_Y0)
    up.add("poly", xg - GATE_L // 2, N_Y0 + w, xg + GATE_L // 2, PIN_Y - PAD // 2)
    pin = _gate_pin(up, xg)
    up.add("poly", x_fb_poly - GATE_L // 2, FB_BRANCH_Y, xf + GATE_L // 2, FB_BRANCH_Y + GATE_L)
    up.add("poly", xf - GATE_L // 2, PIN_Y + PAD // 2, xf + GATE_L // 2, FB_BRANCH_Y + GATE_L)
    m = _pad(up, xf, PIN_Y)
    up.add("m1", xf - 80, N_Y0 + 120, xf + 80, m[3])                 # pad down to fb contact
    return pin


def _dev(top, name):
    for d in top.devices:
        if d.name == name:
            return d
    return None


def geometry(spec) -> Geometry:
    top = build(spec)
    n = spec.depth
    um = lambda v: _snap(v * 1000)
    w_tree = max(um(d.w) for d in top.devices if d.name.startswith("MT") or d.name == "MND")
    w_eval = max(um(d.w) for d in top.devices if d.name.startswith("ME"))
    w_mpf, w_mpx = um(_dev(top, "MPF").w), um(_dev(top, "MPX").w)

    # -- x plan ---------------------------------------------------------------
    x_mt = {i: X_FA + PITCH * (n - i + 1) for i in range(1, n + 1)}   # MTn leftmost
    x_me2 = X_PRE + PITCH
    x_me1 = x_me2 + PITCH
    # fb contact column; at depth 1 pushed right so its route clears MPF's VDD strap
    x_fb = max(X_FA + PITCH * (n + 1), x_me1 - 40)
    x_mnd = x_fb + PITCH
    x_vss_lo = x_mnd + CG
    x_x = x_me1 + CG
    has_me3 = _dev(top, "ME3") is not None
    x_vss_up = X_PRE - CG if has_me3 else x_me2 - CG

    # MND either ends the tree strip (lower row) or, where that makes the cell
    # narrower (deep trees), sits in its own strip right of the driver in the
    # upper row, which is empty there; fb then reaches it by a poly branch.
    x_mnd_up = -(-(x_x + 150 + ACT_SPACE + 150 + CG) // PITCH) * PITCH
    sites = lambda right: -(-(right + EDGE) // SITE) * SITE
    w_down = sites(max(x_vss_lo, x_x) + 150)
    w_up = sites(max(x_fb, x_mnd_up + PITCH) + 150)
    mnd_up = w_up < w_down
    W = w_up if mnd_up else w_down
    geo = Geometry(top.cell, W, H, top.ports)
    lo, up = _Row(geo, False), _Row(geo, True)
    ck = top.clocks            # (pre_n, dis, hold)

    # -- rails, taps, well ----------------------------------------------------
    for y in (0, ROW, H):
        geo.add("m1", 0, y - RAIL // 2, W, y + RAIL // 2)
    _taps(geo, W, 0, "p", [])
    _taps(geo, W, H, "p", [])
    _taps(geo, W, ROW, "n", [X_PRE, x_me1])
    geo.add("nwell", -NWELL_X, NWELL_Y0, W + NWELL_X, H - NWELL_Y0)

    # -- lower row: tree + discharge (function unit) ----------------------------
    n_y1 = N_Y0 + w_tree
    cols = [("c", X_FA)] + [("g", x_mt[i]) for i in range(n, 0, -1)] + [("c", x_fb)]
    gates_lo = [(x_mt[i], top.inputs[i - 1]) for i in range(1, n + 1)]
    if not mnd_up:
        cols += [("g", x_mnd), ("c", x_vss_lo)]
        gates_lo.append((x_mnd, ck[1]))
    c_lo, c_hi = _strip(lo, NMOS, N_Y0, w_tree, cols)
    if not mnd_up:
        lo.add("m1", x_vss_lo - 80, 0, x_vss_lo + 80, c_hi)         # to VSS rail
    pins_lo = []
    for x, net in gates_lo:
        lo.add("poly", x - GATE_L // 2, N_Y0 - ENDCAP, x + GATE_L // 2, N_Y0)
        lo.add("poly", x - GATE_L // 2, n_y1, x + GATE_L // 2, PIN_Y - PAD // 2)
        pins_lo.append((net, _gate_pin(lo, x)))

    # MPF: fa | PH3N | VDD, top-aligned under the VDD rail
    p_y0 = P_Y1 - w_mpf
    mc_lo, mc_hi = _strip(lo, "pmos", p_y0, w_mpf,
                          [("c", X_PRE - CG), ("g", X_PRE), ("c", X_PRE + CG)])
    lo.add("poly", X_PRE - GATE_L // 2, p_y0 - ENDCAP, X_PRE + GATE_L // 2, p_y0)
    lo.add("m1", X_PRE + CG - 80, mc_lo, X_PRE + CG + 80, ROW)       # VDD
    # fa: tree-top contact up to the MPF drain
    lo.add("m1", X_FA - 80, c_lo, X_FA + 80, mc_hi)
    lo.add("m1", X_FA - 80, mc_lo, X_PRE - CG + 80, mc_hi)
    # fb: contact column up to the poly pad of the fb poly, which rises to ME1
    m = _pad(lo, x_me1, FB_PAD_Y)
    lo.add("m1", min(m[0], x_fb - 80), m[2], max(m[1], x_fb + 80), m[3])
    lo.add("m1", x_fb - 80, c_lo, x_fb + 80, m[3])

    # -- vertical polys across the VDD rail -----------------------------------
    up_n_y0 = N_Y0                       # row coordinates in the upper row
    up_n_y1 = N_Y0 + w_eval
    up_p_y0 = P_Y1 - w_mpx
    # PH3N: from MPF across the rail to MPX, then on to its pad (and ME3 in v2)
    geo.add("poly", X_PRE - GATE_L // 2, P_Y1, X_PRE + GATE_L // 2, H - P_Y1)
    up.add("poly", X_PRE - GATE_L // 2, up_n_y1 if has_me3 else PIN_Y,
           X_PRE + GATE_L // 2, up_p_y0)
    # fb: from its lower pad up to ME1's channel
    geo.add("poly", x_me1 - GATE_L // 2, FB_PAD_Y + PAD // 2,
            x_me1 + GATE_L // 2, H - up_n_y1)

    # -- upper row: driver unit -------------------------------------------------
    pu_lo, pu_hi = _strip(up, "pmos", up_p_y0, w_mpx,
                          [("c", X_PRE - CG), ("g", X_PRE), ("c", X_PRE + CG)])
    xc_lo, xc_hi = _strip(up, NMOS, up_n_y0, w_eval,
                          ([("c", x_vss_up)] + ([("g", X_PRE)] if has_me3 else [])
                           + [("g", x_me2), ("g", x_me1), ("c", x_x)]))
    up.add("m1", x_vss_up - 80, 0, x_vss_up + 80, xc_hi)             # to VSS rail
    up.add("m1", X_PRE - CG - 80, pu_lo, X_PRE - CG + 80, ROW)       # MPX source: VDD
    # gates of the upper NMOS: end caps toward the top rail, pads toward the middle
    gates_up = ([(X_PRE, ck[0])] if has_me3 else []) + [(x_me2, ck[2]), (x_me1, None)]
    for x, _ in gates_up:
        up.add("poly", x - GATE_L // 2, up_n_y0 - ENDCAP, x + GATE_L // 2, up_n_y0)
    up.add("poly", x_me2 - GATE_L // 2, up_n_y1, x_me2 + GATE_L // 2, PIN_Y - PAD // 2)
    # Upper pins sit between the NMOS and PMOS contact columns, where only one
    # Metal1 track (PIN_Y) is free for both: each pin reaches a second Via1
    # position of its own, PH3N one Metal2 track to the left (over nothing),
    # PH34 one Metal1 track down over the contact-free ME3/ME2/ME1 channels.
    pins_up = []
    for x, net in ((X_PRE, ck[0]), (x_me2, ck[2])):
        x1, x2 = _pin_m1(x)
        y1, y2 = PIN_Y - 180, PIN_Y + 180
        if has_me3 and net == ck[0]:
            x1, x2 = _track(x) - PITCH - V1_LONG, _track(x) + V1_LONG
        elif has_me3:
            x1, y1 = _track(x) - V1_LONG, PIN_Y - M1_PITCH - V1_SHORT
        _pad(up, x, PIN_Y, (x1, x2, y1, y2))
        pins_up.append((net, up.rect("m1", x1, y1, x2, y2)))
    if mnd_up:
        pins_up.append((ck[1], _discharge_up(up, x_mnd_up, x_me1, w_tree)))
    # X: NMOS drain contact down to a bar at the MPX drain level (the X pin)
    bar = (X_BAR_Y - 190, X_BAR_Y + 190)     # 0.38 high about M1 track 5.04
    up.add("m1", X_PRE + CG - 80, bar[0], x_x + 80, bar[1])
    up.add("m1", x_x - 80, xc_lo, x_x + 80, bar[1])
    x_pin = up.rect("m1", X_PRE + CG - 80, bar[0], x_x + 80, bar[1])

    # -- pins in port order -------------------------------------------------------
    by_name = dict(pins_lo + pins_up)
    by_name[top.output] = x_pin
    direction = {p: "INPUT" for p in top.inputs + top.clocks}
    direction[top.output] = "OUTPUT"
    use = {p: "CLOCK" for p in top.clocks}
    pins = []
    for p in top.ports:
        if p == "VDD":
            pins.append(Pin(p, Rect("m1", 0, ROW - RAIL // 2, W, ROW + RAIL // 2), "INOUT", "POWER"))
        elif p == "VSS":
            pins.append(Pin(p, Rect("m1", 0, -RAIL // 2, W, RAIL // 2), "INOUT", "GROUND"))
            pins.append(Pin(p, Rect("m1", 0, H - RAIL // 2, W, H + RAIL // 2), "INOUT", "GROUND"))
        else:
            pins.append(Pin(p, by_name[p], direction[p], use.get(p, "SIGNAL")))
    geo.pins = pins
    return geo


def main(argv=None):
    import argparse
    from .spec import parse_name
    from . import magic_tcl
    ap = argparse.ArgumentParser(prog="python3 -m afpg.layout", description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    geo = geometry(parse_name(a.cell))   # raises SpecError before anything is written
    res = magic_tcl.make_layout(geo, a.build)
    print(f"layout {geo.cell}: {geo.width / 1000:.2f} x {geo.height / 1000:.2f} um, "
          f"magic drc {res['magic_drc']}, {res['seconds']:.1f} s -> {res['gds']}")


if __name__ == "__main__":
    from .cli import run
    run(main, kit=True)
