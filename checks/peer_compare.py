# Peer layer areas

import os

GRID = 5
DBU = 0.001

MOS_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "ThickGateOx": (44, 0),
    "pSD": (14, 0),
    "nSD": (7, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
}

MIM_LAYERS = {
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}


def compare(first, second):
    """Return {layer: (first area, second area)} for every layer whose areas differ.

    Areas are whole nm². They are compared exactly, because on a 5 nm grid the
    smallest possible difference, one edge moved by one step, is already 25 nm².
    """
    if set(first) != set(second):
        odd = ", ".join(sorted(set(first) ^ set(second)))
        raise ValueError(f"the two sets of areas name different layers ({odd})")
    for label, areas in (("first", first), ("second", second)):
        for layer, area in areas.items():
            if isinstance(area, bool) or not isinstance(area, int) or area < 0:
                raise ValueError(f"{layer} in the {label} set has area {area!r}, not a whole number of nm²")
    return {layer: (first[layer], second[layer]) for layer in sorted(first) if first[layer] != second[layer]}


def read_gds(path):
    """Read a GDS file with a 1 nm database unit and return (layout, its only top cell)."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected {DBU} um")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


def merged(layout, cell, layer):
    """Merged region of one (layer, datatype) under a cell, empty if the layer is absent."""
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def regions(layout, cell, layers):
    return {name: merged(layout, cell, layer) for name, layer in layers.items()}


def areas(layer_regions):
    return {name: int(region.area()) for name, region in layer_regions.items()}


def layer_areas(path, layers):
    """Merged area in nm² of every named layer of a GDS file."""
    layout, cell = read_gds(path)
    return areas(regions(layout, cell, layers))


def gate(layer_regions):
    """Channel region, GatPoly AND Activ."""
    return layer_regions["GatPoly"] & layer_regions["Activ"]


def enclosure_faults(inner, outer, distance):
    """Places where outer encloses inner by less than distance, or not at all."""
    return (inner - outer).count() + inner.enclosed_check(outer, distance).count()


def off_grid(layer_regions):
    """Number of vertices off the 5 nm grid over all the given regions."""
    return sum(region.grid_check(GRID, GRID).count() for region in layer_regions.values())
