# Peer geometry against SG13_dev

import os
import subprocess
import sys
import tempfile
import textwrap

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import peer_compare as peer  # noqa: E402

TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "cmim": "cmim"}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "cmim": "cap_cmim"}
MOS = ("nmos", "pmos")

# kind, W over all fingers, L and fingers, in nm
SIZES = [
    ("nmos", 300, 450, 1),
    ("nmos", 1000, 450, 1),
    ("nmos", 2000, 1000, 2),
    ("nmos", 6000, 600, 3),
    ("nmos", 100000, 10000, 10),
    ("pmos", 300, 400, 1),
    ("pmos", 2000, 400, 2),
    ("pmos", 2000, 1000, 2),
    ("pmos", 6000, 600, 3),
    ("pmos", 100000, 10000, 10),
    ("cmim", 1640, 1640, 1),
    ("cmim", 5000, 5000, 1),
    ("cmim", 3000, 8000, 1),
    ("cmim", 12600, 12600, 1),
    ("cmim", 70000, 70000, 1),
]

SECTIONS = {"TGO": "5.7", "pSD": "5.10", "NW": "5.1", "M1": "5.16", "TV1": "5.21", "TM1": "5.22", "MIM": "6.11"}

# rule, kinds, layer it bears on, what is measured, measurement
RULES = [
    ("TGO.a", MOS, "ThickGateOx", "ThickGateOx enclosure of Activ", peer.Enclosure("Activ", "ThickGateOx")),
    ("TGO.c", MOS, "ThickGateOx", "ThickGateOx enclosure of the gate (GatPoly AND Activ)",
     peer.Enclosure(peer.GATE, "ThickGateOx")),
    ("pSD.c", ("pmos",), "pSD", "pSD enclosure of Activ", peer.Enclosure("Activ", "pSD")),
    ("pSD.i1", ("pmos",), "pSD", "pSD enclosure of the gate", peer.Enclosure(peer.GATE, "pSD")),
    ("NW.c1", ("pmos",), "NWell", "NWell enclosure of Activ", peer.Enclosure("Activ", "NWell")),
    ("M1.a", MOS, "Metal1", "Metal1 width", peer.Width("Metal1")),
    ("M1.d", MOS, "Metal1", "area of each Metal1 island", peer.LeastArea("Metal1")),
    ("MIM.c", ("cmim",), "Metal5", "Metal5 enclosure of MIM", peer.Enclosure("MIM", "Metal5")),
    ("MIM.d", ("cmim",), "Vmim", "MIM enclosure of Vmim", peer.Enclosure("Vmim", "MIM")),
    ("TV1.d", ("cmim",), "TopMetal1", "TopMetal1 enclosure of Vmim", peer.Enclosure("Vmim", "TopMetal1")),
    ("TM1.a", ("cmim",), "TopMetal1", "TopMetal1 width", peer.Width("TopMetal1")),
]

# layers whose extent is described on all four sides, the others above and below only
OUTLINES = {"ThickGateOx", "pSD", "NWell", "Activ", "MIM", "Metal5", "TopMetal1", "Vmim"}


def say(text):
    # KLayout's console is ASCII under a C locale, so µ and ² are spelt out
    print(text.replace("µ", "u").replace("²", "2"), flush=True)


def wrap(paragraph):
    return textwrap.fill(paragraph, width=100, break_on_hyphens=False)


def microns(nm):
    return f"{nm / 1000:g}"


def square_microns(area):
    return f"{area // 1_000_000}.{area % 1_000_000:06d}"


def size_label(kind, w, l, fingers):
    label = f"W {microns(w)} µm, L {microns(l)} µm"
    return label + (f", ng {fingers}" if kind in MOS else "")


def layers_of(kind):
    return peer.MOS_LAYERS if kind in MOS else peer.MIM_LAYERS


def layer_names(layers):
    return [f"{name} {number}/{datatype}" for name, (number, datatype) in layers.items()]


