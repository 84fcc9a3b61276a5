# Peer geometry against SG13_dev

import os
import subprocess
import sys
import tempfile
import textwrap

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import peer_compare as peer  # noqa: E402

SKOLD = globals().get("skold", "target/release/skold")


def say(text):
    # KLayout's console is ASCII under a C locale, so µ and ² are spelt out
    print(text.replace("µ", "u").replace("²", "2"))


OUT = globals().get("out", "doc/peer-pcells.md")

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


# rule, value, kinds, layer it bears on, what is measured, fault count
RULES = [
    ("TGO.a", "0.27 µm", MOS, "ThickGateOx", "ThickGateOx enclosure of Activ",
     lambda drawn: peer.enclosure_faults(drawn["Activ"], drawn["ThickGateOx"], 270)),
    ("TGO.c", "0.34 µm", MOS, "ThickGateOx", "ThickGateOx enclosure of the gate (GatPoly AND Activ)",
     lambda drawn: peer.enclosure_faults(peer.gate(drawn), drawn["ThickGateOx"], 340)),
    ("pSD.c", "0.18 µm", ("pmos",), "pSD", "pSD enclosure of Activ",
     lambda drawn: peer.enclosure_faults(drawn["Activ"], drawn["pSD"], 180)),
    ("pSD.i1", "0.40 µm", ("pmos",), "pSD", "pSD enclosure of the gate",
     lambda drawn: peer.enclosure_faults(peer.gate(drawn), drawn["pSD"], 400)),
    ("NW.c1", "0.62 µm", ("pmos",), "NWell", "NWell enclosure of Activ",
     lambda drawn: peer.enclosure_faults(drawn["Activ"], drawn["NWell"], 620)),
    ("M1.a", "0.16 µm", MOS, "Metal1", "Metal1 width",
     lambda drawn: drawn["Metal1"].width_check(160).count()),
    ("M1.d", "0.09 µm²", MOS, "Metal1", "area of each Metal1 island",
     lambda drawn: drawn["Metal1"].with_area(0, 90000, False).count()),
    ("MIM.c", "0.60 µm", ("cmim",), "Metal5", "Metal5 enclosure of MIM",
     lambda drawn: peer.enclosure_faults(drawn["MIM"], drawn["Metal5"], 600)),
    ("MIM.d", "0.36 µm", ("cmim",), "Vmim", "MIM enclosure of Vmim",
     lambda drawn: peer.enclosure_faults(drawn["Vmim"], drawn["MIM"], 360)),
    ("TV1.d", "0.42 µm", ("cmim",), "TopMetal1", "TopMetal1 enclosure of Vmim",
     lambda drawn: peer.enclosure_faults(drawn["Vmim"], drawn["TopMetal1"], 420)),
    ("TM1.a", "1.64 µm", ("cmim",), "TopMetal1", "TopMetal1 width",
     lambda drawn: drawn["TopMetal1"].width_check(1640).count()),
]

CAUSES = {
    "GatPoly": "skold carries every gate finger past the Activ to a poly extension that holds its gate "
    "contact. The PCell ends each gate at its end cap and leaves the gate contact to the routing.",
    "Cont": "skold places one gate contact per finger on that poly extension and centres the diffusion "
    "contacts along each finger. The PCell has no gate contact.",
    "Metal1": "skold draws its Metal1 strips 0.29 µm wide so that a Via1 with end caps fits, ends them "
    "50 nm past the outer contacts and puts a pad over every gate contact. The PCell draws 0.16 µm strips "
    "over the full finger width and no gate metal.",
    ("nmos", "ThickGateOx"): "skold grows the Activ by one margin on every side, the larger of TGO.a and "
    "TGO.c. The PCell keeps TGO.a at the diffusion ends and adds TGO.c beyond the poly end caps along the gates.",
    ("pmos", "ThickGateOx"): "skold grows the Activ by one margin on every side, the larger of TGO.a and "
    "TGO.c. The PCell draws ThickGateOx on its NWell outline.",
    "pSD": "skold grows the Activ by pSD.i1 on every side. The PCell uses pSD.c at the diffusion ends, "
    "where the gates already lie far enough inside the Activ, and pSD.i1 only along the gates.",
    "TopMetal1": "skold draws the TopMetal1 plate 20 nm beyond the MIM edge at every size. The PCell "
    "draws it TV1.d beyond the outer Vmim squares, so its plate follows the via array and not the MIM.",
}

