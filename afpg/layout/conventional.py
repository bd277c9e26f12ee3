"""Conventional four-phase placement (version c4): precharge PMOS MP on X,
the NMOS tree MTn..MT1 hanging on X, the clocked foot MF at the bottom.

The whole circuit fits the lower row; the upper row carries only its rails,
taps and well, so the cell stays on the library's double-height site.

    NMOS strip   VSS | MF | MT1 | ... | MTn | X      (f, t1.. uncontacted)
    PMOS MP             VDD | PH3N | X'               over the last tree gates

The tree's X contact rises as one Metal1 column (the X pin) and turns into
MP's drain X', which stays in from the cell side (PDIFF_EDGE). MP's pSD still
ends 0.38 from the side, nearer than a kit neighbour's reach (up to 0.16) plus
pSD.b (0.31): prims.psd_to_sides extends it to the side, where it merges with
the neighbour's. MP (1.12 um) hangs over the tree gates' poly pads: those
pads sit low, just clear of the NMOS Activ, so MP's end cap keeps poly space
to them, and the input pins reach their second Via1 position one Metal1 track
down over the contact-free channels. MP's gate gets its pad (the PH3N pin)
left of MP by a poly loop over MP's top, above the input pins. The foot's pin
(next to the VSS contact, where the down reach has no room) reaches up.
"""
from ..topology import build, NMOS, PMOS
from .prims import (H, ROW, SITE, GATE_L, CUT, ENDCAP, POLY_ACT, CG, PITCH, PAD, EDGE,
                    M1_PITCH, V1_LONG, V1_SHORT, N_Y0, P_Y1, PIN_Y, TAP, Geometry, Row,
                    strip, pad, track, pin_m1, dev, um, sites, frame, port_pins)

POLY_SP = 180         # GatPoly space (Gat.b)
CNT_POLY_ACT = 140    # poly contact space to Activ (Cnt.e)
M1_SP = 180           # Metal1 space (M1.b)
X_VSS = EDGE + 150    # VSS contact column: its Activ edge on the keep-in
# PMOS Activ keep-in from the cell side, as first planned for the kit pSD
# reach of sg13g2_inv_1 (0.07) + pSD.b 0.31 + Magic's pSD round pdiff 0.18.
# Other kit cells reach 0.16, so MP's pSD now reaches the side instead
# (prims.psd_to_sides); MP stays where it is, so its extraction is unchanged.
PDIFF_EDGE = 70 + 310 + 180
PP_Y = 2940           # PH3N pad centre = Metal1 track 7 x 0.42 (pin: 2.52, 2.94)


