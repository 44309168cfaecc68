import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bertap_gating as gating  # noqa: E402
import bertap_measure as measure  # noqa: E402
from test_measure import PERIOD, STEP, VDD, WAKE, clock, control, core, level, write_raw  # noqa: E402

GATE_END = 30e-9
EN_FALL = 8e-9


def gate_waves(lead, step_mv, ref_first=1.1e-9):
    """A gating run: REF every PERIOD with an edge lead after EN falls, VCTRL stepping 3 ns after EN."""
    time = np.arange(0, GATE_END, STEP)
    edges = np.arange(ref_first, GATE_END, PERIOD)
    edges = edges[edges < EN_FALL]
    edges = np.append(edges, EN_FALL + lead)
    return {"time": time, "v(ref)": clock(time, edges), "v(vctrl)": control(time, [(EN_FALL + 3e-9, step_mv * 1e-3)]),
            "v(en)": level(time, [EN_FALL], VDD)}


def stored(tmp_path, name, waves):
    path = tmp_path / f"{name}.raw"
    write_raw(path, waves)
    return measure.read_raw(path)


def phase(tmp_path, wanted, lead, step_mv, wake_shift=None):
    gate = stored(tmp_path, f"gate_{wanted}", gate_waves(lead, step_mv))
    wake = stored(tmp_path, f"wake_{wanted}", core(wake_shift=wake_shift))
    return wanted, gate, wake


# KNOWN ANSWERS

def test_lead_and_signed_step(tmp_path):
    lead, step = measure.gate_phase(stored(tmp_path, "gate", gate_waves(410e-12, -0.85)), VDD)
    assert lead == pytest.approx(410e-12, abs=2e-12)
    assert step == pytest.approx(-0.85e-3, abs=0.01e-3)


def test_first_ref_edge_after_en_counts(tmp_path):
    waves = gate_waves(300e-12, 0.2)
    waves["v(ref)"] = np.maximum(waves["v(ref)"], clock(waves["time"], [EN_FALL + 900e-12]))
    lead, _ = measure.gate_phase(stored(tmp_path, "gate", waves), VDD)
    assert lead == pytest.approx(300e-12, abs=2e-12)


def test_step_later_than_its_reading_is_not_counted(tmp_path):
    waves = gate_waves(400e-12, 0.0)
    waves["v(vctrl)"] = control(waves["time"], [(EN_FALL + 15e-9, 2e-3)])
    _, step = measure.gate_phase(stored(tmp_path, "gate", waves), VDD)
    assert step == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", [(0.3, -1.0), (-1.0, 0.3)])
def test_worst_step_is_a_magnitude_in_either_order(tmp_path, order):
    phases = [phase(tmp_path, 300 + 20 * k, 300e-12 + 20e-12 * k, step) for k, step in enumerate(order)]
    found = measure.gating_figures(phases, VDD)
    assert found["gate_step_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["gate_step_300_mv"] == pytest.approx(order[0], abs=0.01)
    assert found["gate_step_320_mv"] == pytest.approx(order[1], abs=0.01)


@pytest.mark.parametrize("order", [({}, {15: -30e-12}), ({15: -30e-12}, {})])
def test_worst_wake_in_either_order(tmp_path, order):
    phases = [phase(tmp_path, 300 + 20 * k, 300e-12 + 20e-12 * k, 0.1, shift) for k, shift in enumerate(order)]
    found = measure.gating_figures(phases, VDD)
    assert found["wake_spacing_err_pct"] == pytest.approx(24, abs=0.2)
    assert min(found["wake_300_pct"], found["wake_320_pct"]) < 0.1


def test_lead_figures_in_ps(tmp_path):
    found = measure.gating_figures([phase(tmp_path, 440, 437e-12, 0.1)], VDD)
    assert found["lead_440_ps"] == pytest.approx(437, abs=2)


def test_next_reference_aims_past_the_run_end(tmp_path):
    time = np.arange(0, 100e-9, STEP)
    lock = stored(tmp_path, "lock", {"time": time, "v(ref)": clock(time, np.arange(1.3e-9, 100e-9, PERIOD))})
    aim = gating.next_reference(lock, VDD)
    assert gating.AIM_AFTER <= aim < gating.AIM_AFTER + PERIOD
    assert (aim + time[-1] - 1.3e-9) / PERIOD == pytest.approx(round((aim + time[-1] - 1.3e-9) / PERIOD), abs=1e-3)


# MISSING OR GARBLED INPUT

def test_no_ref_after_en_fails(tmp_path):
    waves = gate_waves(400e-12, 0.1)
    waves["v(ref)"] = clock(waves["time"], [1.1e-9, 3.1e-9])
    with pytest.raises(measure.MeasureError, match="no REF edge"):
        measure.gate_phase(stored(tmp_path, "gate", waves), VDD)


def test_en_that_never_falls_fails(tmp_path):
    waves = gate_waves(400e-12, 0.1)
    waves["v(en)"] = np.full(len(waves["time"]), VDD)
    with pytest.raises(measure.MeasureError, match="EN never falls"):
        measure.gate_phase(stored(tmp_path, "gate", waves), VDD)


def test_run_too_short_for_the_step_fails(tmp_path):
    waves = {name: value[: int(15e-9 / STEP)] for name, value in gate_waves(400e-12, 0.1).items()}
    with pytest.raises(measure.MeasureError, match="too soon"):
        measure.gate_phase(stored(tmp_path, "gate", waves), VDD)


def test_missing_vctrl_fails(tmp_path):
    waves = gate_waves(400e-12, 0.1)
    del waves["v(vctrl)"]
    with pytest.raises(measure.MeasureError):
        measure.gate_phase(stored(tmp_path, "gate", waves), VDD)


def test_lost_wake_is_no_pass(tmp_path):
    waves = core()
    for k in range(measure.TAPS):
        waves[f"v(clk{k})"] = np.where(waves["time"] > WAKE, 0.0, waves[f"v(clk{k})"])
    gate = stored(tmp_path, "gate", gate_waves(400e-12, 0.1))
    found = measure.gating_figures([(400, gate, stored(tmp_path, "wake", waves))], VDD)
    assert np.isnan(found["wake_spacing_err_pct"])


def test_garbled_gate_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_raw(Path(__file__).parent / "cases" / "relock_garbled.raw")


def test_empty_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.gating_figures([], VDD)


def test_short_locked_run_fails(tmp_path):
    time = np.arange(0, 10e-9, STEP)
    lock = stored(tmp_path, "lock", {"time": time, "v(ref)": clock(time, [1.3e-9, 3.3e-9])})
    with pytest.raises(gating.BenchError):
        gating.next_reference(lock, VDD)


@pytest.mark.parametrize("part", ["", "3"])
def test_unknown_part_fails(tmp_path, monkeypatch, capsys, part):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_PART", part)):
        monkeypatch.setenv(name, value)
    assert gating.main() == 1
    assert "SIGNOFF_PART" in capsys.readouterr().err
