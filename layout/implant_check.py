# ==============================================================================
# implant_check.py          Implant enclosure of diffusion and taps
# ==============================================================================
# Neither the kit's KLayout deck nor Magic's rules check nsd.5a and psd.5a, so
# this script checks them on the drawn cells. Diffusion under both implants
# (a butted junction) is refused, not judged, because the rules exempt the
# butting edge.

import sys

import klayout.db as db

from bitcell_tile import LAYERS

IMPLANTS = {"nsd.5a": "nsdm", "psd.5a": "psdm"}
ENCLOSURE_UM = 0.125


class ImplantCheckError(Exception):
    pass


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def violations(path):
    """Violations of each rule in the GDS's top cell, placed on the diffusion's edge, in um."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ImplantCheckError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImplantCheckError(f"{path}: {len(tops)} top cells, expected 1")
    cell = tops[0]

    active = (region(layout, cell, "diff") + region(layout, cell, "tap")).merged()
    if active.is_empty():
        raise ImplantCheckError(f"{path}: no diffusion or tap to judge")
    implants = {rule: region(layout, cell, name) for rule, name in IMPLANTS.items()}

    # Every island under exactly one implant
    n_active = active.interacting(implants["nsd.5a"])
    p_active = active.interacting(implants["psd.5a"])
    butted = n_active & p_active
    if not butted.is_empty():
        box = butted.bbox()
        raise ImplantCheckError(f"{path}: diffusion under both nsdm and psdm at "
                                f"({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) um "
                                "is not judged")
    bare = active.not_interacting(implants["nsd.5a"]).not_interacting(implants["psd.5a"])

    found = {"implant": [polygon.bbox().center() for polygon in bare.each()]}
    limit = round(ENCLOSURE_UM / layout.dbu)
    for rule, islands in (("nsd.5a", n_active), ("psd.5a", p_active)):
        implant = implants[rule]
        pairs = implant.enclosing_check(islands, limit)
        places = [pair.second.bbox().center() for pair in pairs.each()]
        places += [polygon.bbox().center() for polygon in (islands - implant).each()]
        found[rule] = places
    return cell.name, {rule: [(p.x * layout.dbu, p.y * layout.dbu) for p in places]
                       for rule, places in found.items()}


def report(path):
    name, found = violations(path)
    lines = []
    for rule, places in found.items():
        what = (f"min. enclosure of diffusion or tap by {IMPLANTS[rule]}: {ENCLOSURE_UM} um"
                if rule in IMPLANTS else "diffusion or tap under no implant")
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in sorted(places)[:4])
        more = f" and {len(places) - 4} more" if len(places) > 4 else ""
        lines.append(f"{name}/{rule}: {len(places)} of '{what}'" + (f" at {shown}{more}" if places else ""))
    return sum(len(places) for places in found.values()), lines


def main(paths):
    if not paths:
        print("implant_check: no GDS given")
        return 2
    total = 0
    for path in paths:
        try:
            count, lines = report(path)
        except ImplantCheckError as error:
            print(f"implant_check: {error}")
            return 2
        total += count
        print("\n".join(lines))
    print(f"implant_check: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
