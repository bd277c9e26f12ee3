"""HS-PDCMOS placement (versions v2 / v3): the cell is double height
(VSS / VDD / VSS, 7.56 um) on two kit rows:
  lower row  - function unit: NMOS tree + MND near VSS (y=0), MPF near VDD;
  upper row  - driver unit (mirrored): MPX near VDD, ME1..ME3 near VSS (7.56);
               for deep trees also MND, in a strip of its own right of the
               driver, where the row is otherwise empty (a narrower cell).
One vertical poly (PH3N) gates MPF, MPX and ME3 and crosses the VDD rail in a
gap of the n-tap; a second one carries fb from the lower row to ME1.
"""
from ..topology import build, NMOS
from .prims import (H, ROW, GATE_L, ENDCAP, CG, PITCH, PAD, ACT_SPACE, M1_PITCH,
                    V1_LONG, V1_SHORT, N_Y0, P_Y1, PIN_Y, Geometry, Row, strip, pad, track,
                    pin_m1, gate_pin, dev, um, sites, frame, port_pins)

# x plan
X_FA = 480            # tree-top contact column (fa)
X_PRE = 1000          # PH3N column: MPF, MPX, ME3 share one poly
FB_PAD_Y = 2700       # lower-row poly contact of the fb poly (row coordinate)
X_BAR_Y = 2520        # upper-row X pin bar centre, row coordinate (= 5.04 = 12*0.42)
FB_BRANCH_Y = 2450    # upper-row poly branch of fb to an upper MND, above the pins