def reference_of(kind):
    return "Activ" if kind in MOS else "MIM"


def needed_rules():
    """Every rule that the run reads from skold, with the unit its measurement takes."""
    needed = {rule: measure.unit for rule, _, _, _, measure in RULES}
    needed["grid"] = "nm"
    return needed


def value_text(rule, limits):
    measure = next(entry[4] for entry in RULES if entry[0] == rule)
    scale, unit = (1e6, "µm²") if measure.unit == "nm2" else (1e3, "µm")
    digits = f"{limits[rule] / scale:.6f}".rstrip("0")
    whole, fraction = digits.split(".")
    return f"{whole}.{fraction.ljust(2, '0')} {unit}"


def draw_skold(skold, kind, w, l, fingers, folder):
    path = os.path.join(folder, f"{kind}_{w}_{l}_{fingers}.gds")
    command = [skold, "device", kind, "--w", microns(w), "--l", microns(l)]
    if kind in MOS:
        command += ["--fingers", str(fingers)]
    command += ["--out", path]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"skold did not run ({error})") from None
    if run.returncode != 0:
        message = run.stderr.strip() or "no message"
        raise RuntimeError(f"skold exited with {run.returncode} ({message})")
    return peer.read_gds(path)


def draw_pcell(kind, w, l, fingers):
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    parameters = {"w": microns(w) + "u", "l": microns(l) + "u"}
    if kind in MOS:
        parameters["ng"] = str(fingers)
    cell = layout.create_cell(PCELLS[kind], LIBRARY, parameters)
    if cell is None:
        raise RuntimeError(f"PCell {PCELLS[kind]} not found in {LIBRARY}")
    return layout, cell


def check_size(kind, w, l, drawn, side):
    """Refuse a drawing whose channel or MIM area is not W·L, so that both sides are the same device."""
    area = int(peer.gate(drawn).area()) if kind in MOS else int(drawn["MIM"].area())
    if area != w * l:
        what = "gate" if kind in MOS else "MIM"
        raise RuntimeError(f"{side} {what} area is {area} nm², not W·L = {w * l} nm²")


def margins(region, reference):
    """Extent beyond the reference box as (left, bottom, right, top) in nm."""
    box, ref = region.bbox(), reference.bbox()
    return (ref.left - box.left, ref.bottom - box.bottom, box.right - ref.right, box.top - ref.top)


def facts(kind, drawn):
    """Extent, count and least sizes of every layer, for the written description."""
    reference = drawn[reference_of(kind)]
    result = {}
    for name, region in drawn.items():
        if region.is_empty():
            result[name] = {"count": 0}
            continue
        box, ref = region.bbox(), reference.bbox()
        entry = {
            "count": region.count(),
            "margins": margins(region, reference),
            "span": (box.bottom - ref.bottom, box.top - ref.bottom, ref.height()),
        }
        if name == "Cont":
            entry["off_activ"] = region.not_interacting(drawn["Activ"]).count()
        if name == "Metal1":
            entry["widths"] = sorted({min(p.bbox().width(), p.bbox().height()) for p in region.each()})
            entry["smallest"] = min(p.area() for p in region.each())
        result[name] = entry
    return result


def measure_rules(kind, drawn, limits):
    """Fault count of every rule that bears on this kind of device."""
    return {
        rule: measure.faults(drawn, limits[rule])
        for rule, kinds, _, _, measure in RULES
        if kind in kinds
    }


