# Peer run tests: rule measurements, worst sizes and the exit code

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

CHECKS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CHECKS))
import peer  # noqa: E402
import peer_compare  # noqa: E402

SCRIPT = CHECKS / "peer.py"
NMOS = ("nmos", 1000, 450, 1)


@pytest.fixture(scope="module")
def limits(skold):
    return peer_compare.rule_values(peer_compare.read_rules(skold), peer.needed_rules())


def write_drawing(path, boxes):
    """One top cell with a box per (layer name, box), on the compared layer numbers."""
    numbers = {**peer_compare.MOS_LAYERS, **peer_compare.MIM_LAYERS}
    layout = db.Layout()
    layout.dbu = peer_compare.DBU
    cell = layout.create_cell("device")
    for name, box in boxes:
        cell.shapes(layout.layer(*numbers[name])).insert(db.Box(*box))
    layout.write(str(path))
    return str(path)


def read_drawing(path, kind):
    layout, cell = peer_compare.read_gds(path)
    return peer_compare.regions(layout, cell, peer.layers_of(kind))


def rectangle(area, grid):
    """Width and height on the grid whose product is exactly the area, as near square as possible."""
    sides = [(width, area // width) for width in range(grid, area + 1, grid)
             if area % width == 0 and (area // width) % grid == 0]
    assert sides, f"no rectangle of {area} nm² on a {grid} nm grid"
    return min(sides, key=lambda pair: abs(pair[0] - pair[1]))


def rule_drawing(rule, limits, short):
    """Boxes that meet the rule exactly, or miss it by one grid step when short."""
    measure = next(entry[4] for entry in peer.RULES if entry[0] == rule)
    value, step = limits[rule], limits["grid"]
    cut = step if short else 0
    if isinstance(measure, peer_compare.Enclosure):
        inner = (0, 0, 2000, 2000)
        names = ["GatPoly", "Activ"] if measure.inner == peer_compare.GATE else [measure.inner]
        outer = (-value, -value, 2000 + value - cut, 2000 + value)
        return [(name, inner) for name in names] + [(measure.outer, outer)]
    if isinstance(measure, peer_compare.Width):
        return [(measure.name, (0, 0, value - cut, 10 * value))]
    width, height = rectangle(value, step)
    return [(measure.name, (0, 0, width, height - cut))]


CASES = [(rule, kinds[0]) for rule, kinds, _, _, _ in peer.RULES]


@pytest.mark.parametrize("rule, kind", CASES)
def test_a_drawing_exactly_on_the_rule_meets_it(tmp_path, limits, rule, kind):
    print(f"{rule} drawn exactly at {limits[rule]}")
    drawn = read_drawing(write_drawing(tmp_path / "on.gds", rule_drawing(rule, limits, short=False)), kind)
    assert peer.measure_rules(kind, drawn, limits)[rule] == 0


@pytest.mark.parametrize("rule, kind", CASES)
def test_a_drawing_one_grid_step_short_breaks_the_rule(tmp_path, limits, rule, kind):
    print(f"{rule} drawn one grid step short of {limits[rule]}")
    drawn = read_drawing(write_drawing(tmp_path / "short.gds", rule_drawing(rule, limits, short=True)), kind)
    assert peer.measure_rules(kind, drawn, limits)[rule] > 0


def test_an_absent_enclosing_layer_breaks_the_rule(tmp_path, limits):
    print("Activ with no ThickGateOx at all")
    drawn = read_drawing(write_drawing(tmp_path / "bare.gds", [("Activ", (0, 0, 1000, 1000))]), "nmos")
    assert peer.measure_rules("nmos", drawn, limits)["TGO.a"] > 0


def test_every_rule_value_comes_from_skold(skold, limits):
    print("rule values of the run against skold rules")
    table = peer_compare.read_rules(skold)
    for rule, _, _, _, measure in peer.RULES:
        assert limits[rule] == table[rule][0]
        assert measure.unit == table[rule][1]
    assert limits["grid"] == table["grid"][0]


# one nmos size against its PCell, with the oxide redrawn by the test

def redrawn_oxide(skold, tmp_path, limits, left_cut=0, top_cut=0):
    """skold's nmos with ThickGateOx at TGO.a beyond the diffusion ends and TGO.c beyond the gate edges."""
    path = tmp_path / "nmos.gds"
    command = [skold, "device", "nmos", "--w", "1", "--l", "0.45", "--out", str(path)]
    subprocess.run(command, check=True, capture_output=True)
    layout, cell = peer_compare.read_gds(str(path))
    oxide = layout.layer(*peer_compare.MOS_LAYERS["ThickGateOx"])
    activ = layout.layer(*peer_compare.MOS_LAYERS["Activ"])
    box = db.Region(cell.begin_shapes_rec(activ)).bbox()
    ends, sides = limits["TGO.a"], limits["TGO.c"]
    cell.shapes(oxide).clear()
    cell.shapes(oxide).insert(
        db.Box(box.left - ends + left_cut, box.bottom - sides, box.right + ends, box.top + sides - top_cut)
    )
    return layout, cell


def oxide_faults(skold, tmp_path, limits, **cuts):
    result = peer.compare_drawings("nmos", 1000, 450, redrawn_oxide(skold, tmp_path, limits, **cuts),
                                   peer.draw_pcell(*NMOS), limits)
    return result, peer.faults([(NMOS, result)], limits)


def test_oxide_exactly_on_tgo_a_and_tgo_c_passes(kit, skold, tmp_path, limits):
    print("ThickGateOx exactly at TGO.a and TGO.c")
    result, faults = oxide_faults(skold, tmp_path, limits)
    assert result["rules"]["TGO.a"][0] == result["rules"]["TGO.c"][0] == 0
    assert not [fault for fault in faults if "TGO" in fault]


def test_oxide_one_step_short_of_tgo_a_is_a_fault(kit, skold, tmp_path, limits):
    print("ThickGateOx one grid step short of TGO.a at the left diffusion end")
    result, faults = oxide_faults(skold, tmp_path, limits, left_cut=limits["grid"])
    assert result["rules"]["TGO.a"][0] > 0
    assert result["rules"]["TGO.c"][0] == 0
    assert any(fault.startswith("skold breaks TGO.a") for fault in faults)


def test_oxide_one_step_short_of_tgo_c_is_a_fault(kit, skold, tmp_path, limits):
    print("ThickGateOx one grid step short of TGO.c at the top gate edge")
    result, faults = oxide_faults(skold, tmp_path, limits, top_cut=limits["grid"])
    assert result["rules"]["TGO.c"][0] > 0
    assert any(fault.startswith("skold breaks TGO.c") for fault in faults)


@pytest.mark.parametrize("offset, fails", [(5, False), (1, True)])
def test_a_skold_vertex_off_the_grid_is_a_fault(kit, skold, tmp_path, limits, offset, fails):
    print(f"an extra Metal1 box at {offset} nm from the origin")
    layout, cell = redrawn_oxide(skold, tmp_path, limits)
    metal = layout.layer(*peer_compare.MOS_LAYERS["Metal1"])
    cell.shapes(metal).insert(db.Box(offset, -2000 + offset, offset + 400, -1600 + offset))
    result = peer.compare_drawings("nmos", 1000, 450, (layout, cell), peer.draw_pcell(*NMOS), limits)
    grid = [fault for fault in peer.faults([(NMOS, result)], limits) if "off the" in fault]
    assert bool(result["off_grid"]["skold"]) == fails
    assert len(grid) == (1 if fails else 0)


# sizes that cannot be compared

def test_a_zero_pcell_area_is_refused(tmp_path):
    print("an nmos drawing without GatPoly, against W·L = 0.45 um²")
    drawn = read_drawing(write_drawing(tmp_path / "empty.gds", [("Activ", (0, 0, 1000, 1000))]), "nmos")
    with pytest.raises(RuntimeError, match="gate area is 0"):
        peer.check_size("nmos", 1000, 450, drawn, "PCell")


@pytest.mark.parametrize("height", [445, 450, 455])
def test_a_gate_area_other_than_w_times_l_is_refused(tmp_path, height):
    print(f"a gate of 1000 by {height} nm against W·L = 1000 by 450 nm")
    boxes = [("Activ", (-300, 0, 1300, 1000)), ("GatPoly", (0, -180, height, 1180))]
    drawn = read_drawing(write_drawing(tmp_path / "gate.gds", boxes), "nmos")
    if height == 450:
        peer.check_size("nmos", 1000, 450, drawn, "skold")
    else:
        with pytest.raises(RuntimeError):
            peer.check_size("nmos", 1000, 450, drawn, "skold")


def stand_in(tmp_path, body):
    path = tmp_path / "stand-in"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


OUT = 'out=""; while [ $# -gt 0 ]; do [ "$1" = --out ] && out="$2"; shift; done'


@pytest.mark.parametrize(
    "body, error",
    [
        ("echo 'no such device' >&2; exit 1", RuntimeError),
        ("exit 0", FileNotFoundError),
        (OUT + '; echo "not a stream file" > "$out"', ValueError),
        (OUT + '; printf "\\000\\006\\000\\002" > "$out"', ValueError),
    ],
)
def test_a_failed_or_garbled_skold_drawing_is_refused(tmp_path, body, error):
    print(f"skold device replaced by: {body}")
    with pytest.raises(error):
        peer.draw_skold(stand_in(tmp_path, body), *NMOS, str(tmp_path))


# worst size of each miss

def result_with(differences):
    return {"differences": differences}


def test_misses_take_the_worst_size_in_both_orders():
    print("Metal1 of nmos differing at two sizes, the small one relatively worse")
    small = (("nmos", 300, 450, 1), result_with({"Metal1": (274_050, 96_000)}))
    large = (("nmos", 100000, 10000, 10), result_with({"Metal1": (32_111_700, 17_600_000), "Cont": (2, 1)}))
    for results in ([small, large], [large, small]):
        found = dict(peer.misses(results))
        assert found[("nmos", "Metal1")] == (small[0], (274_050, 96_000))
        assert found[("nmos", "Cont")] == (large[0], (2, 1))
        assert [key for key, _ in peer.misses(results)] == [("nmos", "Cont"), ("nmos", "Metal1")]


def test_misses_take_a_zero_pcell_area_as_the_worst_in_both_orders():
    print("TopMetal1 of cmim missing from the PCell at one size")
    empty = (("cmim", 5000, 5000, 1), result_with({"TopMetal1": (100, 0)}))
    drawn = (("cmim", 1640, 1640, 1), result_with({"TopMetal1": (2_822_400, 1_587_600)}))
    for results in ([empty, drawn], [drawn, empty]):
        assert dict(peer.misses(results))[("cmim", "TopMetal1")] == (empty[0], (100, 0))


def test_misses_skip_sizes_not_compared():
    print("one size not compared, one with a difference")
    results = [(("nmos", 300, 450, 1), {"error": "skold did not run"}),
               (("nmos", 1000, 450, 1), result_with({"GatPoly": (5, 4)}))]
    assert peer.misses(results) == [(("nmos", "GatPoly"), (("nmos", 1000, 450, 1), (5, 4)))]


def test_rule_faults_name_the_same_sizes_in_both_orders(limits):
    print("TGO.a broken at two nmos sizes, given in both orders")
    def result(broken):
        rules = {rule: ((1 if broken and rule == "TGO.a" else 0), 0) for rule, kinds, *_ in peer.RULES if "nmos" in kinds}
        return {"differences": {}, "rules": rules, "off_grid": {"skold": 0, "pcell": 0}}
    results = [(("nmos", 6000, 600, 3), result(True)), (("nmos", 300, 450, 1), result(True)),
               (("nmos", 1000, 450, 1), result(False))]
    forward = peer.faults(results, limits)
    assert forward == peer.faults(list(reversed(results)), limits)
    assert len(forward) == 1 and "at 2 of 3 sizes (W 0.3 µm" in forward[0]


def rules_result(differences, pcell_breaks=()):
    rules = {rule: (0, 1 if rule in pcell_breaks else 0) for rule, kinds, *_ in peer.RULES if "nmos" in kinds}
    return {"differences": differences, "rules": rules, "off_grid": {"skold": 0, "pcell": 0}}


def test_a_difference_follows_from_a_rule_only_where_it_differs():
    print("the PCell breaks M1.d at one size where Metal1 differs and M1.a at one where it does not")
    results = [
        (("nmos", 300, 450, 1), rules_result({"Metal1": (274_050, 96_000)}, pcell_breaks={"M1.d"})),
        (("nmos", 1000, 450, 1), rules_result({}, pcell_breaks={"M1.a"})),
        (("nmos", 2000, 1000, 2), rules_result({"Metal1": (2, 1)})),
    ]
    for order in (results, list(reversed(results))):
        assert peer.follows_from("nmos", "Metal1", order) == ["M1.d"]
        assert peer.follows_from("nmos", "GatPoly", order) == []
        verdict = peer.verdict("nmos", "Metal1", order, {"M1.a": 160, "M1.d": 90000})
        assert "At W 0.3 µm, L 0.45 µm, ng 1 the difference follows from M1.d" in verdict
        assert "Where else it differs (1 size), both meet M1.a and M1.d" in verdict


# the whole script under KLayout

def run_peer(tmp_path, skold, pending, name="run"):
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    command = [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"skold={skold}", "-rd", f"out={tmp_path / (name + '.md')}"]
    # pending text is written to a file, a path is passed as it is
    if isinstance(pending, str):
        path = tmp_path / f"{name}.pending"
        path.write_text(pending)
        pending = path
    if pending is not None:
        command += ["-rd", f"pending={pending}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=600, env=environment)
    print(f"{name}: exit {run.returncode}")
    print(run.stdout + run.stderr, end="")
    return run


def rows_for(output):
    """Pending rows for every unlisted miss that a run names, each with the rules it follows from."""
    rows = []
    for key, rules in re.findall(r"is not listed as (\S+?)(?: \(it follows from ([^)]*)\))?$", output, re.M):
        rows.append(f"{key}    listed by the test" + (f", follows from {rules}" if rules else ""))
    return rows


@pytest.fixture(scope="module")
def listed(skold, tmp_path_factory):
    """Pending rows that list every miss of today's drawing, from a run with none."""
    folder = tmp_path_factory.mktemp("listed")
    run = run_peer(folder, skold, "# no rows\n", "unlisted")
    rows = rows_for(run.stdout)
    assert run.returncode == 1 and "nothing compared" not in run.stdout
    assert len(rows) == run.stdout.count("is not listed as")
    return rows


def test_the_run_passes_with_every_miss_listed(skold, tmp_path, listed):
    print(f"{len(listed)} rows")
    run = run_peer(tmp_path, skold, "\n".join(listed) + "\n")
    assert run.returncode == 0
    assert (tmp_path / "run.md").read_text().startswith("# Peer geometry")


def test_the_run_fails_without_one_row(skold, tmp_path, listed):
    if not listed:
        pytest.fail("today's drawing has no miss, so no row can be taken away")
    dropped = listed[0].split()[0]
    print(f"without {dropped}")
    run = run_peer(tmp_path, skold, "\n".join(listed[1:]) + "\n")
    assert run.returncode == 1
    assert f"is not listed as {dropped}" in run.stdout


def test_the_run_fails_on_a_stale_row(skold, tmp_path, listed):
    print("with a row for the Activ of nmos, which never differs")
    run = run_peer(tmp_path, skold, "\n".join(listed) + "\nskold:miss:peer_nmos_activ   stale\n")
    assert run.returncode == 1
    assert "skold:miss:peer_nmos_activ is listed but nothing differs under it" in run.stdout


PLANTED = """#!{python}
import subprocess, sys
import klayout.db as db
run = subprocess.run([{skold!r}, *sys.argv[1:]])
if run.returncode or sys.argv[1:2] != ["device"] or sys.argv[2] not in ("nmos", "pmos"):
    sys.exit(run.returncode)
out = sys.argv[sys.argv.index("--out") + 1]
layout = db.Layout()
layout.read(out)
cell = layout.top_cell()
oxide = layout.layer(44, 0)
short = db.Region(cell.shapes(oxide)).sized(-100)
cell.shapes(oxide).clear()
cell.shapes(oxide).insert(short)
layout.write(out)
"""


def test_the_run_fails_on_oxide_drawn_100_nm_short(skold, tmp_path):
    print("skold with ThickGateOx drawn 100 nm short on every side")
    planted = tmp_path / "planted"
    planted.write_text(PLANTED.format(python=sys.executable, skold=skold))
    planted.chmod(0o755)

    # list every miss of the planted drawing so that only the rule fault is left
    rows = rows_for(run_peer(tmp_path, str(planted), "", "unlisted").stdout)
    run = run_peer(tmp_path, str(planted), "\n".join(rows) + "\n")
    errors = [line for line in run.stdout.splitlines() if line.startswith("peer: error:")]
    assert run.returncode == 1
    assert any(line.startswith("peer: error: skold breaks TGO.a") and "at 5 of 5 sizes" in line for line in errors)
    assert all("skold breaks TGO." in line for line in errors)


@pytest.mark.parametrize(
    "body, says",
    [
        ('[ "$1" = rules ] && exec {skold} rules; echo "device refused" >&2; exit 1', "not compared"),
        ('[ "$1" = rules ] && {{ {skold} rules; echo "TGO.a 270"; exit 0; }}; exec {skold} "$@"', "not NAME VALUE UNIT"),
        ('[ "$1" = rules ] && {{ {skold} rules | grep -v "^M1.a "; exit 0; }}; exec {skold} "$@"', "has no M1.a"),
        ('[ "$1" = rules ] && exit 2; exec {skold} "$@"', "rules exited with 2"),
    ],
)
def test_the_run_fails_on_a_skold_that_fails(skold, tmp_path, listed, body, says):
    print(f"skold replaced by: {body}")
    run = run_peer(tmp_path, stand_in(tmp_path, body.format(skold=skold)), "\n".join(listed) + "\n")
    assert run.returncode == 1
    assert says in run.stdout


@pytest.mark.parametrize("pending", [None, "absent.pending", "folder"])
def test_the_run_fails_without_a_pending_file(skold, tmp_path, pending):
    print(f"pending: {pending}")
    if pending == "folder":
        (tmp_path / pending).mkdir()
    run = run_peer(tmp_path, skold, tmp_path / pending if pending else None)
    assert run.returncode == 1
    assert "nothing compared" in run.stdout
    assert not (tmp_path / "run.md").exists()


def test_importing_the_script_runs_nothing(tmp_path):
    print("import peer in a fresh Python")
    run = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, {str(CHECKS)!r}); import peer"],
                         capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout == ""
    assert list(tmp_path.iterdir()) == []
