# Peer layer areas, rules and pending rows

import os
import re
import subprocess

DBU = 0.001
GATE = "gate"
PENDING_PREFIX = "skold:miss:peer_"
UNITS = ("nm", "nm2")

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


def relative(pair):
    """Relative difference of (skold, PCell) areas, infinite over an empty PCell layer."""
    skold, pcell = pair
    return abs(skold - pcell) / pcell if pcell else float("inf")


def worst(candidates):
    """The (size, pair) with the largest relative difference, then the largest absolute one.

    A full tie goes to the smallest size tuple, so that the order of the run never
    decides which size a miss is reported at.
    """
    if not candidates:
        raise ValueError("no differences to choose the worst from")
    return min(candidates, key=lambda item: (-relative(item[1]), -abs(item[1][0] - item[1][1]), item[0]))


# GDS input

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


def layer(drawn, name):
    return gate(drawn) if name == GATE else drawn[name]


def off_grid(layer_regions, grid):
    """Number of vertices off the grid over all the given regions."""
    return sum(region.grid_check(grid, grid).count() for region in layer_regions.values())


# rule measurements

def enclosure_faults(inner, outer, distance):
    """Places where outer encloses inner by less than distance, or not at all."""
    return (inner - outer).count() + inner.enclosed_check(outer, distance).count()


class Enclosure:
    unit = "nm"

    def __init__(self, inner, outer):
        self.inner, self.outer = inner, outer

    def faults(self, drawn, value):
        return enclosure_faults(layer(drawn, self.inner), drawn[self.outer], value)


class Width:
    unit = "nm"

    def __init__(self, name):
        self.name = name

    def faults(self, drawn, value):
        return drawn[self.name].width_check(value).count()


class LeastArea:
    unit = "nm2"

    def __init__(self, name):
        self.name = name

    def faults(self, drawn, value):
        return drawn[self.name].with_area(0, value, False).count()


# kit rule table

def parse_rules(text):
    """Read `skold rules` output, one `NAME VALUE UNIT` a line, into {name: (value, unit)}."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not re.fullmatch(r"[1-9][0-9]*", fields[1]) or fields[2] not in UNITS:
            raise ValueError(f"rule table line {number} is not NAME VALUE UNIT: {line!r}")
        name, value, unit = fields
        if name in table:
            raise ValueError(f"rule table names {name} twice (line {number})")
        table[name] = (int(value), unit)
    if not table:
        raise ValueError("rule table is empty")
    return table


def read_rules(skold):
    """The rule table of the pdk module, from `skold rules`."""
    try:
        run = subprocess.run([skold, "rules"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"{skold} rules did not run ({error})") from None
    if run.returncode != 0:
        message = run.stderr.strip() or "no message"
        raise RuntimeError(f"{skold} rules exited with {run.returncode} ({message})")
    try:
        return parse_rules(run.stdout)
    except ValueError as error:
        raise RuntimeError(f"{skold} rules: {error}") from None


def rule_values(table, needed):
    """{name: value} of every needed rule, each in the unit that its measurement takes."""
    missing = sorted(name for name in needed if name not in table)
    if missing:
        raise RuntimeError(f"the rule table has no {', '.join(missing)}")
    for name, unit in needed.items():
        if table[name][1] != unit:
            raise RuntimeError(f"rule {name} is given in {table[name][1]}, expected {unit}")
    return {name: table[name][0] for name in needed}


# pending rows

def pending_key(kind, layer_name):
    return f"{PENDING_PREFIX}{kind}_{layer_name.lower()}"


def parse_pending(text):
    """{key: text} of every peer row of the pending list."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(PENDING_PREFIX):
            continue
        key = fields[0]
        if key in rows:
            raise ValueError(f"pending line {number} lists {key} a second time")
        if len(fields) < 2:
            raise ValueError(f"pending line {number}: {key} gives no reason")
        rows[key] = fields[1].strip()
    return rows


def read_pending(path):
    if not path:
        raise RuntimeError("no pending file given (-rd pending=signoff/pending)")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise RuntimeError(f"pending file {path} is unreadable ({error})") from None
    try:
        return parse_pending(text)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None


def names_rule(text, rule):
    """Whether a row's text names the rule as a word of its own (M1.d, not M1.d1)."""
    return re.search(rf"(?<![\w.]){re.escape(rule)}(?!\w)", text) is not None


def judge_pending(differing, rows, undecided=()):
    """Failures of the two-way rule between differing layers and pending rows.

    differing maps (kind, layer) to the rules the difference follows from. A layer
    that differs needs a row, and that row must name each of those rules. A row
    under which nothing differs is stale, unless its kind is in undecided, where a
    size was not compared and the run fails for that already.
    """
    failures = []
    for (kind, layer_name), rules in differing.items():
        key = pending_key(kind, layer_name)
        if key not in rows:
            reason = f" (it follows from {', '.join(rules)})" if rules else ""
            failures.append(f"{kind} {layer_name} differs and is not listed as {key}{reason}")
            continue
        unnamed = [rule for rule in rules if not names_rule(rows[key], rule)]
        if unnamed:
            failures.append(
                f"{key} does not name {', '.join(unnamed)}, which skold meets and the PCell breaks"
            )
    listed = {pending_key(kind, layer_name): kind for kind, layer_name in differing}
    for key in rows:
        if key in listed:
            continue
        kind = key[len(PENDING_PREFIX):].split("_", 1)[0]
        if kind in undecided:
            failures.append(f"{key} cannot be judged, because a {kind} size was not compared")
        else:
            failures.append(f"{key} is listed but nothing differs under it: remove the row")
    return failures