def compare_drawings(kind, w, l, skold_drawing, pcell_drawing, limits):
    """Compare two drawings of one size, each a (layout, top cell)."""
    layers = layers_of(kind)
    skold = peer.regions(*skold_drawing, layers)
    pcell = peer.regions(*pcell_drawing, layers)
    check_size(kind, w, l, skold, "skold")
    check_size(kind, w, l, pcell, "PCell")

    # align the reference layers before the XOR, since the two origins are free
    reference = reference_of(kind)
    shift = pcell[reference].bbox().p1 - skold[reference].bbox().p1
    moved = {name: region.moved(shift) for name, region in skold.items()}
    xor = {name: int((moved[name] ^ pcell[name]).area()) for name in layers}

    skold_faults = measure_rules(kind, skold, limits)
    pcell_faults = measure_rules(kind, pcell, limits)
    return {
        "skold": peer.areas(skold),
        "pcell": peer.areas(pcell),
        "xor": xor,
        "differences": peer.compare(peer.areas(skold), peer.areas(pcell)),
        "rules": {rule: (skold_faults[rule], pcell_faults[rule]) for rule in skold_faults},
        "facts": {"skold": facts(kind, skold), "pcell": facts(kind, pcell)},
        "off_grid": {"skold": peer.off_grid(skold, limits["grid"]), "pcell": peer.off_grid(pcell, limits["grid"])},
        "top": skold_drawing[1].name,
    }


def compare_size(skold, kind, w, l, fingers, folder, limits):
    return compare_drawings(kind, w, l, draw_skold(skold, kind, w, l, fingers, folder), draw_pcell(kind, w, l, fingers), limits)


def setup_errors(skold):
    errors = []
    if not (os.path.isfile(skold) and os.access(skold, os.X_OK)):
        errors.append(f"{skold} is missing, build it with cargo build --release")
    if not db.Technology.has_technology(TECHNOLOGY):
        errors.append(f"KLayout has no {TECHNOLOGY} technology, set KLAYOUT_PATH to the kit's klayout directory")
    elif db.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        errors.append(f"KLayout has no {LIBRARY} library for {TECHNOLOGY}")
    return errors


def compared(results, kind=None):
    return [(size, result) for size, result in results if "error" not in result and kind in (None, size[0])]


def misses(results):
    """Worst size of every (kind, layer) that differs, by relative difference."""
    found = {}
    for size, result in compared(results):
        for layer, pair in result["differences"].items():
            found.setdefault((size[0], layer), []).append((size, pair))
    order = {kind: index for index, kind in enumerate(PCELLS)}
    return sorted(
        ((key, peer.worst(candidates)) for key, candidates in found.items()),
        key=lambda item: (order[item[0][0]], list(layers_of(item[0][0])).index(item[0][1])),
    )


def standing(kind, layer, results):
    """Per rule bearing on the layer: sizes where only the PCell breaks it, where skold does, where the PCell does."""
    rows = compared(results, kind)
    entries = []
    for rule, kinds, on, _, _ in RULES:
        if kind not in kinds or on != layer:
            continue
        entries.append((
            rule,
            [size for size, result in rows if result["rules"][rule][0] == 0 < result["rules"][rule][1]],
            [size for size, result in rows if result["rules"][rule][0] > 0],
            [size for size, result in rows if result["rules"][rule][1] > 0],
        ))
    return entries


def follows_from(kind, layer, results):
    """Rules that skold meets and the PCell breaks at some size where the layer differs."""
    differing = {size for size, result in compared(results, kind) if layer in result["differences"]}
    return [rule for rule, pcell_only, _, _ in standing(kind, layer, results) if differing & set(pcell_only)]


def faults(results, limits):
    """Every reason to fail other than the pending rows."""
    found = []
    for size, result in sorted(results, key=lambda item: item[0]):
        if "error" in result:
            found.append(f"{MODELS[size[0]]} {size_label(*size)} not compared: {result['error']}")
    for rule, kinds, _, what, _ in RULES:
        for kind in kinds:
            rows = compared(results, kind)
            broken = sorted(size for size, result in rows if result["rules"][rule][0] > 0)
            if broken:
                found.append(
                    f"skold breaks {rule} ({value_text(rule, limits)}, {what}) on {MODELS[kind]} at "
                    f"{len(broken)} of {len(rows)} sizes ({'; '.join(size_label(*size) for size in broken)})"
                )
    for size, result in sorted(compared(results), key=lambda item: item[0]):
        for side, name in (("skold", "skold"), ("pcell", PCELLS[size[0]])):
            if result["off_grid"][side]:
                found.append(
                    f"{name} draws {counted(result['off_grid'][side], 'vertex', 'vertices')} off the "
                    f"{limits['grid']} nm grid at {MODELS[size[0]]} {size_label(*size)}"
                )
    return found