def _tree_pad_y(n_y1: int, p_y0: int) -> int:
    """Centre of the tree gates' pads: above the NMOS Activ (Gat.d for the pad,
    Cnt.e for its contact) and below MP's end cap (Gat.b), in the middle."""
    lo = n_y1 + max(POLY_ACT + PAD // 2, CNT_POLY_ACT + CUT // 2)
    hi = p_y0 - ENDCAP - POLY_SP - PAD // 2
    if lo > hi:
        raise ValueError(f"no room for the tree pads between {n_y1} and {p_y0}")
    return int(round((lo + hi) / 10.0)) * 5


def geometry(spec) -> Geometry:
    top = build(spec)
    n = spec.depth
    w_tree = max(um(d.w) for d in top.devices if d.model == NMOS)
    w_mp = um(dev(top, "MP").w)
    pre_n, ev = top.clocks

    # -- x plan: gates at the Metal2 pitch (each carries a pin), f and the
    # tree's inner nodes as uncontacted diffusion between them ---------------
    x_mf = X_VSS + CG
    x_mt = {i: x_mf + PITCH * i for i in range(1, n + 1)}
    x_x = x_mf + PITCH * (n + 1)          # clears MTn's pin by M1 space + pin
    W = sites(x_x + 150)
    while True:   # a shallow tree may leave MP and the PH3N pad no room: widen
        x_xp = min(x_x, W - PDIFF_EDGE - 150)  # MP drain X'
        x_mp, x_vdd = x_xp - CG, x_xp - 2 * CG
        # PH3N pad: the last Metal2 track whose pad keeps Gat.d to MP's Activ
        x_pp = (x_vdd - 150 - POLY_ACT - PAD // 2) // PITCH * PITCH
        if x_pp - V1_LONG >= EDGE:
            break
        W += SITE
    geo = Geometry(top.cell, W, H, top.ports)
    lo = Row(geo, False)
    frame(geo, [])                        # no poly crosses the VDD rail

    # -- NMOS strip: VSS | MF | MT1 .. MTn | X ------------------------------
    n_y1 = N_Y0 + w_tree
    p_y0 = P_Y1 - w_mp
    cols = ([("c", X_VSS), ("g", x_mf)] + [("g", x_mt[i]) for i in range(1, n + 1)]
            + [("c", x_x)])
    c_lo, c_hi = strip(lo, NMOS, N_Y0, w_tree, cols)
    lo.add("m1", X_VSS - 80, 0, X_VSS + 80, c_hi)                       # to VSS rail
    for x in [x_mf] + list(x_mt.values()):
        lo.add("poly", x - GATE_L // 2, N_Y0 - ENDCAP, x + GATE_L // 2, N_Y0)

    # Input pins: pad low over the channels; Via1 positions on the Metal1
    # tracks PIN_Y and one below (the strip has no contact there).
    pad_y = _tree_pad_y(n_y1, p_y0)
    pins = {}
    for i in range(1, n + 1):
        x = x_mt[i]
        lo.add("poly", x - GATE_L // 2, n_y1, x + GATE_L // 2, pad_y - PAD // 2)
        x1, x2 = pin_m1(x)
        y1, y2 = PIN_Y - M1_PITCH - V1_LONG, PIN_Y + V1_LONG
        pad(lo, x, pad_y, (x1, x2, y1, y2))
        pins[top.inputs[i - 1]] = lo.rect("m1", x1, y1, x2, y2)

    # Foot pin: up (the VSS contact column is one contact pitch away below),
    # Via1 ends across the pin so its top keeps M1 space to the PH3N pin.
    lo.add("poly", x_mf - GATE_L // 2, n_y1, x_mf + GATE_L // 2, PIN_Y - PAD // 2)
    t = track(x_mf)
    x1, x2 = min(t - V1_LONG, x_mf - 130), max(t + V1_LONG, x_mf + 130)
    y1, y2 = PIN_Y - 180, PIN_Y + M1_PITCH + V1_SHORT
    pad(lo, x_mf, PIN_Y, (x1, x2, y1, y2))
    pins[ev] = lo.rect("m1", x1, y1, x2, y2)

    # -- MP: VDD | PH3N | X', top-aligned under the VDD rail -----------------
    mc_lo, mc_hi = strip(lo, PMOS, p_y0, w_mp, [("c", x_vdd), ("g", x_mp), ("c", x_xp)])
    lo.add("m1", x_vdd - 80, mc_lo, x_vdd + 80, ROW)                    # VDD
    # PH3N: gate up over MP's top (Gat.d above the Activ, clear of the n-tap),
    # left along a branch and down to its pad, which sits beside MP.
    br_lo = P_Y1 + POLY_ACT
    br_hi = ROW - TAP - POLY_ACT - GATE_L            # below the n-tap Activ
    br_y = int(round((br_lo + br_hi) / 10.0)) * 5
    lo.add("poly", x_mp - GATE_L // 2, p_y0 - ENDCAP, x_mp + GATE_L // 2, p_y0)
    lo.add("poly", x_mp - GATE_L // 2, P_Y1, x_mp + GATE_L // 2, br_y + GATE_L)
    lo.add("poly", x_pp - GATE_L // 2, br_y, x_mp + GATE_L // 2, br_y + GATE_L)
    lo.add("poly", x_pp - GATE_L // 2, PP_Y + PAD // 2, x_pp + GATE_L // 2, br_y + GATE_L)
    x1, x2 = x_pp - V1_LONG, x_pp + V1_LONG
    y1, y2 = PP_Y - M1_PITCH - V1_SHORT, PP_Y + V1_SHORT
    if x2 + M1_SP > x_vdd - 80:
        raise ValueError(f"{top.cell}: PH3N pin too close to MP's VDD strap")
    pad(lo, x_pp, PP_Y, (x1, x2, y1, y2))
    pins[pre_n] = lo.rect("m1", x1, y1, x2, y2)

    # -- X: a column up from the tree's top contact, widened onto the nearest
    # Metal2 track (Via1 on each Metal1 track it crosses), then a jog at the
    # foot of MP's contacts over to the drain X' (the jog is OBS)
    t = track(x_x)
    x1, x2 = min(x_x - 80, t - V1_SHORT), max(x_x + 80, t + V1_SHORT)
    y2 = mc_lo + 160                      # jog: Metal1 minimum width (M1.a)
    lo.add("m1", x1, c_lo, x2, y2)
    lo.add("m1", x_xp - 80, mc_lo, x2, y2)
    pins[top.output] = lo.rect("m1", x1, c_lo, x2, y2)

    geo.pins = port_pins(geo, top, pins)
    return geo
