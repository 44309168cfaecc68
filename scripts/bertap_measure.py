#!/usr/bin/env python3
"""Figures of the Bertap loop, mismatch, relock, power-up and arming benches, from the binary raw files that the decks write."""

import argparse
import math
import sys

import numpy as np

TAPS = 16
LOCK_TOLERANCE = 0.01  # line delay within 1% of the period
# A mismatch sample counts as locked within the no_harmonic band, since its own static offset
# (about 0.45% of the period in sigma at typical) is part of what the sample measures.
SAMPLE_LOCK_BAND = 0.02
WINDOW_PERIODS = 8
RIPPLE_PERIODS = 16
WAKE_FROM = 20e-9
WAKE_TO = 60e-9
GATE_STEP_AT = 10e-9   # gating step: VCTRL this long after EN falls, against VCTRL as EN falls
WAKE_STEP_AT = 20e-9   # wake step: VCTRL this long after EN rises, against VCTRL as EN rises
STEP_SPAN = 2e-9       # each VCTRL reading is a mean over this span, to average out pump pulses


class MeasureError(Exception):
    pass


# RAW FILE

def read_raw(path):
    """Return {vector name in lower case: array} of a binary transient raw file from ngspice."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").split("\n")
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = header[number + 1:]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path} holds complex data, not a transient")
    names = [line.split()[1].lower() for line in names if line.strip()]
    if len(names) != count or count < 2:
        raise MeasureError(f"{path} lists {len(names)} vectors, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    waves = {name: table[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(waves[names[0]]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return waves


def vector(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"the raw file has no vector {name}")


# EDGES

def crossings(time, value, level, rising=True):
    """Times at which value crosses level upward (or downward), interpolated linearly."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index], value[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def first_after(edges, moments, limit):
    """For each moment, the first edge after it, or nan where none comes within limit."""
    place = np.searchsorted(edges, moments, side="right")
    found = np.full(len(moments), np.nan)
    inside = place < len(edges)
    found[inside] = edges[place[inside]]
    found[found - moments > limit] = np.nan
    return found


def chains(taps, feedback, period):
    """Follow each clk0out rising edge down the taps.

    Row n holds the times of one edge at clk0out .. clk15out, then at the loop output of the last
    tap, then the next clk0out edge. A stage delay never reaches half a period, so each hop takes
    the first edge after the previous one, and a hop longer than that marks the edge as lost.
    """
    start = taps[0]
    table = np.full((len(start), TAPS + 2), np.nan)
    table[:, 0] = start
    for column in range(1, TAPS):
        table[:, column] = first_after(taps[column], table[:, column - 1], period / 2)
    table[:, TAPS] = first_after(feedback, table[:, TAPS - 1], period / 2)
    table[:, TAPS + 1] = first_after(start, table[:, TAPS - 1], period / 2)
    return table


def loop_reference(rows, reference, period):
    """The REF edge of each row: the loop output of the tap driver that makes clk0out."""
    if len(reference) == 0:
        return np.full(len(rows), np.nan)
    start = rows[:, 0]
    place = np.searchsorted(reference, start)
    before = reference[np.maximum(place - 1, 0)]
    after = reference[np.minimum(place, len(reference) - 1)]
    found = np.where(np.abs(before - start) <= np.abs(after - start), before, after)
    found[np.abs(found - start) > period / 4] = np.nan
    return found


def period_of(edges):
    if len(edges) < 2:
        raise MeasureError("clk0out has fewer than two rising edges")
    return float(np.mean(np.diff(edges)))


def window_period(start, rows):
    """Mean clk0out period over the edges that start the rows."""
    return period_of(start[(start >= rows[0, 0]) & (start <= rows[-1, 0])])


def spacing_errors(rows, period):
    """Signed error of each of the 16 spacings, as a share of period/16, one row an edge."""
    step = period / TAPS
    return (np.diff(rows[:, list(range(TAPS)) + [TAPS + 1]], axis=1) - step) / step


# FIGURES

def edge_tables(waves, vdd):
    time = vector(waves, "time")
    taps = [crossings(time, vector(waves, f"clk{k}"), vdd / 2) for k in range(TAPS)]
    return time, taps, crossings(time, vector(waves, "fb"), vdd / 2), crossings(time, vector(waves, "ref"), vdd / 2)


