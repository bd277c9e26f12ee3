"""Shared layout primitives: the geometry data types, the rule-driven
dimensions and the painting helpers every placement (HS, conventional) uses.

All coordinates are integer nanometres (Magic's grid is 5 nm), so the data is
exact and the Tcl/LEF written from it are deterministic.
"""
from dataclasses import dataclass, field
from .. import tech
from ..topology import NMOS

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
ACT_SPACE = 210       # Activ space (Act.b)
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

# pSD (GDS 14/0) is not painted: Magic's cifoutput grows it round the PMOS
# (ihp-sg13g2-cifout.tech, layer PSD: pdiff by 0.18, the channel by 0.30,
# then closes gaps under 2 x 0.185) and ORs in the cell's mask hints
# (property MASKHINTS_PSD, written by afpg.magic_tcl from Geometry.hints).
PSD_PDIFF = 180       # pSD grown round pdiff
PSD_PMOS = 300        # pSD grown round a PMOS channel
PSD_CLOSE = 370       # islands closer than this merge (grow / shrink 185)
PSD_SPACE = 310       # pSD.b
KIT_PSD_REACH = 160   # kit PMOS-band pSD past a cell side (buf_2, buf_8, slgcp_1,
                      # decap_4; most kit cells 0.07); the abutment check places
                      # every kit cell beside each library cell, so a larger reach shows there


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
    hints: list = field(default_factory=list)  # Rects on cifoutput layers (mask hints)

    def add(self, layer, x1, y1, x2, y2):
        self.rects.append(Rect(layer, x1, y1, x2, y2))


def snap(v: float) -> int:
    return int(round(v / 5.0)) * 5


def um(v: float) -> int:
    """A topology width (um) in nm on the 5 nm grid."""
    return snap(v * 1000)