# layers whose extent is described on all four sides, the others above and below only
OUTLINES = {"ThickGateOx", "pSD", "NWell", "Activ", "MIM", "Metal5", "TopMetal1", "Vmim"}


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


def reference_of(kind):
    return "Activ" if kind in MOS else "MIM"


def draw_skold(kind, w, l, fingers, folder):
    path = os.path.join(folder, f"{kind}_{w}_{l}_{fingers}.gds")
    command = [SKOLD, "device", kind, "--w", microns(w), "--l", microns(l)]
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
    """Measurements behind the written causes, per layer."""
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


def compare_size(kind, w, l, fingers, folder):
    skold_layout, skold_cell = draw_skold(kind, w, l, fingers, folder)
    pcell_layout, pcell_cell = draw_pcell(kind, w, l, fingers)
    layers = layers_of(kind)
    skold = peer.regions(skold_layout, skold_cell, layers)
    pcell = peer.regions(pcell_layout, pcell_cell, layers)
    check_size(kind, w, l, skold, "skold")
    check_size(kind, w, l, pcell, "PCell")

    # align the reference layers before the XOR, since the two origins are free
    reference = reference_of(kind)
    shift = pcell[reference].bbox().p1 - skold[reference].bbox().p1
    moved = {name: region.moved(shift) for name, region in skold.items()}
    xor = {name: int((moved[name] ^ pcell[name]).area()) for name in layers}

    rules = {}
    for rule, _, kinds, _, _, faults in RULES:
        if kind in kinds:
            rules[rule] = (faults(skold), faults(pcell))

    return {
        "skold": peer.areas(skold),
        "pcell": peer.areas(pcell),
        "xor": xor,
        "differences": peer.compare(peer.areas(skold), peer.areas(pcell)),
        "rules": rules,
        "facts": {"skold": facts(kind, skold), "pcell": facts(kind, pcell)},
        "off_grid": peer.off_grid(skold) + peer.off_grid(pcell),
        "top": skold_cell.name,
    }


def setup_errors():
    errors = []
    if not (os.path.isfile(SKOLD) and os.access(SKOLD, os.X_OK)):
        errors.append(f"{SKOLD} is missing, build it with cargo build --release")
    if not db.Technology.has_technology(TECHNOLOGY):
        errors.append(f"KLayout has no {TECHNOLOGY} technology, set KLAYOUT_PATH to the kit's klayout directory")
    elif db.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        errors.append(f"KLayout has no {LIBRARY} library for {TECHNOLOGY}")
    return errors


def relative(pair):
    skold, pcell = pair
    return abs(skold - pcell) / pcell if pcell else float("inf")


def misses(results):
    """Worst size of every (kind, layer) that differs, by relative difference."""
    worst = {}
    for size, result in results:
        if "error" in result:
            continue
        for layer, pair in result["differences"].items():
            key = (size[0], layer)
            if key not in worst or relative(pair) > relative(worst[key][1]):
                worst[key] = (size, pair)
    order = {kind: index for index, kind in enumerate(PCELLS)}
    return sorted(worst.items(), key=lambda item: (order[item[0][0]], list(layers_of(item[0][0])).index(item[0][1])))


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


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


