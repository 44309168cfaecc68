import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bertap_measure as measure  # noqa: E402

VDD = 1.8
PERIOD = 2e-9
STEP = 5e-12
EDGE = 50e-12
RESET_FALL = 20e-9
ENABLE_FALL = 200e-9
WAKE = 260e-9
END = 340e-9


def write_raw(path, waves):
    names = list(waves)
    points = len(waves[names[0]])
    header = [
        "Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}" for number, name in enumerate(names)]
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def clock(time, rises, high=PERIOD / 2):
    corners, levels = [], []
    for rise in rises:
        corners += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        levels += [0, VDD, VDD, 0]
    return np.interp(time, corners, levels, left=0, right=0)


def level(time, moments, start):
    """A control input that starts at start and toggles at each moment."""
    corners, levels, value = [0], [start], start
    for moment in moments:
        corners += [moment - EDGE / 2, moment + EDGE / 2]
        levels += [value, VDD - value]
        value = VDD - value
    return np.interp(time, corners, levels)


def control(time, steps, start=0.9):
    """A control voltage that moves by each (moment, volts) step, with a 1 ns ramp."""
    value = np.full(len(time), start)
    for moment, volts in steps:
        value += volts * np.clip((time - moment) / 1e-9, 0, 1)
    return value


def core(tap_shift=None, delay=lambda edge: PERIOD, wake_shift=None, high=PERIOD / 2, stage=PERIOD / 16, ref_lead=0.0,
         steps=(), hold_offset=0.0):
    """Waves of a running core: clk0 edges every PERIOD, tap k k stages behind, REF ref_lead ahead of clk0
    and fb delay(edge) behind REF."""
    tap_shift = tap_shift or {}
    wake_shift = wake_shift or {}
    time = np.arange(0, END, STEP)
    running = np.arange(1e-9, ENABLE_FALL - PERIOD, PERIOD)
    woken = np.arange(WAKE + 0.7e-9, END - 2 * PERIOD, PERIOD)
    starts = np.concatenate([running, woken])
    waves = {"time": time}
    for k in range(measure.TAPS):
        shift = np.where(starts < WAKE, tap_shift.get(k, 0.0), wake_shift.get(k, 0.0))
        waves[f"v(clk{k})"] = clock(time, starts + k * stage + shift, high)
    waves["v(ref)"] = clock(time, starts - ref_lead)
    waves["v(fb)"] = clock(time, np.array([edge - ref_lead + delay(edge) for edge in starts]))
    waves["v(vctrl)"] = control(time, steps)
    waves["v(hold)"] = waves["v(vctrl)"] + hold_offset
    waves["v(en)"] = level(time, [ENABLE_FALL, WAKE], VDD)
    waves["v(rst)"] = level(time, [RESET_FALL], VDD)
    return waves


def figures(tmp_path, waves, bench="loop"):
    path = tmp_path / "run.raw"
    write_raw(path, waves)
    waves = measure.read_raw(path)
    if bench == "loop":
        return measure.loop_figures(waves, waves, VDD)
    return measure.mismatch_figures(waves, VDD)


# KNOWN ANSWERS

def test_ideal_core(tmp_path):
    found = figures(tmp_path, core())
    assert found["phases_good"] == 16
    assert found["spacing_err_pct"] < 0.1
    assert found["half_period_err_ps"] < 0.1
    assert found["line_delay_periods"] == pytest.approx(1, abs=1e-4)
    assert found["ripple_ps"] < 0.1
    assert found["duty_pct"] == pytest.approx(50, abs=0.1)
    assert found["wake_spacing_err_pct"] < 0.1


@pytest.mark.parametrize("lead", [28e-12, -28e-12])
def test_ref_lead_on_clk0_leaves_line_delay(tmp_path, lead):
    found = figures(tmp_path, core(ref_lead=lead))
    assert found["line_delay_periods"] == pytest.approx(1, abs=1e-4)
    assert found["lock_ns"] == pytest.approx(figures(tmp_path, core())["lock_ns"], abs=1e-3)


def test_line_delay_follows_fb_against_ref(tmp_path):
    found = figures(tmp_path, core(ref_lead=28e-12, delay=lambda edge: PERIOD + 10e-12), bench="mismatch")
    assert found["line_delay_periods"] == pytest.approx(1.005, abs=1e-4)


