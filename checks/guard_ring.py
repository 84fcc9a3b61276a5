# Substrate guard ring check

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)

NO_RING = "no closed substrate ring around its devices"
SHARED_RING = "its ring also holds devices from outside the cell"
NO_DEVICES = "no devices (GatPoly over Activ)"


def occurrences(layout, target):
    """Every placement of the target cell as (top cell, transformation into the top)."""
    parents = set(layout.cell(target).caller_cells())

    def walk(cell, trans):
        for inst in cell.each_inst():
            for member in inst.cell_inst.each_cplx_trans():
                placed = trans * member
                if inst.cell_index == target:
                    yield placed
                elif inst.cell_index in parents:
                    yield from walk(layout.cell(inst.cell_index), placed)

    for top in layout.top_cells():
        if top.cell_index() == target:
            yield top, db.ICplxTrans()
        else:
            for trans in walk(top, db.ICplxTrans()):
                yield top, trans


def describe(layout, top, trans, name):
    # angle and mirror as in GDS, mirror about x first
    if top.name == name:
        return f"{name} (top cell)"
    x, y = trans.disp.x * layout.dbu, trans.disp.y * layout.dbu
    mirror = " mirrored" if trans.is_mirror() else ""
    return f"{name} in {top.name} at ({x:.3f}, {y:.3f}) um, r{trans.angle:g}{mirror}"


def bare_sides(ring, opening, contacts):
    """Sides of the ring without a contact, corners left out."""
    outer = ring.bbox()
    sides = {
        "bottom": db.Box(opening.left, outer.bottom, opening.right, opening.bottom),
        "top": db.Box(opening.left, opening.top, opening.right, outer.top),
        "left": db.Box(outer.left, opening.bottom, opening.left, opening.top),
        "right": db.Box(opening.right, opening.bottom, outer.right, opening.top),
    }
    on_ring = contacts.inside(ring)
    return [side for side, box in sides.items() if on_ring.overlapping(db.Region(box)).is_empty()]


def check(layout, top, trans, target):
    """The reason this placement fails, or None when its ring is good."""
    def own(layer):
        shapes = layout.cell(target).begin_shapes_rec(layout.layer(*layer))
        return db.Region(shapes).transformed(trans)

    def whole(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # collect the devices of this placement
    gates = own(GATPOLY) & own(ACTIV)
    if gates.is_empty():
        return NO_DEVICES
    devices = own(ACTIV).interacting(gates) + gates

    # Take the ring from the whole top so that a ring drawn by the parent counts too. A ring
    # whose opening also holds other devices (an outer ring around the core) is not this cell's.
    # Merge with minimum coherence, because pieces that touch only at a corner are not joined.
    rings = (whole(ACTIV) & whole(PSD) & whole(METAL1)).merged(True, 0)
    all_gates = whole(GATPOLY) & whole(ACTIV)
    contacts = whole(CONT)
    reason = NO_RING
    for polygon in rings.each():
        ring = db.Region(polygon)
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if not (devices - opening).is_empty():
                continue
            if not ((all_gates & opening) - gates).is_empty():
                reason = SHARED_RING
                continue
            missing = bare_sides(ring, opening.bbox(), contacts)
            if not missing:
                return None
            plural = "s" if len(missing) > 1 else ""
            reason = f"no contact on the {', '.join(missing)} side{plural} of its ring"
    return reason


def run(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        print(f"guard_ring: ERROR {path} holds no cell {name}")
        return 2
    placements = list(occurrences(layout, cell.cell_index()))
    if not placements:
        print(f"guard_ring: ERROR {name} is not placed under any top cell of {path}")
        return 2

    # check every placement in its top's coordinates
    failed = 0
    for top, trans in placements:
        reason = check(layout, top, trans, cell.cell_index())
        where = describe(layout, top, trans, name)
        if reason:
            failed += 1
            print(f"guard_ring: FAIL {where}: {reason}")
        else:
            print(f"guard_ring: PASS {where}: closed ring, contacts on all four sides")

    count = f"{len(placements)} placement{'s' if len(placements) > 1 else ''}"
    if failed:
        print(f"guard_ring: FAIL, {failed} of {count} of {name} in {path}")
        return 1
    print(f"guard_ring: PASS, {count} of {name} in {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the substrate guard ring of a cell.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", default="tswitch", help="cell whose ring is checked")
    args = parser.parse_args(argv)

    # report any exception as an error so that a crash never reads as a pass
    try:
        return run(args.gds, args.cell)
    except Exception as error:
        print(f"guard_ring: ERROR {args.gds}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
