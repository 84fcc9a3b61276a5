# Guard ring check tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

CHECKS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CHECKS))
import guard_ring  # noqa: E402

SCRIPT = CHECKS / "guard_ring.py"
BUILT = CHECKS.parent / "build" / "gds" / "tswitch.gds"

WIDTH = 300
CONTACT = 160
PITCH = 360
OUTER = db.Box(-1000, -1000, 4000, 4500)


def run_check(path, *options):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options],
        capture_output=True,
        text=True,
        timeout=60,
    )
    print(f"{Path(path).name}: exit {result.returncode}")
    print(result.stdout + result.stderr, end="")
    return result


def add(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def draw_devices(cell):
    """An NMOS with two gates and a PMOS in p+ above it."""
    add(cell, guard_ring.ACTIV, db.Box(0, 0, 3000, 1000))
    add(cell, guard_ring.GATPOLY, db.Box(700, -180, 1200, 1180))
    add(cell, guard_ring.GATPOLY, db.Box(1800, -180, 2300, 1180))
    add(cell, guard_ring.ACTIV, db.Box(0, 2500, 3000, 3500))
    add(cell, guard_ring.PSD, db.Box(-300, 2200, 3300, 3800))
    add(cell, guard_ring.GATPOLY, db.Box(1250, 2320, 1750, 3680))

    # source strap, which makes a small p+ Metal1 island inside the ring
    add(cell, guard_ring.METAL1, db.Box(100, 2600, 400, 3400))


def draw_ring(cell, outer, gap_layers=(), missing=None, bare=()):
    """A 0.3 um p+ ring like skold's, with an optional 5 nm gap in its right side."""
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + WIDTH),
        "top": db.Box(outer.left, outer.top - WIDTH, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, outer.left + WIDTH, outer.top),
        "right": db.Box(outer.right - WIDTH, outer.bottom, outer.right, outer.top),
    }
    for side, box in sides.items():
        if side == missing:
            continue

        # draw the strip on each layer, cut where asked
        for layer, grow in [(guard_ring.ACTIV, 0), (guard_ring.METAL1, 0), (guard_ring.PSD, 30)]:
            strip = box.enlarged(grow, grow)
            middle = strip.center().y
            if side == "right" and layer in gap_layers:
                add(cell, layer, db.Box(strip.left, strip.bottom, strip.right, middle))
                add(cell, layer, db.Box(strip.left, middle + 5, strip.right, strip.top))
            else:
                add(cell, layer, strip)

        # place contacts along the strip, clear of the corners
        if side in bare:
            continue
        horizontal = box.width() > box.height()
        start = (box.left if horizontal else box.bottom) + WIDTH + 200
        end = (box.right if horizontal else box.top) - WIDTH - 200
        for at in range(start, end - CONTACT, PITCH):
            if horizontal:
                x, y = at, box.center().y - CONTACT // 2
            else:
                x, y = box.center().x - CONTACT // 2, at
            add(cell, guard_ring.CONT, db.Box(x, y, x + CONTACT, y + CONTACT))


def write(layout, path):
    layout.write(str(path))
    return path


def flat_tswitch(path, **ring):
    layout = db.Layout()
    cell = layout.create_cell("tswitch")
    draw_devices(cell)
    draw_ring(cell, OUTER, **ring)
    return write(layout, path)


def cdc_with_tswitch(path, placements, ringed):
    """A cdc top with tswitch placements, the ring drawn in the top around the ringed ones."""
    layout = db.Layout()
    top = layout.create_cell("cdc")
    tswitch = layout.create_cell("tswitch")
    draw_devices(tswitch)
    for index, trans in enumerate(placements):
        top.insert(db.CellInstArray(tswitch.cell_index(), trans))
        if index in ringed:
            draw_ring(top, OUTER.transformed(trans))
    return write(layout, path)


def test_complete_ring_passes(tmp_path):
    result = run_check(flat_tswitch(tmp_path / "complete.gds"))
    assert result.returncode == 0
    assert "guard_ring: PASS tswitch (top cell)" in result.stdout


@pytest.mark.parametrize(
    "layers",
    [
        (guard_ring.ACTIV, guard_ring.PSD, guard_ring.METAL1),
        (guard_ring.PSD,),
        (guard_ring.METAL1,),
    ],
    ids=["all", "psd", "metal1"],
)
def test_gap_of_5_nm_fails(tmp_path, layers):
    result = run_check(flat_tswitch(tmp_path / "gap.gds", gap_layers=layers))
    assert result.returncode == 1
    assert guard_ring.NO_RING in result.stdout


def test_missing_side_fails(tmp_path):
    result = run_check(flat_tswitch(tmp_path / "three_sides.gds", missing="left"))
    assert result.returncode == 1
    assert guard_ring.NO_RING in result.stdout


def test_ring_joined_only_at_corners_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("tswitch")
    draw_devices(cell)

    # two L-shaped halves that touch only at two points, the right one 0.3 um taller each way
    left = [(-1000, -1000, 1500, -700), (-1000, -1000, -700, 4500), (-1000, 4200, 1500, 4500)]
    right = [(1500, -1300, 4000, -1000), (3700, -1300, 4000, 4800), (1500, 4500, 4000, 4800)]
    for layer in [guard_ring.ACTIV, guard_ring.PSD, guard_ring.METAL1]:
        for box in left + right:
            add(cell, layer, db.Box(*box))
    result = run_check(write(layout, tmp_path / "corner_joined.gds"))
    assert result.returncode == 1
    assert guard_ring.NO_RING in result.stdout


def test_side_without_contacts_fails(tmp_path):
    result = run_check(flat_tswitch(tmp_path / "bare_top.gds", bare=["top"]))
    assert result.returncode == 1
    assert "no contact on the top side of its ring" in result.stdout


