# Peer comparison tests

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import peer_compare as peer  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SKOLD = ROOT / "target" / "release" / "skold"



def write_boxes(path, boxes):
    """Write one top cell with a box per (layer, datatype) and return the path."""
    layout = db.Layout()
    layout.dbu = peer.DBU
    cell = layout.create_cell("device")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return str(path)


def skold_device(tmp_path, *arguments):
    assert os.access(SKOLD, os.X_OK), f"{SKOLD} is missing: run make tool first"
    out = tmp_path / "device.gds"
    run = subprocess.run([str(SKOLD), "device", *arguments, "--out", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return str(out)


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


def test_cmim_area_matches_w_times_l(tmp_path):
    print("cmim 5 um by 7.5 um against W·L = 37.5 um²")
    path = skold_device(tmp_path, "cmim", "--w", "5", "--l", "7.5")
    areas = peer.layer_areas(path, peer.MIM_LAYERS)
    assert areas["MIM"] == 5_000 * 7_500


def test_gate_area_matches_w_times_l(tmp_path):
    print("pmos W 2 um, L 0.4 um, 2 fingers against 1 um · 0.4 um · 2 = 0.8 um²")
    path = skold_device(tmp_path, "pmos", "--w", "2", "--l", "0.4", "--fingers", "2")
    layout, cell = peer.read_gds(path)
    drawn = peer.regions(layout, cell, peer.MOS_LAYERS)
    assert peer.gate(drawn).area() == 1_000 * 400 * 2
    assert peer.gate(drawn).count() == 2
