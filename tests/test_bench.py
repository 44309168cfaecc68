import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bertap_bench as bench  # noqa: E402


def test_environment_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_environment_with_a_garbled_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_environment_reads_the_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert bench.environment() == (tmp_path, "header.spice", "cells.spice", 1.62)


@pytest.mark.parametrize("line", ["Error: unknown subckt", "doAnalyses: TRAN:  Timestep too small", "ERROR in line 3"])
def test_failure_lines_are_caught(line):
    assert bench.FAILURE.match(line)


def test_ordinary_lines_pass():
    assert not bench.FAILURE.match("power_mw = 3.9")
