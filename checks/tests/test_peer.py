# Peer comparison tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import peer_compare as peer  # noqa: E402

RULES = "grid 5 nm\nTGO.a 270 nm\nM1.a 160 nm\nM1.d 90000 nm2\n"


def write_boxes(path, boxes):
    """Write one top cell with a box per (layer, datatype) and return the path."""
    layout = db.Layout()
    layout.dbu = peer.DBU
    cell = layout.create_cell("device")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return str(path)


def skold_device(skold, tmp_path, *arguments):
    out = tmp_path / "device.gds"
    run = subprocess.run([skold, "device", *arguments, "--out", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return str(out)


def stand_in(tmp_path, body):
    """An executable shell script that takes the place of skold."""
    path = tmp_path / "skold"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def test_one_grid_step_on_one_side_is_reported(tmp_path):
    print("moving the right edge of Metal1 by 5 nm")
    base = [((1, 0), (0, 0, 1130, 1000)), ((8, 0), (70, 0, 360, 1000))]
    moved = [((1, 0), (0, 0, 1130, 1000)), ((8, 0), (70, 0, 365, 1000))]
    first = peer.layer_areas(write_boxes(tmp_path / "a.gds", base), peer.MOS_LAYERS)
    second = peer.layer_areas(write_boxes(tmp_path / "b.gds", moved), peer.MOS_LAYERS)

    assert peer.compare(first, second) == {"Metal1": (290_000, 295_000)}
    assert peer.compare(second, first) == {"Metal1": (295_000, 290_000)}


def test_overlapping_shapes_are_merged_before_the_area(tmp_path):
    print("two overlapping Activ boxes against their union")
    overlap = [((1, 0), (0, 0, 1000, 1000)), ((1, 0), (500, 0, 1500, 1000))]
    union = [((1, 0), (0, 0, 1500, 1000))]
    first = peer.layer_areas(write_boxes(tmp_path / "a.gds", overlap), peer.MOS_LAYERS)
    second = peer.layer_areas(write_boxes(tmp_path / "b.gds", union), peer.MOS_LAYERS)

    assert first["Activ"] == 1_500_000
    assert peer.compare(first, second) == {}


def test_equal_areas_agree_in_both_orders():
    print("equal areas in both argument orders")
    first = {"MIM": 25_000_000, "Vmim": 2_822_400, "Metal5": 38_440_000, "TopMetal1": 25_401_600}
    second = dict(reversed(list(first.items())))

    assert peer.compare(first, second) == {}
    assert peer.compare(second, first) == {}


def test_unequal_areas_name_the_same_layer_in_both_orders():
    print("unequal areas in both argument orders")
    first = {"MIM": 2_689_600, "TopMetal1": 2_822_400}
    second = {"TopMetal1": 1_587_600, "MIM": 2_689_600}

    forward = peer.compare(first, second)
    backward = peer.compare(second, first)
    assert list(forward) == list(backward) == ["TopMetal1"]
    assert forward["TopMetal1"] == (2_822_400, 1_587_600)
    assert backward["TopMetal1"] == (1_587_600, 2_822_400)


@pytest.mark.parametrize(
    "first, second",
    [
        ({"MIM": 100}, {"MIM": 100, "Vmim": 0}),
        ({"MIM": 100.0}, {"MIM": 100}),
        ({"MIM": -25}, {"MIM": -25}),
        ({"MIM": None}, {"MIM": 0}),
    ],
)
def test_unlike_or_malformed_areas_fail(first, second):
    print(f"malformed areas {first} and {second}")
    with pytest.raises(ValueError):
        peer.compare(first, second)
    with pytest.raises(ValueError):
        peer.compare(second, first)


def test_missing_gds_fails(tmp_path):
    print("reading a GDS that is not there")
    with pytest.raises(FileNotFoundError):
        peer.layer_areas(str(tmp_path / "absent.gds"), peer.MOS_LAYERS)


@pytest.mark.parametrize("cut", [0, 100, -4])
def test_garbled_gds_fails(tmp_path, cut):
    print(f"reading a GDS cut at byte {cut}")
    good = write_boxes(tmp_path / "good.gds", [((1, 0), (0, 0, 1000, 1000))])
    data = Path(good).read_bytes()
    bad = tmp_path / "bad.gds"
    bad.write_bytes(data[:cut] if cut else b"not a stream file\n")
    with pytest.raises(ValueError):
        peer.layer_areas(str(bad), peer.MOS_LAYERS)


def test_gds_with_two_top_cells_fails(tmp_path):
    print("reading a GDS with two top cells")
    layout = db.Layout()
    for name in ("device", "spare"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        peer.layer_areas(str(path), peer.MOS_LAYERS)


@pytest.mark.parametrize("margin, broken", [(340, False), (335, True), (-5, True)])
def test_enclosure_just_short_of_the_rule_is_a_fault(margin, broken):
    print(f"ThickGateOx {margin} nm around Activ against TGO.c of 340 nm")
    activ = db.Region(db.Box(0, 0, 1130, 1000))
    oxide = db.Region(db.Box(-340, -340, 1130 + margin, 1340))
    assert (peer.enclosure_faults(activ, oxide, 340) > 0) == broken


def test_cmim_area_matches_w_times_l(skold, tmp_path):
    print("cmim 5 um by 7.5 um against W·L = 37.5 um²")
    path = skold_device(skold, tmp_path, "cmim", "--w", "5", "--l", "7.5")
    areas = peer.layer_areas(path, peer.MIM_LAYERS)
    assert areas["MIM"] == 5_000 * 7_500


def test_gate_area_matches_w_times_l(skold, tmp_path):
    print("pmos W 2 um, L 0.4 um, 2 fingers against 1 um · 0.4 um · 2 = 0.8 um²")
    path = skold_device(skold, tmp_path, "pmos", "--w", "2", "--l", "0.4", "--fingers", "2")
    layout, cell = peer.read_gds(path)
    drawn = peer.regions(layout, cell, peer.MOS_LAYERS)
    assert peer.gate(drawn).area() == 1_000 * 400 * 2
    assert peer.gate(drawn).count() == 2


@pytest.mark.parametrize("corner, off", [(5, 0), (2, 1), (3, 2)])
def test_a_vertex_off_the_grid_is_counted(corner, off):
    print(f"a triangle with one vertex at x = {corner} nm on a 5 nm grid")
    region = db.Region(db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(corner, 1000)]))
    assert peer.off_grid({"Metal1": region}, 5) == (1 if off else 0)


# worst size

def test_worst_is_the_largest_relative_difference_in_both_orders():
    print("a small relative difference of large areas against a large one of small areas")
    large = (("nmos", 100000, 10000, 10), (32_111_700, 17_600_000))
    small = (("nmos", 300, 450, 1), (274_050, 96_000))
    assert peer.worst([large, small]) == small
    assert peer.worst([small, large]) == small


def test_equal_relative_differences_go_to_the_larger_absolute_one_in_both_orders():
    print("two sizes 50 % over the PCell, one ten times larger")
    first = (("cmim", 1640, 1640, 1), (150, 100))
    second = (("cmim", 5000, 5000, 1), (1500, 1000))
    assert peer.worst([first, second]) == second
    assert peer.worst([second, first]) == second


def test_a_full_tie_goes_to_the_smaller_size_in_both_orders():
    print("two sizes with the same areas")
    first = (("pmos", 300, 400, 1), (200, 100))
    second = (("pmos", 2000, 400, 2), (200, 100))
    assert peer.worst([first, second]) == first
    assert peer.worst([second, first]) == first


def test_a_zero_pcell_area_is_the_worst_in_both_orders():
    print("a layer that the PCell does not draw at one size")
    empty = (("nmos", 1000, 450, 1), (4000, 0))
    drawn = (("nmos", 300, 450, 1), (90_000, 1))
    assert peer.relative(empty[1]) == float("inf")
    assert peer.worst([empty, drawn]) == empty
    assert peer.worst([drawn, empty]) == empty

    print("two sizes with an empty PCell layer")
    larger = (("nmos", 6000, 600, 3), (9000, 0))
    assert peer.worst([empty, larger]) == larger
    assert peer.worst([larger, empty]) == larger


def test_no_candidates_fail():
    print("choosing a worst of nothing")
    with pytest.raises(ValueError):
        peer.worst([])


# kit rule table

def test_rule_table_is_read():
    print("four rules in skold's format")
    table = peer.parse_rules(RULES)
    assert table == {"grid": (5, "nm"), "TGO.a": (270, "nm"), "M1.a": (160, "nm"), "M1.d": (90000, "nm2")}
    assert peer.rule_values(table, {"TGO.a": "nm", "M1.d": "nm2"}) == {"TGO.a": 270, "M1.d": 90000}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "TGO.a 270\n",
        "TGO.a 0.27 um\n",
        "TGO.a 270 um\n",
        "TGO.a 270 nm extra\n",
        "TGO.a -270 nm\n",
        "TGO.a 0 nm\n",
        "TGO.a 270 nm\n\nM1.a 160 nm\n",
        "TGO.a 270 nm\nTGO.a 280 nm\n",
    ],
)
def test_garbled_rule_table_fails(text):
    print(f"rule table {text!r}")
    with pytest.raises(ValueError):
        peer.parse_rules(text)