def judgement(results, rows, limits):
    """Every failure of the run, pending rows judged both ways."""
    differing = {(kind, layer): follows_from(kind, layer, results) for (kind, layer), _ in misses(results)}
    undecided = {size[0] for size, result in results if "error" in result}
    return faults(results, limits) + peer.judge_pending(differing, rows, undecided)


def counted(count, noun, plural=None):
    return f"{count} {noun if count == 1 else plural or noun + 's'}"


def describe_extent(layer, entry, reference):
    """Edge offsets from the reference layer, positive outward."""
    if not entry.get("margins"):
        return "nothing on this layer"
    left, bottom, right, top = entry["margins"]
    if layer not in OUTLINES:
        low, high, height = entry["span"]
        return f"{counted(entry['count'], 'shape')} spanning y = {low} to {high} nm, where the {reference} spans y = 0 to {height} nm"
    if left == right == bottom == top:
        return f"{counted(entry['count'], 'shape')} with its edges {left:+d} nm from the {reference} edges on every side (positive outward)"
    if left == right and bottom == top:
        return (
            f"{counted(entry['count'], 'shape')} with its edges {left:+d} nm from the {reference} edges at the left and right "
            f"and {bottom:+d} nm at the bottom and top (positive outward)"
        )
    return (
        f"{counted(entry['count'], 'shape')} with its edges {left:+d}, {bottom:+d}, {right:+d} and {top:+d} nm from the "
        f"{reference} edges (left, bottom, right, top, positive outward)"
    )


def describe_layer(kind, layer, result):
    reference = reference_of(kind)
    skold, pcell = result["facts"]["skold"][layer], result["facts"]["pcell"][layer]
    lines = [
        f"At that size skold draws {describe_extent(layer, skold, reference)}. The PCell draws "
        f"{describe_extent(layer, pcell, reference)}."
    ]
    if layer == "Cont":
        lines.append(
            f"Off the Activ, skold has {counted(skold.get('off_activ', 0), 'contact')} and the PCell "
            f"{pcell.get('off_activ', 0)}."
        )
    if layer == "Metal1" and "widths" in skold and "widths" in pcell:
        lines.append(
            f"The narrowest Metal1 shape is {skold['widths'][0]} nm across in skold's drawing and "
            f"{pcell['widths'][0]} nm in the PCell's, and the smallest Metal1 islands are "
            f"{square_microns(skold['smallest'])} µm² and {square_microns(pcell['smallest'])} µm²."
        )
    return " ".join(lines)


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def citation(rule, limits):
    return f"{rule} ({value_text(rule, limits)}, SG13G2 layout rules, section {SECTIONS[rule.split('.')[0]]})"


def verdict(kind, layer, results, limits):
    """Say whether the difference follows from a rule that skold meets and the PCell breaks."""
    total = len(compared(results, kind))
    differing = {size for size, result in compared(results, kind) if layer in result["differences"]}
    entries = standing(kind, layer, results)
    if not entries:
        return "No rule was measured on this layer, so the difference is counted as a drawing choice."
    sentences = []
    for rule, pcell_only, skold_breaks, pcell_breaks in entries:
        explained = [size for size in pcell_only if size in differing]
        if explained:
            sentences.append(
                f"At {joined([size_label(*size) for size in explained])} the difference follows from "
                f"{citation(rule, limits)}, which skold meets and the PCell breaks."
            )
        if skold_breaks:
            also = f"the PCell at {len(pcell_breaks)} of {total}" if pcell_breaks else "the PCell at none"
            sentences.append(
                f"skold breaks {citation(rule, limits)} at {len(skold_breaks)} of {total} sizes and {also}, "
                "so this difference does not follow from a rule that skold meets."
            )
    met = joined([entry[0] for entry in entries])
    if not sentences and not any(pcell_breaks for *_, pcell_breaks in entries):
        sentences.append(f"Both meet {met} at every size, so the difference is a drawing choice.")
    elif not sentences:
        sentences.append(f"Where it differs, both meet {met}, so the difference is a drawing choice.")
    elif not any(skold_breaks for _, _, skold_breaks, _ in entries):
        explained = {size for _, pcell_only, _, _ in entries for size in pcell_only}
        others = len(differing - explained)
        if others:
            sentences.append(
                f"Where else it differs ({counted(others, 'size')}), both meet {met}, and the difference is a "
                "drawing choice there."
            )
    return " ".join(sentences)