def sites(right: int) -> int:
    """Cell width: whole sites holding everything up to `right` plus the keep-in."""
    return -(-(right + EDGE) // SITE) * SITE


def cuts(lo: int, hi: int) -> list:
    """Cut positions (left/bottom edges) of as many contacts as fit in [lo, hi],
    centred, on the 5 nm grid."""
    n = (hi - lo + CUT_SP) // (CUT + CUT_SP)
    if n < 1:
        return []
    span = n * CUT + (n - 1) * CUT_SP
    start = lo + snap((hi - lo - span) / 2)
    return [start + i * (CUT + CUT_SP) for i in range(n)]


class Row:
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


def strip(row: Row, kind: str, y0: int, w: int, cols: list):
    """A diffusion strip of series devices. cols: ('c', x) contact columns and
    ('g', x) gate columns, left to right. Paints diff, channels, contacts and
    the Metal1 over each contact (with the 0.05 end cap of M1.c1)."""
    diff, fet, dc = ("ndiff", "nmos", "ndc") if kind == NMOS else ("pdiff", "pmos", "pdc")
    xs = [x for _, x in cols]
    row.add(diff, xs[0] - 150, y0, xs[-1] + 150, y0 + w)
    ys = cuts(y0 + 120, y0 + w - 120) or cuts(y0 + ACT_ENC, y0 + w - ACT_ENC)
    for what, x in cols:
        if what == "g":
            row.add(fet, x - GATE_L // 2, y0, x + GATE_L // 2, y0 + w)
        else:
            row.add(dc, x - CUT // 2, ys[0], x + CUT // 2, ys[-1] + CUT)
            row.add("m1", x - CUT // 2, ys[0] - 50, x + CUT // 2, ys[-1] + CUT + 50)
    return ys[0] - 50, ys[-1] + CUT + 50      # y range of the contact Metal1


def pad(row: Row, x: int, yc: int, m1=None) -> tuple:
    """Poly landing pad with one poly contact centred at (x, yc), Metal1 over it.
    m1 = (x1, x2, y1, y2) overrides the Metal1 box (pins). Returns the M1 box."""
    row.add("poly", x - PAD // 2, yc - PAD // 2, x + PAD // 2, yc + PAD // 2)
    row.add("pc", x - CUT // 2, yc - CUT // 2, x + CUT // 2, yc + CUT // 2)
    if m1 is None:
        m1 = (x - 130, x + 130, yc - 130, yc + 130)
    row.add("m1", m1[0], m1[2], m1[1], m1[3])
    return m1


def track(x: int) -> int:
    """The Metal2 track (x = 0.48 k) nearest to x."""
    return round(x / PITCH) * PITCH


def pin_m1(x: int) -> tuple:
    """x range of a pin over a pad at x that still holds a Via1 landing on the
    nearest Metal2 track (Via1 0.19 + 2 x 0.01 enclosure, 0.05 beyond the cut)."""
    t = track(x)
    lo = min(x - 130, t - 105)
    hi = max(x + 130, t + 105)
    if x - CUT // 2 - lo < 50:   # keep the M1.c1 end cap over the poly contact
        lo = x - CUT // 2 - 65
    if hi - (x + CUT // 2) < 50:
        hi = x + CUT // 2 + 50
    return lo, hi


def taps(geo: Geometry, W: int, y: int, kind: str, gaps: list):
    """Full-width tap under a rail at height y, split where a poly crosses
    (gaps: x centres of crossing polys)."""
    diff, cont = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    edges = [0]
    for g in sorted(gaps):
        edges += [g - GATE_L // 2 - POLY_ACT, g + GATE_L // 2 + POLY_ACT]
    edges.append(W)
    for lo, hi in zip(edges[0::2], edges[1::2]):
        # Cuts on the kit cells' rail grid (160 + 480k nm): where a kit cell
        # abuts above or below, its rail cuts then coincide with this cell's instead
        # of merging into contact bars (CntB.*); the grid is mirror-symmetric
        # in a cell whose width is a multiple of 480.
        c_lo = lo if lo == 0 else lo + ACT_ENC
        c_hi = hi if hi == W else hi - ACT_ENC
        xs = [cx for cx in range(TAP_CUT_X0, W, PITCH) if c_lo <= cx and cx + CUT <= c_hi]
        if not xs:   # a tie without a cut is no tie (Magic's LU.d flags it)
            continue
        geo.add(diff, lo, y - TAP, hi, y + TAP)
        for cx in xs:
            geo.add(cont, cx, y - CUT // 2, cx + CUT, y + CUT // 2)


def frame(geo: Geometry, vdd_gaps: list):
    """VSS / VDD / VSS rails, their taps and the NWell of a double-height cell
    (vdd_gaps: x of the polys crossing the VDD rail, where the n-tap opens)."""
    W = geo.width
    for y in (0, ROW, H):
        geo.add("m1", 0, y - RAIL // 2, W, y + RAIL // 2)
    taps(geo, W, 0, "p", [])
    taps(geo, W, H, "p", [])
    taps(geo, W, ROW, "n", vdd_gaps)
    geo.add("nwell", -NWELL_X, NWELL_Y0, W + NWELL_X, H - NWELL_Y0)


def gate_pin(row: Row, x: int) -> Rect:
    """Poly pad over a gate column at x with its Metal1 pin, which covers the
    Metal1 tracks 1.68 and 2.10 of the row (two Via1 positions)."""
    x1, x2 = pin_m1(x)
    y1, y2 = PIN_Y - 180, PIN_Y + 620
    pad(row, x, PIN_Y, (x1, x2, y1, y2))
    return row.rect("m1", x1, y1, x2, y2)


def dev(top, name):
    for d in top.devices:
        if d.name == name:
            return d
    return None


def port_pins(geo: Geometry, top, by_name: dict) -> list:
    """Pins in port order: signal pins from by_name, VDD on the middle rail,
    VSS on both outer rails."""
    W = geo.width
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
    return pins


def psd_islands(geo: Geometry) -> list:
    """pSD islands as cifoutput grows them round the PMOS: lists of Rects
    (pdiff grown by PSD_PDIFF, channels by PSD_PMOS), merged where closer
    than PSD_CLOSE."""
    grown = [Rect("PSD", r.x1 - g, r.y1 - g, r.x2 + g, r.y2 + g)
             for r in geo.rects for g in [{"pdiff": PSD_PDIFF, "pmos": PSD_PMOS}.get(r.layer)] if g]
    islands = []
    for r in grown:
        near = [i for i in islands if any(max(q.x1 - r.x2, r.x1 - q.x2) < PSD_CLOSE and
                                          max(q.y1 - r.y2, r.y1 - q.y2) < PSD_CLOSE for q in i)]
        for i in near:
            islands.remove(i)
        islands.append(sum(near, []) + [r])
    return islands


def psd_to_sides(geo: Geometry):
    """Extend to the cell side every pSD island that comes within
    KIT_PSD_REACH + PSD_SPACE (0.47 um) of it, over the island's own y range.

    Kit cells draw their PMOS-band pSD past their sides, up to 0.16 um
    (sg13g2_buf_2 right, buf_8, slgcp_1): an island of this cell nearer than 0.47
    keeps less than pSD.b (0.31) to it. Reaching the side, the island merges
    with a kit neighbour's pSD (which covers the whole PMOS band, 1.76..3.60
    um of the row) as kit cells' islands merge with each other, and with an
    island of a library cell that reaches the same side from the other cell. The
    extension fills the space between the side and the nearest part of the
    island that spans the island's whole y range, so it leaves no notch
    (pSD.b limits notches too). Only implant is added (a mask hint): no
    device moves, and the extraction stays as it was."""
    reach = KIT_PSD_REACH + PSD_SPACE
    W = geo.width
    for isl in psd_islands(geo):
        y1, y2 = min(r.y1 for r in isl), max(r.y2 for r in isl)
        full = [r for r in isl if r.y1 <= y1 and r.y2 >= y2]   # span the whole y range
        if min(r.x1 for r in isl) < reach:
            geo.hints.append(Rect("PSD", 0, y1, min((r.x1 for r in full),
                                                    default=max(r.x2 for r in isl)), y2))
        if W - max(r.x2 for r in isl) < reach:
            geo.hints.append(Rect("PSD", max((r.x2 for r in full),
                                             default=min(r.x1 for r in isl)), y1, W, y2))
    return geo