def line_delay(rows, reference, period):
    """REF to FB delay of each row. Both are loop outputs, so a lead of REF on clk0out cancels."""
    return rows[:, TAPS] - loop_reference(rows, reference, period)


def mean_over(time, value, start, stop):
    """Time-weighted mean from start to stop. The simulator's steps crowd around edges and pump
    pulses, so a plain mean of the samples would weight those moments many times over."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(moments, time, value)
    return float(np.sum(np.diff(moments) * (values[1:] + values[:-1]) / 2) / (stop - start))


def reading_at(time, control, moment):
    """VCTRL at a moment, as its time-weighted mean over STEP_SPAN centred there."""
    return mean_over(time, control, moment - STEP_SPAN / 2, moment + STEP_SPAN / 2)


def locked_from(delay, period):
    """Index of the first row of the locked run that ends the table, or None where the last row
    is outside the lock tolerance. A row without a line delay counts as outside."""
    outside = np.nonzero(~(np.abs(delay / period - 1) <= LOCK_TOLERANCE))[0]
    if len(outside) == 0:
        return 0
    if outside[-1] + 1 < len(delay):
        return int(outside[-1] + 1)
    return None


def phases_good(rows, period):
    """Taps whose edges all lie within period/32 of their slot behind clk0out."""
    offsets = rows[:, :TAPS] - rows[:, [0]]
    ideal = np.arange(TAPS) * period / TAPS
    return float(np.sum(np.all(np.abs(offsets - ideal) <= period / 32, axis=0)))


def window_figures(last, period):
    """Phases in their slots, worst spacing error and half-period error over the rows of a window."""
    return dict(phases_good=phases_good(last, period),
                spacing_err_pct=100 * float(np.max(np.abs(spacing_errors(last, period)))),
                half_period_err_ps=1e12 * float(np.max(np.abs(last[:, 8] - last[:, 0] - period / 2))))


def lock_figures(waves, vdd):
    """Figures of the cold start and the locked window that ends when EN falls."""
    time, taps, feedback, reference = edge_tables(waves, vdd)
    half = vdd / 2
    reset_fall = crossings(time, vector(waves, "rst"), half, rising=False)
    enable_fall = crossings(time, vector(waves, "en"), half, rising=False)
    if len(reset_fall) == 0:
        raise MeasureError("RST never falls")
    released = reset_fall[0]
    enable_fall = enable_fall[enable_fall > released]
    if len(enable_fall) == 0:
        raise MeasureError("EN never falls after RST")
    stopped = enable_fall[0]

    control = vector(waves, "vctrl")
    hold = vector(waves, "hold")
    if time[-1] < stopped + GATE_STEP_AT + STEP_SPAN / 2:
        raise MeasureError("the locked run ends too soon after EN falls for the gating step")
    locked = mean_over(time, control, stopped - STEP_SPAN, stopped)
    gated = reading_at(time, control, stopped + GATE_STEP_AT)
    figures = {"gate_step_mv": 1e3 * abs(gated - locked)}
    locked_edges = taps[0][(taps[0] >= released) & (taps[0] < stopped)]
    period = period_of(locked_edges[-WINDOW_PERIODS - 1:])
    table = chains(taps, feedback, period)
    running = table[(table[:, 0] >= released) & (table[:, TAPS + 1] < stopped)]
    complete = running[~np.isnan(running).any(axis=1)]
    last = complete[-WINDOW_PERIODS:]
    if len(last) < WINDOW_PERIODS:
        return figures | dict(phases_good=0.0, spacing_err_pct=math.nan, half_period_err_ps=math.nan,
                              line_delay_periods=math.nan, ripple_ps=math.nan, lock_ns=math.nan,
                              duty_pct=math.nan, hold_offset_mv=math.nan)
    period = window_period(taps[0], last)
    figures |= window_figures(last, period)
    delay = line_delay(running, reference, period)
    figures["line_delay_periods"] = float(np.mean(delay[-WINDOW_PERIODS:]) / period)
    recent = delay[-RIPPLE_PERIODS:]
    window_start = running[-RIPPLE_PERIODS:][0, 0]
    figures["hold_offset_mv"] = 1e3 * abs(mean_over(time, hold - control, window_start, stopped))
    figures["ripple_ps"] = 1e12 * float(np.ptp(recent)) if not np.isnan(recent).any() else math.nan
    start = locked_from(delay, period)
    figures["lock_ns"] = math.nan if start is None else 1e9 * float(running[start, 0] - released)
    falls = first_after(crossings(time, vector(waves, "clk0"), half, rising=False), last[:, 0], period)
    figures["duty_pct"] = 100 * float(np.mean(falls - last[:, 0]) / period)
    return figures


def wake_moment(waves, time, vdd):
    """EN's first rise after its last fall, or its first rise where it never falls."""
    enable = vector(waves, "en")
    falls = crossings(time, enable, vdd / 2, rising=False)
    rises = crossings(time, enable, vdd / 2)
    rises = rises[rises > falls[-1]] if len(falls) else rises
    if len(rises) == 0:
        raise MeasureError("EN never rises from its gated state")
    return rises[0]