def listing(kind, layer, results, rows):
    key = peer.pending_key(kind, layer)
    if key not in rows:
        return f"This layer has no row `{key}` in the pending list, which fails the run."
    unnamed = [rule for rule in follows_from(kind, layer, results) if not peer.names_rule(rows[key], rule)]
    if unnamed:
        return f"It is listed as `{key}`, but the row does not name {joined(unnamed)}, which fails the run."
    return f"It is listed as `{key}`."


def area_table(kind, results):
    lines = [
        "| Size | Layer | skold (µm²) | PCell (µm²) | XOR (µm²) | Result |",
        "|---|---|---:|---:|---:|---|",
    ]
    for size, result in results:
        if size[0] != kind:
            continue
        label = size_label(*size)
        if "error" in result:
            lines.append(f"| {label} | every layer | | | | not compared: {result['error']} |")
            continue
        for layer in layers_of(kind):
            skold, pcell = result["skold"][layer], result["pcell"][layer]
            outcome = "equal" if skold == pcell else "**differs**"
            lines.append(
                f"| {label} | {layer} | {square_microns(skold)} | {square_microns(pcell)} | "
                f"{square_microns(result['xor'][layer])} | {outcome} |"
            )
    return "\n".join(lines)


def rule_table(results, limits):
    lines = [
        "| Rule | Value | Section | Measured | Devices | skold meets | PCell meets |",
        "|---|---|---|---|---|---:|---:|",
    ]
    for rule, kinds, _, measured, _ in RULES:
        for kind in kinds:
            rows = compared(results, kind)
            skold = sum(1 for _, result in rows if result["rules"][rule][0] == 0)
            pcell = sum(1 for _, result in rows if result["rules"][rule][1] == 0)
            lines.append(
                f"| {rule} | {value_text(rule, limits)} | {SECTIONS[rule.split('.')[0]]} | {measured} | {MODELS[kind]} | "
                f"{skold} of {len(rows)} | {pcell} of {len(rows)} |"
            )
    return "\n".join(lines)


def summary_line(results):
    equal = sum(
        1 for _, result in compared(results)
        if not result["differences"] and not any(result["off_grid"].values())
    )
    return f"peer: {equal} of {len(results)} devices equal on every layer"