def test_missing_rule_fails():
    print("a table without M1.a")
    table = peer.parse_rules(RULES.replace("M1.a 160 nm\n", ""))
    with pytest.raises(RuntimeError, match="M1.a"):
        peer.rule_values(table, {"TGO.a": "nm", "M1.a": "nm"})


def test_rule_in_the_wrong_unit_fails():
    print("M1.d asked for in nm")
    with pytest.raises(RuntimeError, match="M1.d"):
        peer.rule_values(peer.parse_rules(RULES), {"M1.d": "nm"})


@pytest.mark.parametrize(
    "body",
    ["exit 3", "echo 'TGO.a 270 nm'; echo 'broken'", "exit 0", "kill -9 $$"],
)
def test_a_skold_that_fails_gives_no_rules(tmp_path, body):
    print(f"skold rules replaced by: {body}")
    with pytest.raises(RuntimeError):
        peer.read_rules(stand_in(tmp_path, body))


def test_a_missing_skold_gives_no_rules(tmp_path):
    print("skold rules from a path that does not exist")
    with pytest.raises(RuntimeError):
        peer.read_rules(str(tmp_path / "absent"))


def test_skold_gives_its_rule_table(skold):
    print("skold rules from the built skold")
    table = peer.read_rules(skold)
    assert {"grid", "TGO.a", "TGO.c", "M1.a", "M1.d", "TM1.a"} <= set(table)
    assert table["M1.d"][1] == "nm2"