def test_one_contact_on_a_side_passes(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("tswitch")
    draw_devices(cell)
    draw_ring(cell, OUTER, bare=["top"])
    add(cell, guard_ring.CONT, db.Box(1420, 4270, 1580, 4430))
    result = run_check(write(layout, tmp_path / "one_contact.gds"))
    assert result.returncode == 0


def test_corner_contacts_do_not_count(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("tswitch")
    draw_devices(cell)
    draw_ring(cell, OUTER, bare=["bottom", "top", "left", "right"])
    for x, y in [(-930, -930), (3770, -930), (-930, 4270), (3770, 4270)]:
        add(cell, guard_ring.CONT, db.Box(x, y, x + CONTACT, y + CONTACT))
    result = run_check(write(layout, tmp_path / "corners.gds"))
    assert result.returncode == 1
    assert "no contact on the bottom, top, left, right sides of its ring" in result.stdout


def test_device_outside_ring_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("tswitch")
    draw_devices(cell)
    draw_ring(cell, db.Box(-1000, -1000, 4000, 2000))
    result = run_check(write(layout, tmp_path / "pmos_outside.gds"))
    assert result.returncode == 1
    assert guard_ring.NO_RING in result.stdout


def test_ring_without_devices_fails(tmp_path):
    layout = db.Layout()
    draw_ring(layout.create_cell("tswitch"), OUTER)
    result = run_check(write(layout, tmp_path / "empty.gds"))
    assert result.returncode == 1
    assert guard_ring.NO_DEVICES in result.stdout


def test_flipped_rotated_and_nested_placements_pass(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("cdc")
    tswitch = layout.create_cell("tswitch")
    draw_devices(tswitch)
    draw_ring(tswitch, OUTER)
    top.insert(db.CellInstArray(tswitch.cell_index(), db.Trans(db.Trans.R90, 0, 0)))

    # one more a level down
    bank = layout.create_cell("bank")
    bank.insert(db.CellInstArray(tswitch.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    top.insert(db.CellInstArray(bank.cell_index(), db.Trans(10000, 0)))
    result = run_check(write(layout, tmp_path / "turned.gds"))
    assert result.returncode == 0
    assert result.stdout.count("guard_ring: PASS tswitch in cdc") == 2
    assert "r90" in result.stdout and "mirrored" in result.stdout


@pytest.mark.parametrize("ringed", [0, 1], ids=["good_first", "good_second"])
def test_one_of_two_placements_without_ring_fails(tmp_path, ringed):
    good = db.Trans(db.Trans.M90, 0, 0)
    bare = db.Trans(20000, 0)
    placements = [good, bare] if ringed == 0 else [bare, good]
    both = run_check(cdc_with_tswitch(tmp_path / "two.gds", placements, ringed={ringed}))
    assert both.returncode == 1
    assert "PASS tswitch in cdc at (0.000, 0.000) um, r180 mirrored" in both.stdout
    assert f"FAIL tswitch in cdc at (20.000, 0.000) um, r0: {guard_ring.NO_RING}" in both.stdout

    # the good placement alone
    alone = run_check(cdc_with_tswitch(tmp_path / "one.gds", [good], ringed={0}))
    assert alone.returncode == 0


def test_every_member_of_an_array_is_checked(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("cdc")
    tswitch = layout.create_cell("tswitch")
    draw_devices(tswitch)
    step = db.Vector(10000, 0)
    top.insert(db.CellInstArray(tswitch.cell_index(), db.Trans(), step, db.Vector(0, 10000), 2, 1))
    draw_ring(top, OUTER)
    result = run_check(write(layout, tmp_path / "array.gds"))
    assert result.returncode == 1
    assert "PASS tswitch in cdc at (0.000, 0.000) um, r0" in result.stdout
    assert f"FAIL tswitch in cdc at (10.000, 0.000) um, r0: {guard_ring.NO_RING}" in result.stdout


def test_ring_shared_with_other_devices_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("cdc")
    tswitch = layout.create_cell("tswitch")
    draw_devices(tswitch)
    top.insert(db.CellInstArray(tswitch.cell_index(), db.Trans()))
    add(top, guard_ring.ACTIV, db.Box(5000, 0, 6000, 1000))
    add(top, guard_ring.GATPOLY, db.Box(5400, -180, 5600, 1180))
    draw_ring(top, db.Box(-1000, -1000, 7000, 4500))
    result = run_check(write(layout, tmp_path / "shared.gds"))
    assert result.returncode == 1
    assert guard_ring.SHARED_RING in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "guard_ring: ERROR" in result.stdout


@pytest.mark.parametrize("kind", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "text":
        path.write_text("tswitch\n" * 40)
    else:
        whole = flat_tswitch(tmp_path / "whole.gds").read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    result = run_check(path)
    assert result.returncode == 2
    assert "guard_ring: ERROR" in result.stdout


def test_gds_without_tswitch_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("tgate")
    draw_devices(cell)
    draw_ring(cell, OUTER)
    result = run_check(write(layout, tmp_path / "tgate.gds"))
    assert result.returncode == 2
    assert "holds no cell tswitch" in result.stdout


def test_error_inside_check_fails(tmp_path, monkeypatch, capsys):
    def broken(*arguments):
        raise RuntimeError("broken region")

    monkeypatch.setattr(guard_ring, "check", broken)
    status = guard_ring.main([str(flat_tswitch(tmp_path / "complete.gds"))])
    print(capsys.readouterr().out, end="")
    assert status == 2


def test_built_tswitch_passes():
    assert BUILT.exists(), f"{BUILT} is missing: run make views first"
    result = run_check(BUILT)
    assert result.returncode == 0