def test_gate_and_wake_steps(tmp_path):
    steps = [(ENABLE_FALL + 3e-9, 0.4e-3), (WAKE + 5e-9, -1.2e-3), (WAKE + 30e-9, 5e-3)]
    found = figures(tmp_path, core(steps=steps))
    assert found["gate_step_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["wake_step_mv"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_steps_are_magnitudes(tmp_path, sign):
    found = figures(tmp_path, core(steps=[(ENABLE_FALL + 3e-9, sign * 0.3e-3), (WAKE + 5e-9, sign * 0.7e-3)]))
    assert found["gate_step_mv"] == pytest.approx(0.3, abs=0.01)
    assert found["wake_step_mv"] == pytest.approx(0.7, abs=0.01)


def test_step_after_its_moment_is_not_counted(tmp_path):
    found = figures(tmp_path, core(steps=[(ENABLE_FALL + 15e-9, 2e-3), (WAKE + 25e-9, 2e-3)]))
    assert found["gate_step_mv"] == pytest.approx(0, abs=1e-6)
    assert found["wake_step_mv"] == pytest.approx(0, abs=1e-6)


def test_steps_weigh_time_not_samples():
    """A 100 ps spike of 10 mV sampled at 1 fs, with the level unchanged, reads as its time share
    of the 2 ns span (0.5 mV), not as the share of samples that the dense steps give it (about 100%)."""
    coarse = np.arange(0, 20e-9, 10e-12)
    dense = np.arange(10e-9, 10.1e-9, 1e-15)
    time = np.union1d(coarse, dense)
    value = np.where((time >= 10e-9) & (time < 10.1e-9), 0.91, 0.90)
    assert measure.mean_over(time, value, 9e-9, 11e-9) == pytest.approx(0.9005, abs=1e-4)


def test_mean_outside_the_run_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, np.zeros(len(time)), 9e-9, 11e-9)


@pytest.mark.parametrize("offset", [1.5e-3, -3e-3])
def test_hold_offset(tmp_path, offset):
    found = figures(tmp_path, core(hold_offset=offset))
    assert found["hold_offset_mv"] == pytest.approx(abs(offset) * 1e3, abs=1e-3)


def test_late_tap_moves_two_spacings(tmp_path):
    found = figures(tmp_path, core(tap_shift={5: 25e-12}))
    assert found["spacing_err_pct"] == pytest.approx(20, abs=0.2)
    assert found["phases_good"] == 16


def test_tap_outside_its_slot(tmp_path):
    found = figures(tmp_path, core(tap_shift={3: 70e-12}))
    assert found["phases_good"] == 15
    assert found["spacing_err_pct"] == pytest.approx(56, abs=0.2)


@pytest.mark.parametrize("shifts", [{5: 25e-12, 9: -15e-12}, {5: -15e-12, 9: 25e-12}])
def test_worst_spacing_in_either_order(tmp_path, shifts):
    assert figures(tmp_path, core(tap_shift=shifts))["spacing_err_pct"] == pytest.approx(20, abs=0.2)


@pytest.mark.parametrize("shift", [7e-12, -7e-12])
def test_half_period_is_a_magnitude(tmp_path, shift):
    assert figures(tmp_path, core(tap_shift={8: shift}))["half_period_err_ps"] == pytest.approx(7, abs=0.1)


def test_lock_time_and_harmonic(tmp_path):
    locks_at = 60e-9
    found = figures(tmp_path, core(delay=lambda edge: PERIOD if edge >= locks_at else 0.8 * PERIOD))
    assert found["lock_ns"] == pytest.approx(1e9 * (locks_at - RESET_FALL), abs=2.1)
    assert figures(tmp_path, core(delay=lambda edge: 2 * PERIOD, stage=PERIOD / 8))["line_delay_periods"] == pytest.approx(2, abs=1e-3)


def test_delay_off_by_two_percent_never_locks(tmp_path):
    found = figures(tmp_path, core(delay=lambda edge: 1.02 * PERIOD))
    assert math.isnan(found["lock_ns"])
    assert found["line_delay_periods"] == pytest.approx(1.02, abs=1e-3)


def test_ripple_is_peak_to_peak(tmp_path):
    found = figures(tmp_path, core(delay=lambda edge: PERIOD + (3e-12 if round(edge / PERIOD) % 2 else -1e-12)))
    assert found["ripple_ps"] == pytest.approx(4, abs=0.05)


def test_duty_cycle(tmp_path):
    assert figures(tmp_path, core(high=0.45 * PERIOD))["duty_pct"] == pytest.approx(45, abs=0.1)