def wake_figures(waves, vdd):
    """Worst spacing error in the periods that start 20 to 60 ns after EN rises from its gated state."""
    time, taps, feedback, _ = edge_tables(waves, vdd)
    woken = wake_moment(waves, time, vdd)
    control = vector(waves, "vctrl")
    if time[-1] < woken + WAKE_STEP_AT + STEP_SPAN / 2:
        raise MeasureError("the wake run ends too soon after EN rises for the wake step")
    gated = float(np.interp(woken, time, control))
    later = reading_at(time, control, woken + WAKE_STEP_AT)
    figures = {"wake_step_mv": 1e3 * abs(later - gated)}
    if len(taps[0]) < 2:
        return figures | dict(wake_spacing_err_pct=math.nan, wake_spacing15_err_pct=math.nan)
    table = chains(taps, feedback, period_of(taps[0][-WINDOW_PERIODS:]))
    wake = table[(table[:, 0] >= woken + WAKE_FROM) & (table[:, 0] <= woken + WAKE_TO)]
    if len(wake) == 0 or np.isnan(wake).any():
        return figures | dict(wake_spacing_err_pct=math.nan, wake_spacing15_err_pct=math.nan)
    edges = taps[0][taps[0] >= woken + WAKE_FROM]
    errors = np.abs(spacing_errors(wake, period_of(edges[:len(wake) + 1])))
    return figures | dict(wake_spacing_err_pct=100 * float(np.max(errors)),
                          wake_spacing15_err_pct=100 * float(np.max(errors[:, TAPS - 1])))


def lock_after(waves, vdd, moment):
    """Time from a moment to the start of the locked run that ends the run, and the phases,
    worst spacing, half-period error and line delay over its last periods. The locked run must
    last WINDOW_PERIODS to count."""
    time, taps, feedback, reference = edge_tables(waves, vdd)
    dead = dict(lock_ns=math.nan, phases_good=0.0, spacing_err_pct=math.nan, half_period_err_ps=math.nan,
                line_delay_periods=math.nan)
    edges = taps[0][taps[0] > moment]
    if len(edges) < WINDOW_PERIODS + 1:
        return dead
    estimate = period_of(edges[-WINDOW_PERIODS - 1:])
    table = chains(taps, feedback, estimate)
    # A row counts once the run has passed the end of its FB search, half a period after its last
    # tap, so an FB edge that falls just after the run's end does not read as a lost lock.
    searched = ~(table[:, TAPS - 1] + estimate / 2 > time[-1])
    running = table[(table[:, 0] > moment) & (table[:, TAPS + 1] <= time[-1]) & searched]
    complete = running[~np.isnan(running).any(axis=1)]
    if len(complete) < WINDOW_PERIODS:
        return dead
    last = complete[-WINDOW_PERIODS:]
    period = window_period(taps[0], last)
    start = locked_from(line_delay(running, reference, period), period)
    locked = start is not None and len(running) - start >= WINDOW_PERIODS
    return dict(lock_ns=1e9 * float(running[start, 0] - moment) if locked else math.nan,
                line_delay_periods=float(np.mean(line_delay(last, reference, period))) / period,
                **window_figures(last, period))


def relock_figures(waves, vdd):
    """Time from EN rising to the start of the locked run that ends the wake, and the phases in
    their slots over its last periods."""
    time = vector(waves, "time")
    found = lock_after(waves, vdd, wake_moment(waves, time, vdd))
    return dict(relock_ns=found["lock_ns"], phases_good=found["phases_good"])


def arming_figures(waves, vdd):
    """Time from EN rising to the start of the locked run that ends the wake, with the line delay
    and the phases in their slots over its last periods."""
    time = vector(waves, "time")
    found = lock_after(waves, vdd, wake_moment(waves, time, vdd))
    return {name: found[name] for name in ("lock_ns", "line_delay_periods", "phases_good")}


