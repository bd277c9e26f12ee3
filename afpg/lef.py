"""LEF abstract of a cell, written from the afpg.layout geometry (no Magic).

    python3 -m afpg.lef <cell>  -> build/<cell>/<cell>.lef

Holds the double-height SITE afpg_DoubleSite (0.48 x 7.56, SYMMETRY Y like the
kit CoreSite, so OpenROAD's initialize_floorplan -additional_sites can build its
rows on every second CoreSite row) and the MACRO: pins as their Metal1 pin
boxes, VDD/VSS on the rails (SHAPE ABUTMENT), everything else on Metal1 as OBS.
"""
import pathlib
from . import tech
from .layout import geometry
from .topology import build


def _n(v_nm: int) -> str:
    s = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rect(r) -> str:
    return f"        RECT {_n(r.x1)} {_n(r.y1)} {_n(r.x2)} {_n(r.y2)} ;"


def site_text() -> str:
    return (f"SITE {tech.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {tech.SITE_WIDTH:.2f} BY {tech.CELL_HEIGHT:.2f} ;\nEND {tech.SITE_NAME}\n")


def gate_areas(top) -> dict:
    """Gate area (um2) seen by each net, for ANTENNAGATEAREA."""
    area = {}
    for d in top.devices:
        area[d.g] = area.get(d.g, 0.0) + d.w * d.l
    return area


def obs_rects(geo) -> list:
    """Metal1 outside the pin boxes, as sorted non-overlapping rectangles (nm)."""
    import klayout.db as db
    m1 = db.Region([db.Box(r.x1, r.y1, r.x2, r.y2) for r in geo.rects if r.layer == "m1"])
    pins = db.Region([db.Box(p.rect.x1, p.rect.y1, p.rect.x2, p.rect.y2) for p in geo.pins])
    rest = (m1 - pins).merged()
    boxes = rest.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    out = []
    for poly in boxes.each():
        b = poly.bbox()
        if poly.is_box():
            out.append((b.left, b.bottom, b.right, b.top))
        else:
            raise ValueError(f"non-rectangular OBS piece {poly}")
    return sorted(out)


def macro_text(spec) -> str:
    geo = geometry(spec)
    top = build(spec)
    ga = gate_areas(top)
    c = geo.cell
    out = [f"MACRO {c}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {c} 0 0 ;",
           f"  SIZE {_n(geo.width)} BY {_n(geo.height)} ;", "  SYMMETRY X Y ;",
           f"  SITE {tech.SITE_NAME} ;"]
    for name in geo.ports:
        pins = [p for p in geo.pins if p.name == name]
        p = pins[0]
        out += [f"  PIN {name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        if name in ga:
            out += ["    ANTENNAMODEL OXIDE1 ;",
                    f"      ANTENNAGATEAREA {ga[name]:.4f} LAYER Metal1 ;"]
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [_rect(q.rect) for q in pins]
        out += ["    END", f"  END {name}"]
    obs = obs_rects(geo)
    if obs:
        out += ["  OBS", "      LAYER Metal1 ;"]
        out += [f"        RECT {_n(a)} {_n(b)} {_n(x)} {_n(y)} ;" for a, b, x, y in obs]
        out.append("  END")
    out.append(f"END {c}")
    return "\n".join(out) + "\n"


def lef_text(specs) -> str:
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS",
            "  DATABASE MICRONS 1000 ;", "END UNITS", ""]
    body = [site_text()] + [macro_text(s) for s in specs]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def main(argv=None):
    import argparse
    from .spec import parse_name
    ap = argparse.ArgumentParser(prog="python3 -m afpg.lef")
    ap.add_argument("cell")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    text = lef_text([parse_name(a.cell)])   # raises SpecError before anything is written
    dest = pathlib.Path(a.build) / a.cell / f"{a.cell}.lef"
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(".lef.tmp")
    tmp.write_text(text)
    tmp.replace(dest)
    print(f"lef {a.cell}: {dest}")


if __name__ == "__main__":
    from .cli import run
    run(main)