# pending rows

PENDING = """# Open items
skold:cell:cmp                       not drawn yet
skold:miss:peer_nmos_metal1          Metal1 at W 0.3: follows from M1.d, which the PCell breaks
skold:miss:peer_cmim_topmetal1       TopMetal1 at 1.64 um: follows from TM1.a
skold:miss:gmid_op_point2            not a peer row
"""

DIFFERING = {("nmos", "Metal1"): ["M1.d"], ("cmim", "TopMetal1"): ["TM1.a"]}


def reordered(text):
    return "\n".join(reversed(text.splitlines())) + "\n"


@pytest.mark.parametrize("order", [lambda text: text, reordered])
def test_listed_misses_pass_in_both_orders(order):
    print("two differing layers, each with its row")
    rows = peer.parse_pending(order(PENDING))
    assert set(rows) == {"skold:miss:peer_nmos_metal1", "skold:miss:peer_cmim_topmetal1"}
    assert peer.judge_pending(DIFFERING, rows) == []
    assert peer.judge_pending(dict(reversed(list(DIFFERING.items()))), rows) == []


@pytest.mark.parametrize("order", [lambda text: text, reordered])
def test_an_unlisted_miss_fails(order):
    print("Metal1 of nmos differs and its row is gone")
    rows = peer.parse_pending(order(PENDING.replace("skold:miss:peer_nmos_metal1", "skold:miss:other")))
    failures = peer.judge_pending(DIFFERING, rows)
    assert len(failures) == 1
    assert "skold:miss:peer_nmos_metal1" in failures[0] and "M1.d" in failures[0]