def _discharge_up(up: Row, xg: int, x_fb_poly: int, w: int):
    """MND in the upper row: VSS contact | gate at xg | fb contact one pitch
    on (as the tree's last gate and fb contact, so pin and pad keep apart).
    fb comes as a poly branch off the fb poly at x_fb_poly, above the pins.
    Returns the gate's pin."""
    xs, xf = xg - CG, xg + PITCH
    _, c_hi = strip(up, NMOS, N_Y0, w, [("c", xs), ("g", xg), ("c", xf)])
    up.add("m1", xs - 80, 0, xs + 80, c_hi)                         # to VSS rail
    up.add("poly", xg - GATE_L // 2, N_Y0 - ENDCAP, xg + GATE_L // 2, N_Y0)
    up.add("poly", xg - GATE_L // 2, N_Y0 + w, xg + GATE_L // 2, PIN_Y - PAD // 2)
    pin = gate_pin(up, xg)
    up.add("poly", x_fb_poly - GATE_L // 2, FB_BRANCH_Y, xf + GATE_L // 2, FB_BRANCH_Y + GATE_L)
    up.add("poly", xf - GATE_L // 2, PIN_Y + PAD // 2, xf + GATE_L // 2, FB_BRANCH_Y + GATE_L)
    m = pad(up, xf, PIN_Y)
    up.add("m1", xf - 80, N_Y0 + 120, xf + 80, m[3])                 # pad down to fb contact
    return pin


def geometry(spec) -> Geometry:
    top = build(spec)
    n = spec.depth
    w_tree = max(um(d.w) for d in top.devices if d.name.startswith("MT") or d.name == "MND")
    w_eval = max(um(d.w) for d in top.devices if d.name.startswith("ME"))
    w_mpf, w_mpx = um(dev(top, "MPF").w), um(dev(top, "MPX").w)

    # -- x plan ---------------------------------------------------------------
    x_mt = {i: X_FA + PITCH * (n - i + 1) for i in range(1, n + 1)}   # MTn leftmost
    x_me2 = X_PRE + PITCH
    x_me1 = x_me2 + PITCH
    # fb contact column; at depth 1 pushed right so its route clears MPF's VDD strap
    x_fb = max(X_FA + PITCH * (n + 1), x_me1 - 40)
    x_mnd = x_fb + PITCH
    x_vss_lo = x_mnd + CG
    x_x = x_me1 + CG
    has_me3 = dev(top, "ME3") is not None
    x_vss_up = X_PRE - CG if has_me3 else x_me2 - CG

    # MND either ends the tree strip (lower row) or, where that makes the cell
    # narrower (deep trees), sits in its own strip right of the driver in the
    # upper row, which is empty there; fb then reaches it by a poly branch.
    x_mnd_up = -(-(x_x + 150 + ACT_SPACE + 150 + CG) // PITCH) * PITCH
    w_down = sites(max(x_vss_lo, x_x) + 150)
    w_up = sites(max(x_fb, x_mnd_up + PITCH) + 150)
    mnd_up = w_up < w_down
    W = w_up if mnd_up else w_down
    geo = Geometry(top.cell, W, H, top.ports)
    lo, up = Row(geo, False), Row(geo, True)
    ck = top.clocks            # (pre_n, dis, hold)

    # -- rails, taps, well ----------------------------------------------------
    frame(geo, [X_PRE, x_me1])

    # -- lower row: tree + discharge (function unit) ----------------------------
    n_y1 = N_Y0 + w_tree
    cols = [("c", X_FA)] + [("g", x_mt[i]) for i in range(n, 0, -1)] + [("c", x_fb)]
    gates_lo = [(x_mt[i], top.inputs[i - 1]) for i in range(1, n + 1)]
    if not mnd_up:
        cols += [("g", x_mnd), ("c", x_vss_lo)]
        gates_lo.append((x_mnd, ck[1]))
    c_lo, c_hi = strip(lo, NMOS, N_Y0, w_tree, cols)
    if not mnd_up:
        lo.add("m1", x_vss_lo - 80, 0, x_vss_lo + 80, c_hi)         # to VSS rail
    pins_lo = []
    for x, net in gates_lo:
        lo.add("poly", x - GATE_L // 2, N_Y0 - ENDCAP, x + GATE_L // 2, N_Y0)
        lo.add("poly", x - GATE_L // 2, n_y1, x + GATE_L // 2, PIN_Y - PAD // 2)
        pins_lo.append((net, gate_pin(lo, x)))

    # MPF: fa | PH3N | VDD, top-aligned under the VDD rail
    p_y0 = P_Y1 - w_mpf
    mc_lo, mc_hi = strip(lo, "pmos", p_y0, w_mpf,
                         [("c", X_PRE - CG), ("g", X_PRE), ("c", X_PRE + CG)])
    lo.add("poly", X_PRE - GATE_L // 2, p_y0 - ENDCAP, X_PRE + GATE_L // 2, p_y0)
    lo.add("m1", X_PRE + CG - 80, mc_lo, X_PRE + CG + 80, ROW)       # VDD
    # fa: tree-top contact up to the MPF drain
    lo.add("m1", X_FA - 80, c_lo, X_FA + 80, mc_hi)
    lo.add("m1", X_FA - 80, mc_lo, X_PRE - CG + 80, mc_hi)
    # fb: contact column up to the poly pad of the fb poly, which rises to ME1
    m = pad(lo, x_me1, FB_PAD_Y)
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
    pu_lo, pu_hi = strip(up, "pmos", up_p_y0, w_mpx,
                         [("c", X_PRE - CG), ("g", X_PRE), ("c", X_PRE + CG)])
    xc_lo, xc_hi = strip(up, NMOS, up_n_y0, w_eval,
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
        x1, x2 = pin_m1(x)
        y1, y2 = PIN_Y - 180, PIN_Y + 180
        if has_me3 and net == ck[0]:
            x1, x2 = track(x) - PITCH - V1_LONG, track(x) + V1_LONG
        elif has_me3:
            x1, y1 = track(x) - V1_LONG, PIN_Y - M1_PITCH - V1_SHORT
        pad(up, x, PIN_Y, (x1, x2, y1, y2))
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
    geo.pins = port_pins(geo, top, by_name)
    return geo