def document(results, rows, failures, limits):
    failed = [(size, result) for size, result in results if "error" in result]
    off_grid = sum(sum(result["off_grid"].values()) for _, result in compared(results))
    if off_grid:
        grid = f"{off_grid} vertices lie off the {limits['grid']} nm grid in this run, which fails the run. On the grid, "
    else:
        grid = f"Every vertex of both drawings lies on the {limits['grid']} nm grid, as the run checks, so "
    tops = sorted({f"`{result['top']}` ({MODELS[size[0]]})" for size, result in compared(results)})
    method = (
        "Areas are whole nm² (the database unit is 1 nm) of the merged shapes of one layer, and two areas "
        f"are equal only when they are identical. {grid}moving one edge of length E by one grid step changes "
        f"an area by {limits['grid']}·E nm², never less than {limits['grid'] ** 2} nm², and no difference of a "
        "grid step can be rounded away. Equal areas need not be equal shapes, so the tables also give the area "
        "of the XOR of the two layers after the Activ (or MIM) of both drawings is brought to the same corner. "
        f"The top cells that skold wrote are {joined(tops) if tops else 'none'}."
    )
    mos = compared(results, "nmos") + compared(results, "pmos")
    layer_paragraph = (
        f"The MOS devices are compared on {joined(layer_names(peer.MOS_LAYERS))}, and the MIM capacitors on "
        f"{joined(layer_names(peer.MIM_LAYERS))}. "
        "The PCell's pin, text and marker layers are not compared. Neither drawing has ties or a guard ring (the "
        "skold architecture, section 6, compares those apart from the device)."
    )
    if mos and all(result["skold"]["nSD"] == result["pcell"]["nSD"] == 0 for _, result in mos):
        layer_paragraph += " Neither draws nSD either, because the n+ implant is implied wherever pSD is absent."

    summary = [
        "| Device | Size | Equal layers | Differing layers |",
        "|---|---|---|---|",
    ]
    for size, result in results:
        if "error" in result:
            summary.append(f"| {MODELS[size[0]]} | {size_label(*size)} | not compared | {result['error']} |")
            continue
        layers = list(layers_of(size[0]))
        equal = [layer for layer in layers if layer not in result["differences"]]
        differing = [layer for layer in layers if layer in result["differences"]]
        summary.append(
            f"| {MODELS[size[0]]} | {size_label(*size)} | {', '.join(equal) or 'none'} | {', '.join(differing) or 'none'} |"
        )

    sections = []
    for (kind, layer), (size, pair) in misses(results):
        result = dict(results)[size]
        share = sum(1 for _, r in compared(results, kind) if layer in r["differences"])
        paragraphs = [
            f"{layer} differs on {share} of {len(compared(results, kind))} sizes. The largest relative difference "
            f"is at {size_label(*size)}, with {square_microns(pair[0])} µm² from skold against "
            f"{square_microns(pair[1])} µm² from {PCELLS[kind]}.",
            describe_layer(kind, layer, result),
            verdict(kind, layer, results, limits) + " " + listing(kind, layer, results, rows),
        ]
        sections.append(f"### {MODELS[kind]} {layer}\n\n" + "\n\n".join(map(wrap, paragraphs)))

    if failures:
        outcome = "This run failed on these counts:\n\n" + "\n".join(f"- {failure}" for failure in failures)
    else:
        outcome = wrap(
            "This run passed. skold meets every measured rule at every size, every vertex lies on the grid, every "
            "layer that differs is listed with the rules it follows from, and every peer row of the pending list "
            "has a difference under it."
        )

    text = f"""# Peer geometry against the SG13_dev PCells

skold draws its own sg13_hv_nmos, sg13_hv_pmos and cap_cmim devices rather than placing the kit's
PCells. To catch a device that skold draws wrongly, each of five sizes of every kind is drawn
twice, once by `skold device` and once by the kit's KLayout PCell of the same size (nmosHV,
pmosHV and cmim from the SG13_dev library), and the merged area of every device layer is compared.
A layer that differs on one kind of device is a miss, and each miss must be listed in the pending
list (signoff/pending). `make peer` writes this page into build/doc/, and `make reports` copies it
here. signoff compares the copy with each fresh build, so a page that no longer matches skold's
drawing fails. The run needs target/release/skold, KLayout and the kit, and nothing else.

## How the areas are compared

{wrap(layer_paragraph)}

W is the total width over all fingers on both sides, and the PCell's `w` is the same total, as its
drawn Activ shows. Before a size is compared, both drawings must have a gate area (GatPoly AND
Activ) of exactly W·L, or a MIM area of exactly W·L for cmim. A drawing that fails this, or any tool
or file that fails, leaves the size "not compared".

{wrap(method)}

## When the run fails

`make peer` writes this page and then exits non-zero when one of these holds:

- A size is not compared.
- skold's drawing breaks a rule of the table under "Rule measurements" at any size.
- A vertex of either drawing lies off the grid.
- A layer differs on a kind of device and the pending list has no row
  `skold:miss:peer_KIND_LAYER` for it (for example `skold:miss:peer_nmos_metal1`).
- The difference follows from a rule that skold meets and the PCell breaks, and its row does not
  name that rule.
- A `skold:miss:peer_` row is listed under which nothing differs.

The rule values and the grid are read from `skold rules`, the table that skold draws to. The run
fails before it draws anything when that table cannot be read, lacks a rule, or when the pending
list is missing or unreadable.

## Results

{summary_line(results)}.

{chr(10).join(summary)}

{outcome}

### sg13_hv_nmos against nmosHV

{area_table('nmos', results)}

### sg13_hv_pmos against pmosHV

{area_table('pmos', results)}

### cap_cmim against cmim

{area_table('cmim', results)}

## Differences

Each layer that differs on one kind of device is described once, at its size with the largest
relative difference. The rule figures come from single-rule measurements with klayout.db on the
bare devices (listed under "Rule measurements" below). They are not the kit's DRC run, and they
show only whether a difference follows from a rule that skold meets and the PCell breaks.

{chr(10).join(chr(10) + s for s in sections).strip() if sections else 'No layer differs.'}

## Rule measurements

A size meets a rule when the measurement finds no fault on it. Vmim is measured under the TopVia1
rules, because it takes the place of TopVia1 inside a MIM device (SG13G2 layout rules, section 6.11).

{rule_table(results, limits)}
"""
    if failed:
        text += "\n## Sizes not compared\n\n" + "\n".join(
            f"- {MODELS[size[0]]} {size_label(*size)}: {result['error']}" for size, result in failed
        ) + "\n"
    return text


