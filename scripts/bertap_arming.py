#!/usr/bin/env python3
"""The arming sweep's table: line delay against a held VCTRL at each corner, from the line_hold
bench, and the quadratic in the logarithm of the starting line delay that gives VCTRL for it, as
the sweep's corner parameters arm_v0, arm_v1 and arm_v2."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

import bertap_measure as measure
from bertap_measure import MeasureError

CENTRE = 1.7           # periods, the middle of the sweep from 1.4 to 2.0
FIT_FROM = 1.3         # periods, the fit spans the sweep with a margin on each side
FIT_TO = 2.1
SAME_VOLTS = 1e-4      # one dwell holds VCTRL within this
LONGEST_STEP = 0.5     # periods, from one dwell to the next; a lost pulse reads a whole period


def hold_table(waves, vdd):
    """(VCTRL, line delay in ring periods) of each dwell, in the order the run holds them.

    The line starts clean at the wake, so the n-th FB edge after the first REF edge belongs to the
    n-th REF edge. An edge counts where VCTRL is the same at REF and at FB. The table ends at the
    first dwell whose line is not longer than the one before, or longer by LONGEST_STEP or more:
    there the line, too slow to carry a pulse, has lost one, or a spurious FB edge came, and the
    count pairs each REF edge with the FB edge of another."""
    time = measure.vector(waves, "time")
    control = measure.vector(waves, "vctrl")
    reference = measure.crossings(time, measure.vector(waves, "ref"), vdd / 2)
    feedback = measure.crossings(time, measure.vector(waves, "fb"), vdd / 2)
    if len(reference) < 3:
        raise MeasureError("REF has fewer than three rising edges")
    feedback = feedback[feedback > reference[0]]
    count = min(len(reference), len(feedback))
    if count < 2:
        raise MeasureError("FB has fewer than two rising edges after the first REF edge")
    ref, fb = reference[:count], feedback[:count]
    period = np.diff(reference)
    at_ref = np.interp(ref, time, control)
    at_fb = np.interp(fb, time, control)
    whole = np.abs(at_fb - at_ref) < SAME_VOLTS
    table = []
    for volts in np.unique(np.round(at_ref[whole], 4))[::-1]:
        rows = np.nonzero(whole & (np.abs(at_ref - volts) < SAME_VOLTS))[0]
        rows = rows[rows < len(period)]
        if len(rows) == 0:
            continue
        delay = float(np.mean((fb[rows] - ref[rows]) / period[rows]))
        if table and not 0 < delay - table[-1][1] < LONGEST_STEP:
            break
        table.append((float(volts), delay))
    if len(table) < 2:
        raise MeasureError("fewer than two dwells carry a whole edge")
    return table


def fit_start(table, low=FIT_FROM, high=FIT_TO):
    """VCTRL as a quadratic in ln(line delay / CENTRE), fitted over the dwells from low to high
    periods, and the worst misfit in periods. The line's delay goes as the inverse of its
    starving current, so the logarithm fits it closer than the delay itself."""
    points = [(volts, delay) for volts, delay in table if low <= delay <= high]
    if len(points) < 4:
        raise MeasureError(f"{len(points)} dwells lie between {low} and {high} periods, the fit needs four")
    volts = np.array([point[0] for point in points])
    delays = np.array([point[1] for point in points])
    offset = np.log(delays / CENTRE)
    curve = np.polyfit(offset, volts, 2)
    slope = np.polyval(np.polyder(curve), offset) / delays
    misfit = float(np.max(np.abs((np.polyval(curve, offset) - volts) / slope)))
    return (float(curve[2]), float(curve[1]), float(curve[0])), misfit


def corners(config):
    """(name, supply) of each corner of a signoff configuration."""
    try:
        with open(config, "rb") as handle:
            found = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {config}: {error}") from None
    if not found:
        raise MeasureError(f"{config} has no corners")
    return [(corner["name"], float(corner["vdd"])) for corner in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration whose corners the line_hold bench ran")
    parser.add_argument("runs", help="the line_hold bench's folder, holding one run folder a corner")
    arguments = parser.parse_args(argv)
    try:
        found = corners(arguments.config)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    status = 0
    for corner, vdd in found:
        try:
            table = hold_table(measure.read_raw(Path(arguments.runs) / corner / "line_hold.raw"), vdd)
            (v0, v1, v2), misfit = fit_start(table)
        except MeasureError as error:
            print(f"error: {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"# {corner}: " + ", ".join(f"{volts:.4f} V {delay:.3f}" for volts, delay in table))
        print(f"# {corner}: the fit misses the table by at most {misfit:.4f} periods")
        print(f'{corner}: params = {{arm_v0 = {v0:.5f}, arm_v1 = {v1:.5f}, arm_v2 = {v2:.5f}}}')
    return status


if __name__ == "__main__":
    sys.exit(main())
