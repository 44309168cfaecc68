import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bertap_arming as arming  # noqa: E402
from bertap_measure import MeasureError  # noqa: E402
from test_measure import PERIOD, STEP, VDD, clock  # noqa: E402

FIRST = 3e-9
DWELL = 10e-9
TOP = 1.0
DROP = 0.025
STEPS = 6


def held(time):
    """VCTRL from TOP down by DROP at the end of each dwell, as the line_hold bench holds it."""
    return TOP - DROP * np.minimum(np.floor(np.maximum(time - 2e-9, 0) / DWELL), STEPS - 1)


def line(volts):
    """A known line: 1.2 periods at TOP, a quarter period longer for each step down."""
    return (1.2 + (TOP - volts) / DROP * 0.25) * PERIOD


def hold_waves(drop_fb=None, glitch=True):
    time = np.arange(0, 2e-9 + STEPS * DWELL, STEP)
    control = held(time)
    rises = np.arange(FIRST, time[-1] - PERIOD, PERIOD)
    falls = rises + line(np.interp(rises, time, control))
    falls = falls[falls < time[-1] - PERIOD]
    if drop_fb is not None:
        falls = np.delete(falls, drop_fb)
    if glitch:
        falls = np.concatenate([[1e-9], falls])
    return {"time": time, "v(ref)": clock(time, rises), "v(fb)": clock(time, falls), "v(vctrl)": control}


def test_table_reads_each_dwell():
    table = arming.hold_table(hold_waves(), VDD)
    volts = [row[0] for row in table]
    assert volts == pytest.approx([TOP - k * DROP for k in range(len(table))], abs=1e-6)
    assert [row[1] for row in table] == pytest.approx([1.2 + 0.25 * k for k in range(len(table))], abs=1e-3)
    assert len(table) >= 5


def test_table_skips_the_fb_glitch_before_the_first_ref_edge():
    with_glitch = np.array(arming.hold_table(hold_waves(glitch=True), VDD))
    assert with_glitch == pytest.approx(np.array(arming.hold_table(hold_waves(glitch=False), VDD)))


def test_table_ends_where_a_pulse_is_lost():
    """FB edge 15 sits in the fourth dwell; without it the count pairs each later REF edge with the
    FB edge of the next, a period later, and the table ends before that dwell."""
    full = np.array(arming.hold_table(hold_waves(), VDD))
    cut = np.array(arming.hold_table(hold_waves(drop_fb=15), VDD))
    assert len(cut) == 3
    assert cut == pytest.approx(full[:3])


def test_table_ends_where_a_pulse_is_added():
    """A spurious FB edge at 27.8 ns, in the third dwell, pairs each later REF edge with the FB edge
    of the one before, a period earlier, and the table ends before that dwell."""
    waves = hold_waves()
    waves["v(fb)"] = np.maximum(waves["v(fb)"], clock(waves["time"], [27.8e-9], high=0.2e-9))
    full = np.array(arming.hold_table(hold_waves(), VDD))
    cut = np.array(arming.hold_table(waves, VDD))
    assert len(cut) == 2
    assert cut == pytest.approx(full[:2])


def test_table_without_fb_fails():
    waves = hold_waves()
    waves["v(fb)"] = np.zeros(len(waves["time"]))
    with pytest.raises(MeasureError):
        arming.hold_table(waves, VDD)


def test_fit_recovers_a_quadratic_in_the_logarithm():
    delays = np.linspace(1.2, 2.3, 12)
    table = [(0.8 - 0.07 * np.log(d / 1.7) + 0.02 * np.log(d / 1.7) ** 2, d) for d in delays]
    (v0, v1, v2), misfit = arming.fit_start(table)
    assert (v0, v1, v2) == pytest.approx((0.8, -0.07, 0.02), abs=1e-9)
    assert misfit < 1e-6


def test_fit_reports_its_misfit_in_periods():
    """A cubic term, fitted by a quadratic: the volts missed are read against the slope of
    0.12 V per unit of the logarithm, 0.07 V a period at 1.7 periods, so a miss of 1 mV at 1.7
    periods reads about 0.014 periods."""
    delays = np.linspace(1.3, 2.1, 9)
    table = [(0.8 - 0.12 * np.log(d / 1.7) + 0.5 * np.log(d / 1.7) ** 3, d) for d in delays]
    _, misfit = arming.fit_start(table)
    assert 0.002 < misfit < 0.05


def test_fit_needs_four_points_in_range():
    table = [(0.9, 1.0), (0.85, 1.3), (0.8, 1.7), (0.75, 2.2), (0.7, 2.6)]
    with pytest.raises(MeasureError):
        arming.fit_start(table)


def test_main_without_runs_fails(tmp_path, capsys):
    config = tmp_path / "nokit.toml"
    config.write_text('[[corner]]\nname = "typical"\nvdd = 1.8\n')
    assert arming.main([str(config), str(tmp_path)]) == 1
    assert "typical" in capsys.readouterr().err


def test_main_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('kind = "models"\n')
    assert arming.main([str(config), str(tmp_path)]) == 1