def verdict(kind, layer, results):
    """Say whether the difference follows from a rule that skold meets and the PCell breaks."""
    rows = [(size, result) for size, result in results if size[0] == kind and "error" not in result]
    bearing = [rule for rule, _, kinds, on, _, _ in RULES if kind in kinds and on == layer]
    if not bearing:
        return "No rule was measured on this layer, so the difference is counted as a drawing choice."
    sentences = []
    choice_everywhere = True
    for rule in bearing:
        value = next(entry[1] for entry in RULES if entry[0] == rule)
        section = SECTIONS[rule.split(".")[0]]
        skold_only = [size_label(*size) for size, result in rows if result["rules"][rule][0] == 0 < result["rules"][rule][1]]
        skold_breaks = [size_label(*size) for size, result in rows if result["rules"][rule][0] > 0]
        pcell_breaks = [size_label(*size) for size, result in rows if result["rules"][rule][1] > 0]
        if skold_only:
            choice_everywhere = False
            sentences.append(
                f"At {joined(skold_only)} the difference follows from {rule} ({value}, SG13G2 layout rules, "
                f"section {section}), which skold meets and the PCell breaks."
            )
        if skold_breaks:
            choice_everywhere = False
            also = f"the PCell at {len(pcell_breaks)} of {len(rows)}" if pcell_breaks else "the PCell at none"
            sentences.append(
                f"skold breaks {rule} ({value}, SG13G2 layout rules, section {section}) at {len(skold_breaks)} of "
                f"{len(rows)} sizes and {also}, so this difference does not follow from a rule that skold meets."
            )
    met = joined(bearing)
    if choice_everywhere:
        sentences.append(f"Both meet {met} at every size, so the difference is a drawing choice.")
    elif all(not sentence.startswith("skold breaks") for sentence in sentences):
        sentences.append(f"At the other sizes both meet {met}, and the difference is a drawing choice there.")
    return " ".join(sentences)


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


def rule_table(results):
    lines = [
        "| Rule | Value | Section | Measured | Devices | skold meets | PCell meets |",
        "|---|---|---|---|---|---:|---:|",
    ]
    for rule, value, kinds, _, measured, _ in RULES:
        for kind in kinds:
            rows = [result for size, result in results if size[0] == kind and "error" not in result]
            skold = sum(1 for result in rows if result["rules"][rule][0] == 0)
            pcell = sum(1 for result in rows if result["rules"][rule][1] == 0)
            lines.append(
                f"| {rule} | {value} | {SECTIONS[rule.split('.')[0]]} | {measured} | {MODELS[kind]} | "
                f"{skold} of {len(rows)} | {pcell} of {len(rows)} |"
            )
    return "\n".join(lines)


def summary_line(results):
    equal = sum(1 for _, result in results if "error" not in result and not result["differences"] and not result["off_grid"])
    return f"peer: {equal} of {len(results)} devices equal on every layer"


