# Figures of the vcm kick bench

import math
import os
import sys
from pathlib import Path

# the deck's timing
PERIOD = 7.8125e-6
HIGH = PERIOD / 2 - 40e-9
DELAY = 10e-9
CYCLES = 32
# the last cycles, two rounds of the four-cycle pattern after the level has settled
KEPT = 8
# the end of phase A is read just before AD falls
BEFORE_OPENING = 2e-9
# ota1 in unity gain holds its input where its open-loop gain stays at ota1_linear_gain_db of the
# spec and its supply current within this share of the current at VCMX
GAIN_DB = 60.0
CURRENT_SHARE = 0.95


class KickError(Exception):
    pass


def read_table(path, columns):
    """Rows of a wrdata file with a header line, each with the named columns as floats."""
    path = Path(path)
    if not path.is_file():
        raise KickError(f"{path} is missing: the deck did not write it")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise KickError(f"{path}: no column {', '.join(missing)} in its header")
    index = [header.index(name) for name in columns]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
            row = [values[i] for i in index]
        except (ValueError, IndexError):
            raise KickError(f"{path} line {number}: cannot read '{line}'")
        if not all(math.isfinite(value) for value in row):
            raise KickError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise KickError(f"{path} holds no rows")
    return rows


def at(times, values, t):
    """Linear interpolation of a waveform at t, which must lie inside it."""
    if not times[0] <= t <= times[-1]:
        raise KickError(f"t = {t:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (t - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def mean(times, values, start, stop):
    """Time average of a waveform from start to stop, by the trapezoid rule."""
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], stop)
        if t1 <= t0:
            continue
        area += 0.5 * (at(times, values, t0) + at(times, values, t1)) * (t1 - t0)
    return area / (stop - start)


def figures(rows, dc, cycles=CYCLES, kept=KEPT):
    """The level's mean, its shift from the level before any kick, its range at the end of each
    phase A and over the kept cycles, DMID's distance from it as the tswitch opens, and the
    cell's current, IVR and IVX as they arrive from the bias cell."""
    times = [row[0] for row in rows]
    vcmr = [row[1] for row in rows]
    dmid = [row[2] for row in rows]
    supply = [row[3] + row[4] for row in rows]
    start, stop = (cycles - kept) * PERIOD, cycles * PERIOD
    if times[-1] < stop * (1 - 1e-6):
        raise KickError(f"the run ends at {times[-1]:.4g} s, before the last cycle ends at {stop:.4g} s")
    ends = [(cycle * PERIOD + DELAY + HIGH - BEFORE_OPENING) for cycle in range(cycles - kept, cycles)]
    at_end = [at(times, vcmr, t) for t in ends]
    apart = [abs(at(times, dmid, t) - at(times, vcmr, t)) for t in ends]
    kept_values = [v for t, v in zip(times, vcmr) if start <= t <= stop]
    average = mean(times, vcmr, start, stop)
    return {
        "vcmr_dc": dc,
        "vcmr_mean": average,
        "vcmr_shift_mv": 1000 * (average - dc),
        "vcmr_end_low": min(at_end),
        "vcmr_end_high": max(at_end),
        "vcmr_peak": max(kept_values),
        "vcmr_trough": min(kept_values),
        "reset_err_uv": 1e6 * max(apart),
        "idd_ua": 1e6 * mean(times, supply, start, stop),
    }


def input_range(vin, out, supply, vcmx, gain_db=GAIN_DB, share=CURRENT_SHARE):
    """Lowest and highest input of the follower's stretch around VCMX where its gain and
    supply current hold, and VCMX's margin to it in mV, negative when VCMX lies outside."""
    if len(vin) < 3 or any(b <= a for a, b in zip(vin, vin[1:])):
        raise KickError("the input sweep does not rise over at least three points")
    least_slope = 1 - 1 / (1 + 10 ** (gain_db / 20))
    middles = [(a + b) / 2 for a, b in zip(vin, vin[1:])]
    slopes = [(out[i + 1] - out[i]) / (vin[i + 1] - vin[i]) for i in range(len(middles))]
    currents = [abs(supply[i] + supply[i + 1]) / 2 for i in range(len(middles))]
    nearest = min(range(len(middles)), key=lambda i: abs(middles[i] - vcmx))
    reference = currents[nearest]
    holds = [slope >= least_slope and current >= share * reference for slope, current in zip(slopes, currents)]

    # stretches of points that hold, each from the edge of its first step to that of its last
    stretches = []
    for index, held in enumerate(holds):
        if not held:
            continue
        if stretches and stretches[-1][1] == index - 1:
            stretches[-1][1] = index
        else:
            stretches.append([index, index])
    if not stretches:
        raise KickError("ota1 holds its gain at no input of the sweep")
    edges = [(vin[first], vin[last + 1]) for first, last in stretches]
    for low, high in edges:
        if low <= vcmx <= high:
            return low, high, 1000 * min(vcmx - low, high - vcmx)
    low, high = min(edges, key=lambda edge: min(abs(vcmx - edge[0]), abs(vcmx - edge[1])))
    return low, high, -1000 * min(abs(vcmx - low), abs(vcmx - high))


def dc_figures(folder):
    vcmx = read_table(Path(folder) / "vcm_dc_op.dat", ["v(vcmx)"])[0][0]
    rows = sorted(read_table(Path(folder) / "vcm_dc_sweep.dat", ["v-sweep", "v(out)", "i(vdda)"]))
    low, high, margin = input_range([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows], vcmx)
    return {"cm_low": low, "cm_high": high, "vcmx_margin_mv": margin}


def main(folder):
    dc = read_table(Path(folder) / "vcm_kick_op.dat", ["v(vcmr)"])[0][0]
    rows = read_table(Path(folder) / "vcm_kick.dat", ["time", "v(vcmr)", "v(dmid)", "i(vivr)", "i(vivx)"])
    for name, value in figures(rows, dc).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        if sys.argv[1:] == ["dc"]:
            for name, value in dc_figures(folder).items():
                print(f"{name} = {value:.6g}")
        elif sys.argv[1:]:
            raise KickError(f"unknown arguments {sys.argv[1:]}: give none for the kick bench or dc")
        else:
            main(folder)
    except KickError as error:
        print(f"vcm_post: {error}", file=sys.stderr)
        sys.exit(1)