def main(skold, out, pending, sizes=SIZES):
    errors = setup_errors(skold)
    if errors:
        for error in errors:
            say(f"peer: error: {error}")
        say("peer: nothing compared")
        return 1

    # read the rule table and the pending rows
    try:
        limits = peer.rule_values(peer.read_rules(skold), needed_rules())
        rows = peer.read_pending(pending)
    except RuntimeError as error:
        say(f"peer: error: {error}")
        say("peer: nothing compared")
        return 1
    say(f"peer: read {len(limits)} rules from {skold} rules and {len(rows)} peer rows from {pending}")

    # draw and compare every size
    results = []
    with tempfile.TemporaryDirectory(prefix="peer-") as folder:
        for size in sizes:
            label = f"{MODELS[size[0]]} {size_label(*size)}"
            try:
                result = compare_size(skold, *size, folder, limits)
            except (RuntimeError, ValueError, OSError) as error:
                say(f"peer: {label}: not compared: {error}")
                results.append((size, {"error": str(error)}))
                continue
            layers = len(layers_of(size[0]))
            equal = layers - len(result["differences"])
            say(f"peer: {label}: {equal} of {layers} layers equal")
            results.append((size, result))

    # judge and write the document
    failures = judgement(results, rows, limits)
    text = document(results, rows, failures, limits)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w", encoding="utf-8") as handle:
        handle.write(text)
    say(f"peer: wrote {out}")

    # list the misses and the failures
    for (kind, layer), (size, (skold_area, pcell_area)) in misses(results):
        key = peer.pending_key(kind, layer)
        say(
            f"peer: miss {MODELS[kind]} {layer} worst at {size_label(*size)}: "
            f"skold {square_microns(skold_area)} µm², {PCELLS[kind]} {square_microns(pcell_area)} µm²"
            + (" (listed)" if key in rows else "")
        )
    for failure in failures:
        say(f"peer: error: {failure}")
    say(summary_line(results))
    if failures:
        say(f"peer: failed on {counted(len(failures), 'count')}")
        return 1
    say("peer: every miss is listed and every peer row has a miss")
    return 0


if __name__ == "__main__":
    sys.exit(main(globals().get("skold", "target/release/skold"), globals().get("out", "build/doc/peer-pcells.md"), globals().get("pending")))