def document(results):
    failed = [(size, result) for size, result in results if "error" in result]
    off_grid = sum(result.get("off_grid", 0) for _, result in results)
    if off_grid:
        grid = (
            f"{off_grid} vertices lie off the 5 nm grid in this run, which is a miss of its own. On the grid, "
        )
    else:
        grid = "Every vertex of both drawings lies on the 5 nm grid, as the run checks, so "
    tops = sorted({f"`{result['top']}` ({MODELS[kind]})" for (kind, *_), result in results if "top" in result})
    method = (
        "Areas are whole nm² (the database unit is 1 nm) of the merged shapes of one layer, and two areas "
        f"are equal only when they are identical. {grid}moving one edge of length E by one grid step changes "
        "an area by 5·E nm², never less than 25 nm², and no difference of a grid step can be rounded away. "
        "Equal areas need not be equal shapes, so the tables also give the area of the XOR of the two layers "
        "after the Activ (or MIM) of both drawings is brought to the same corner. "
        f"The top cells that skold wrote are {joined(tops) if tops else 'none'}."
    )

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
        share = sum(1 for s, r in results if s[0] == kind and layer in r.get("differences", {}))
        total = sum(1 for s, r in results if s[0] == kind and "error" not in r)
        unknown = "No cause is recorded for this layer. The measurements below are all that this run knows about it."
        paragraphs = [
            f"{layer} differs on {share} of {total} sizes. The largest relative difference is at "
            f"{size_label(*size)}, with {square_microns(pair[0])} µm² from skold against "
            f"{square_microns(pair[1])} µm² from {PCELLS[kind]}.",
            CAUSES.get((kind, layer), CAUSES.get(layer, unknown)),
            describe_layer(kind, layer, result),
            verdict(kind, layer, results),
        ]
        sections.append(f"### {MODELS[kind]} {layer}\n\n" + "\n\n".join(map(wrap, paragraphs)))

    text = f"""# Peer geometry against the SG13_dev PCells

skold draws its own sg13_hv_nmos, sg13_hv_pmos and cap_cmim devices rather than placing the kit's
PCells. To catch a device that skold draws wrongly, each of five sizes of every kind is drawn
twice, once by `skold device` and once by the kit's KLayout PCell of the same size (nmosHV,
pmosHV and cmim from the SG13_dev library), and the merged area of every device layer is compared.
A layer that differs is a miss and is listed below with its cause as far as the geometry shows it.
This page is written by `make peer`, which you run from the repository root. It needs
target/release/skold, KLayout and the kit, and nothing else.

## How the areas are compared

The MOS devices are compared on Activ 1/0, GatPoly 5/0, ThickGateOx 44/0, pSD 14/0, nSD 7/0,
NWell 31/0, Cont 6/0 and Metal1 8/0, and the MIM capacitors on MIM 36/0, Vmim 129/0, Metal5 67/0
and TopMetal1 126/0. The PCell's pin, text and marker layers are not compared. Neither drawing
has ties or a guard ring (the skold architecture, section 6, compares those apart from the
device). Neither draws nSD either, because the n+ implant is implied wherever pSD is absent.

W is the total width over all fingers on both sides, and the PCell's `w` is the same total, as its
drawn Activ shows. Before a size is compared, both drawings must have a gate area (GatPoly AND
Activ) of exactly W·L, or a MIM area of exactly W·L for cmim. A drawing that fails this, or any tool
or file that fails, leaves the size "not compared" and makes `make peer` exit non-zero.

{wrap(method)}

## Results

{summary_line(results)}.

{chr(10).join(summary)}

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

{rule_table(results)}
"""
    if failed:
        text += "\n## Sizes not compared\n\n" + "\n".join(
            f"- {MODELS[size[0]]} {size_label(*size)}: {result['error']}" for size, result in failed
        ) + "\n"
    return text


def main():
    errors = setup_errors()
    if errors:
        for error in errors:
            say(f"peer: error: {error}")
        say("peer: nothing compared")
        return 1

    # draw and compare every size
    results = []
    with tempfile.TemporaryDirectory(prefix="peer-") as folder:
        for size in SIZES:
            label = f"{MODELS[size[0]]} {size_label(*size)}"
            try:
                result = compare_size(*size, folder)
            except (RuntimeError, ValueError, OSError) as error:
                say(f"peer: {label}: not compared: {error}")
                results.append((size, {"error": str(error)}))
                continue
            layers = len(layers_of(size[0]))
            equal = layers - len(result["differences"])
            say(f"peer: {label}: {equal} of {layers} layers equal")
            results.append((size, result))

    # write the document
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    with open(OUT, "w", encoding="utf-8") as handle:
        handle.write(document(results))
    say(f"peer: wrote {OUT}")

    # list the misses
    for (kind, layer), (size, (skold, pcell)) in misses(results):
        say(
            f"peer: miss {MODELS[kind]} {layer} worst at {size_label(*size)}: "
            f"skold {square_microns(skold)} µm², {PCELLS[kind]} {square_microns(pcell)} µm²"
        )

    for size, result in results:
        if result.get("off_grid"):
            say(f"peer: miss {MODELS[size[0]]} {size_label(*size)}: {result['off_grid']} vertices off the 5 nm grid")

    failed = sum(1 for _, result in results if "error" in result)
    if failed:
        say(f"peer: error: {failed} of {len(results)} devices not compared")
    say(summary_line(results))
    return 1 if failed else 0


sys.exit(main())