def powerup_figures(waves, vdd):
    """Lock after the power-up reset, from RST's last fall, with the locked figures of its end."""
    time = vector(waves, "time")
    falls = crossings(time, vector(waves, "rst"), vdd / 2, rising=False)
    if len(falls) == 0:
        raise MeasureError("RST never falls")
    return lock_after(waves, vdd, falls[-1])


def gate_phase(waves, vdd):
    """REF's lead on EN's fall, and the signed gating step, in one run of the gating sweep."""
    time = vector(waves, "time")
    falls = crossings(time, vector(waves, "en"), vdd / 2, rising=False)
    if len(falls) == 0:
        raise MeasureError("EN never falls")
    stopped = falls[0]
    reference = crossings(time, vector(waves, "ref"), vdd / 2)
    after = reference[reference > stopped]
    if len(after) == 0:
        raise MeasureError("no REF edge after EN falls")
    control = vector(waves, "vctrl")
    if time[-1] < stopped + GATE_STEP_AT + STEP_SPAN / 2:
        raise MeasureError("the gating run ends too soon after EN falls for the gating step")
    locked = mean_over(time, control, stopped - STEP_SPAN, stopped)
    return float(after[0] - stopped), reading_at(time, control, stopped + GATE_STEP_AT) - locked


def gating_figures(phases, vdd):
    """Each phase is (wanted lead in ps, gating run, wake run). Per phase the lead that the run
    made, the signed gating step and the wake's worst spacing error, then the worst of each."""
    if not phases:
        raise MeasureError("the gating sweep has no phases")
    figures, steps, wakes = {}, [], []
    for wanted, gate, wake in phases:
        lead, step = gate_phase(gate, vdd)
        woken = wake_figures(wake, vdd)["wake_spacing_err_pct"]
        figures[f"lead_{wanted}_ps"] = 1e12 * lead
        figures[f"gate_step_{wanted}_mv"] = 1e3 * step
        figures[f"wake_{wanted}_pct"] = woken
        steps.append(abs(step))
        wakes.append(woken)
    # A wake without a reading (a lost tap, too few periods) is the worst of all.
    worst_wake = math.nan if np.isnan(wakes).any() else float(np.max(wakes))
    return figures | {"gate_step_mv": 1e3 * float(np.max(steps)), "wake_spacing_err_pct": worst_wake}


def print_figures(figures):
    """Prints each figure as NAME = VALUE, the form signoff reads, and returns the exit status 0."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def loop_figures(lock, wake, vdd):
    return lock_figures(lock, vdd) | wake_figures(wake, vdd)


def mismatch_figures(waves, vdd):
    """Mean signed error of each spacing over the last periods of a locked run."""
    time, taps, feedback, reference = edge_tables(waves, vdd)
    period = period_of(taps[0][-WINDOW_PERIODS - 2:])
    table = chains(taps, feedback, period)
    complete = table[~np.isnan(table).any(axis=1)]
    last = complete[-WINDOW_PERIODS:]
    if len(last) < WINDOW_PERIODS:
        raise MeasureError("fewer than eight whole periods at the end of the run")
    period = window_period(taps[0], last)
    delay = float(np.mean(line_delay(last, reference, period))) / period
    figures = {"line_delay_periods": delay}
    means = 100 * np.mean(spacing_errors(last, period), axis=0)
    for k in range(TAPS):
        figures[f"spacing_{k:02d}_pct"] = float(means[k]) if abs(delay - 1) <= SAMPLE_LOCK_BAND else math.nan
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "mismatch", "relock", "powerup", "arming"])
    parser.add_argument("raw", nargs="+", help="loop: the lock and the wake raw files; mismatch, relock, powerup, arming: one raw file")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        waves = [read_raw(path) for path in arguments.raw]
        if arguments.bench == "loop":
            if len(waves) != 2:
                raise MeasureError("the loop bench needs the lock and the wake raw files")
            figures = loop_figures(*waves, arguments.vdd)
        else:
            if len(waves) != 1:
                raise MeasureError(f"the {arguments.bench} bench needs one raw file")
            measure = dict(mismatch=mismatch_figures, relock=relock_figures, powerup=powerup_figures,
                           arming=arming_figures)
            figures = measure[arguments.bench](waves[0], arguments.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