def test_wake_error_and_last_spacing(tmp_path):
    found = figures(tmp_path, core(wake_shift={15: -30e-12}))
    assert found["wake_spacing_err_pct"] == pytest.approx(24, abs=0.2)
    assert found["wake_spacing15_err_pct"] == pytest.approx(24, abs=0.2)
    assert found["spacing_err_pct"] < 0.1


def test_mismatch_signs(tmp_path):
    found = figures(tmp_path, core(tap_shift={4: 5e-12}, wake_shift={4: 5e-12}), bench="mismatch")
    assert found["spacing_03_pct"] == pytest.approx(4, abs=0.05)
    assert found["spacing_04_pct"] == pytest.approx(-4, abs=0.05)
    assert found["spacing_00_pct"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("delay", [1.025, 0.975, 1.1])
def test_mismatch_unlocked_gives_no_spacing(tmp_path, delay):
    found = figures(tmp_path, core(delay=lambda edge: delay * PERIOD), bench="mismatch")
    assert math.isnan(found["spacing_07_pct"])


@pytest.mark.parametrize("delay", [1.015, 0.985])
def test_mismatch_offset_sample_is_measured(tmp_path, delay):
    found = figures(tmp_path, core(delay=lambda edge: delay * PERIOD), bench="mismatch")
    assert found["line_delay_periods"] == pytest.approx(delay, abs=1e-4)
    assert found["spacing_07_pct"] == pytest.approx(0, abs=0.05)


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


# RELOCK

RELOCK_FALL = 5e-9
RELOCK_WAKE = 30e-9
RELOCK_FIRST = 40.3e-9
RELOCK_END = 200e-9


def relock_core(delay=lambda edge: PERIOD, tap_shift=None, stage=PERIOD / 16, start=RELOCK_FIRST):
    """A wake after a drooped control node: EN falls, rises, and the ring runs from start on."""
    tap_shift = tap_shift or {}
    time = np.arange(0, RELOCK_END, STEP)
    starts = np.arange(start, RELOCK_END - PERIOD, PERIOD)

    def wave(rises):
        return clock(time, rises) if len(rises) else np.zeros(len(time))

    waves = {"time": time}
    for k in range(measure.TAPS):
        waves[f"v(clk{k})"] = wave(starts + k * stage + tap_shift.get(k, 0.0))
    waves["v(ref)"] = wave(starts)
    waves["v(fb)"] = wave(np.array([edge + delay(edge) for edge in starts]))
    waves["v(en)"] = level(time, [RELOCK_FALL, RELOCK_WAKE], VDD)
    return waves


def measured(tmp_path, waves, bench):
    """The figures of a one-file bench (relock, powerup) on waves written to a raw file."""
    path = tmp_path / f"{bench}.raw"
    write_raw(path, waves)
    return getattr(measure, f"{bench}_figures")(measure.read_raw(path), VDD)


def relock(tmp_path, waves):
    return measured(tmp_path, waves, "relock")


def test_relock_from_the_wake(tmp_path):
    """Locks on the edge at 120.3 ns, 90.3 ns after EN rises; from EN falling it would read 115.3 ns."""
    found = relock(tmp_path, relock_core(delay=lambda edge: PERIOD if edge > 120e-9 else 0.7 * PERIOD))
    assert found["relock_ns"] == pytest.approx(90.3, abs=0.01)
    assert found["phases_good"] == 16


def test_relock_from_the_first_edge(tmp_path):
    assert relock(tmp_path, relock_core())["relock_ns"] == pytest.approx(10.3, abs=0.01)


def test_relock_after_a_pass_through_lock(tmp_path):
    def delay(edge):
        return PERIOD if 60e-9 < edge < 64e-9 or edge > 100e-9 else 1.3 * PERIOD
    assert relock(tmp_path, relock_core(delay=delay))["relock_ns"] == pytest.approx(70.3, abs=0.01)


def test_relock_too_late_to_confirm(tmp_path):
    found = relock(tmp_path, relock_core(delay=lambda edge: PERIOD if edge > 185e-9 else 0.7 * PERIOD))
    assert math.isnan(found["relock_ns"])


def test_relock_never(tmp_path):
    assert math.isnan(relock(tmp_path, relock_core(delay=lambda edge: 1.02 * PERIOD))["relock_ns"])


def test_relock_on_two_periods(tmp_path):
    found = relock(tmp_path, relock_core(delay=lambda edge: 2 * PERIOD, stage=PERIOD / 8))
    assert math.isnan(found["relock_ns"])
    assert found["phases_good"] < 16


def test_relock_tap_outside_its_slot(tmp_path):
    found = relock(tmp_path, relock_core(tap_shift={6: 70e-12}))
    assert found["phases_good"] == 15


def test_relock_dead_core(tmp_path):
    found = relock(tmp_path, relock_core(start=RELOCK_END))
    assert math.isnan(found["relock_ns"])
    assert found["phases_good"] == 0


@pytest.mark.parametrize("bench", ["relock", "arming"])
def test_wake_bench_without_enable_fails(tmp_path, bench):
    waves = relock_core()
    del waves["v(en)"]
    path = tmp_path / f"{bench}.raw"
    write_raw(path, waves)
    assert measure.main([bench, str(path), "--vdd", "1.8"]) == 1


@pytest.mark.parametrize("bench", ["relock", "powerup", "arming"])
def test_one_file_bench_garbled_file_fails(capsys, bench):
    path = Path(__file__).parent / "cases" / "relock_garbled.raw"
    assert measure.main([bench, str(path), "--vdd", "1.8"]) == 1
    assert "bytes of data" in capsys.readouterr().err


def test_relock_needs_one_file(tmp_path):
    path = tmp_path / "relock.raw"
    write_raw(path, relock_core())
    assert measure.main(["relock", str(path), str(path), "--vdd", "1.8"]) == 1


def printed_names(tmp_path, capsys, bench, waves):
    path = tmp_path / f"{bench}.raw"
    write_raw(path, waves)
    assert measure.main([bench, str(path), "--vdd", "1.8"]) == 0
    return set(dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")))


def test_relock_printed_names(tmp_path, capsys):
    assert printed_names(tmp_path, capsys, "relock", relock_core()) == {"relock_ns", "phases_good"}


# POWER-UP

POWERUP_RESET_FALL = 51e-9
POWERUP_FIRST = 1.3e-9


def powerup_core(delay=lambda edge: PERIOD, tap_shift=None, stage=PERIOD / 16):
    """A core whose ring runs from power-up, with RST high until POWERUP_RESET_FALL."""
    waves = relock_core(delay=delay, tap_shift=tap_shift, stage=stage, start=POWERUP_FIRST)
    del waves["v(en)"]
    waves["v(rst)"] = level(waves["time"], [POWERUP_RESET_FALL], VDD)
    return waves


def powerup(tmp_path, waves):
    return measured(tmp_path, waves, "powerup")


def test_powerup_lock_from_reset_fall(tmp_path):
    """Locks on the edge at 121.3 ns, 70.3 ns after RST falls; from the run's start it would read 121.3 ns."""
    found = powerup(tmp_path, powerup_core(delay=lambda edge: PERIOD if edge > 120e-9 else 0.7 * PERIOD))
    assert found["lock_ns"] == pytest.approx(70.3, abs=0.01)
    assert found["phases_good"] == 16
    assert found["line_delay_periods"] == pytest.approx(1, abs=1e-4)
    assert found["spacing_err_pct"] < 0.1
    assert found["half_period_err_ps"] < 0.1


def test_powerup_fb_after_the_run_end(tmp_path):
    """FB lags the next clk0 edge by 8 ps, and the run ends 5 ps after that clk0 edge: the last row
    has no FB yet and must not read as unlocked."""
    waves = powerup_core(delay=lambda edge: 1.004 * PERIOD)
    cut = POWERUP_FIRST + 90 * PERIOD + 5e-12
    keep = waves["time"] <= cut
    found = powerup(tmp_path, {name: wave[keep] for name, wave in waves.items()})
    assert found["lock_ns"] == pytest.approx(0.3, abs=0.01)
    assert found["line_delay_periods"] == pytest.approx(1.004, abs=1e-4)


def test_powerup_locked_through_the_reset(tmp_path):
    assert powerup(tmp_path, powerup_core())["lock_ns"] == pytest.approx(0.3, abs=0.01)


def test_powerup_on_two_periods(tmp_path):
    found = powerup(tmp_path, powerup_core(delay=lambda edge: 2 * PERIOD, stage=PERIOD / 8))
    assert math.isnan(found["lock_ns"])
    assert found["line_delay_periods"] == pytest.approx(2, abs=1e-3)
    assert found["phases_good"] < 16


@pytest.mark.parametrize("shifts", [{3: 10e-12, 9: -25e-12}, {3: -25e-12, 9: 10e-12}])
def test_powerup_worst_spacing_in_either_order(tmp_path, shifts):
    assert powerup(tmp_path, powerup_core(tap_shift=shifts))["spacing_err_pct"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("shift", [7e-12, -7e-12])
def test_powerup_half_period_is_a_magnitude(tmp_path, shift):
    assert powerup(tmp_path, powerup_core(tap_shift={8: shift}))["half_period_err_ps"] == pytest.approx(7, abs=0.05)


def test_powerup_without_reset_fall_fails(tmp_path):
    waves = powerup_core()
    waves["v(rst)"] = np.full(len(waves["time"]), VDD)
    path = tmp_path / "powerup.raw"
    write_raw(path, waves)
    assert measure.main(["powerup", str(path), "--vdd", "1.8"]) == 1


def test_powerup_printed_names(tmp_path, capsys):
    assert printed_names(tmp_path, capsys, "powerup", powerup_core()) == {
        "lock_ns", "phases_good", "spacing_err_pct", "half_period_err_ps", "line_delay_periods"}


# ARMING SWEEP

def arming(tmp_path, waves):
    return measured(tmp_path, waves, "arming")


def test_arming_lock_from_the_wake(tmp_path):
    """Locks on the edge at 120.3 ns, 90.3 ns after EN rises."""
    found = arming(tmp_path, relock_core(delay=lambda edge: PERIOD if edge > 120e-9 else 1.3 * PERIOD))
    assert found["lock_ns"] == pytest.approx(90.3, abs=0.01)
    assert found["line_delay_periods"] == pytest.approx(1, abs=1e-4)
    assert found["phases_good"] == 16


def test_arming_on_two_periods(tmp_path):
    found = arming(tmp_path, relock_core(delay=lambda edge: 2 * PERIOD, stage=PERIOD / 8))
    assert math.isnan(found["lock_ns"])
    assert found["line_delay_periods"] == pytest.approx(2, abs=1e-3)
    assert found["phases_good"] < 16


def test_arming_line_delay_off_the_band(tmp_path):
    found = arming(tmp_path, relock_core(delay=lambda edge: 1.03 * PERIOD))
    assert math.isnan(found["lock_ns"])
    assert found["line_delay_periods"] == pytest.approx(1.03, abs=1e-4)


def test_arming_printed_names(tmp_path, capsys):
    assert printed_names(tmp_path, capsys, "arming", relock_core()) == {"lock_ns", "line_delay_periods", "phases_good"}


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["loop", str(tmp_path / "absent.raw"), str(tmp_path / "absent.raw"), "--vdd", "1.8"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, core())
    path.write_bytes(path.read_bytes()[:-8])
    assert measure.main(["loop", str(path), str(path), "--vdd", "1.8"]) == 1


def test_text_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0 0 0\n")
    assert measure.main(["loop", str(path), str(path), "--vdd", "1.8"]) == 1


@pytest.mark.parametrize("name", ["v(fb)", "v(ref)", "v(vctrl)", "v(hold)"])
def test_missing_vector_fails(tmp_path, name):
    waves = core()
    del waves[name]
    path = tmp_path / "run.raw"
    write_raw(path, waves)
    assert measure.main(["loop", str(path), str(path), "--vdd", "1.8"]) == 1


def test_not_finite_fails(tmp_path):
    waves = core()
    waves["v(clk3)"][100] = np.nan
    path = tmp_path / "run.raw"
    write_raw(path, waves)
    assert measure.main(["loop", str(path), str(path), "--vdd", "1.8"]) == 1


def test_no_wake_fails(tmp_path):
    waves = core()
    waves["v(en)"] = np.where(waves["time"] < ENABLE_FALL, VDD, 0.0)
    path = tmp_path / "run.raw"
    write_raw(path, waves)
    assert measure.main(["loop", str(path), str(path), "--vdd", "1.8"]) == 1


def test_loop_needs_two_files(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, core())
    assert measure.main(["loop", str(path), "--vdd", "1.8"]) == 1


def test_printed_names(tmp_path, capsys):
    path = tmp_path / "run.raw"
    write_raw(path, core())
    assert measure.main(["loop", str(path), str(path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert {"phases_good", "spacing_err_pct", "half_period_err_ps", "lock_ns", "line_delay_periods",
            "ripple_ps", "duty_pct", "wake_spacing_err_pct", "gate_step_mv", "wake_step_mv",
            "hold_offset_mv"} <= set(printed)
    assert struct.calcsize("<d") == 8