@pytest.mark.parametrize("order", [lambda text: text, reordered])
def test_a_stale_row_fails(order):
    print("TopMetal1 of cmim no longer differs but keeps its row")
    rows = peer.parse_pending(order(PENDING))
    failures = peer.judge_pending({("nmos", "Metal1"): ["M1.d"]}, rows)
    assert len(failures) == 1
    assert "skold:miss:peer_cmim_topmetal1" in failures[0] and "remove the row" in failures[0]


def test_a_row_of_no_device_layer_is_stale():
    print("a peer row that names no layer of the run")
    rows = peer.parse_pending(PENDING + "skold:miss:peer_nmos_gatepoly   misspelt layer\n")
    failures = peer.judge_pending(DIFFERING, rows)
    assert failures == ["skold:miss:peer_nmos_gatepoly is listed but nothing differs under it: remove the row"]


def test_a_row_of_a_kind_not_compared_fails():
    print("a row of nmos when an nmos size was not compared")
    rows = peer.parse_pending(PENDING)
    failures = peer.judge_pending({("cmim", "TopMetal1"): ["TM1.a"]}, rows, undecided={"nmos"})
    assert len(failures) == 1 and "cannot be judged" in failures[0]


@pytest.mark.parametrize("text", ["follows from the Metal1 area rule", "follows from M1.d1", "follows from XM1.d"])
def test_a_row_that_does_not_name_its_rule_fails(text):
    print(f"the Metal1 row says: {text}")
    rows = peer.parse_pending(f"skold:miss:peer_nmos_metal1 {text}\n")
    failures = peer.judge_pending({("nmos", "Metal1"): ["M1.d"]}, rows)
    assert len(failures) == 1 and "does not name M1.d" in failures[0]


@pytest.mark.parametrize("text", ["M1.d", "(M1.d)", "M1.d, which", "breaks M1.d."])
def test_a_row_that_names_its_rule_passes(text):
    print(f"the Metal1 row says: {text}")
    rows = peer.parse_pending(f"skold:miss:peer_nmos_metal1 follows from {text}\n")
    assert peer.judge_pending({("nmos", "Metal1"): ["M1.d"]}, rows) == []


@pytest.mark.parametrize(
    "text",
    [
        "skold:miss:peer_nmos_metal1\n",
        "skold:miss:peer_nmos_metal1    \n",
        "skold:miss:peer_nmos_metal1 M1.d\nskold:miss:peer_nmos_metal1 M1.d again\n",
    ],
)
def test_garbled_pending_rows_fail(text):
    print(f"pending {text!r}")
    with pytest.raises(ValueError):
        peer.parse_pending(text)


def test_missing_or_unreadable_pending_fails(tmp_path):
    print("pending not given, absent, a folder and not UTF-8")
    binary = tmp_path / "binary"
    binary.write_bytes(b"skold:miss:peer_nmos_metal1 \xff\xfe\n")
    for path in (None, "", str(tmp_path / "absent"), str(tmp_path), str(binary)):
        with pytest.raises(RuntimeError):
            peer.read_pending(path)
