#!/usr/bin/env python3
"""The loop bench: runs the lock, gated and wake decks of the whole core in turn and measures them."""

import os
import re
import sys
from pathlib import Path

import bertap_measure as measure
from bertap_bench import BenchError, environment, ngspice

ROOT = Path(__file__).resolve().parents[1]

PHASES = ("lock", "gated", "wake")
WANTED = {"lock": ["power_mw"], "gated": ["gated_idd_ua", "gated_droop_mv"], "wake": []}
INCLUDES = ("loop_core.inc", "tap_loads.inc")


def top_cell():
    """The top subcircuit alone, since signoff supplies the blocks under it."""
    text = (ROOT / "circuits/bertap.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def deck(name, header, netlist):
    """The plain deck benches/NAME.sp, with signoff's models and blocks in place of the circuit files."""
    lines = (ROOT / f"benches/{name}.sp").read_text().split("\n")
    body = [line for line in lines[1:] if not line.lower().startswith(".include ../circuits/")]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', top_cell(), *body])


def stage_includes(folder, leak):
    for name in INCLUDES:
        text = (ROOT / "benches" / name).read_text()
        if name == "loop_core.inc":
            if ".param leak=0\n" not in text:
                raise BenchError("benches/loop_core.inc has no '.param leak=0' line")
            text = text.replace(".param leak=0\n", f".param leak={leak}\n")
        (folder / name).write_text(text)


def simulate(phase, folder, header, netlist):
    log = ngspice(folder, phase, deck(f"loop_{phase}", header, netlist))
    values = {}
    for name in WANTED[phase]:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found or found[-1] == "failed":
            raise BenchError(f"the {phase} run did not measure {name}")
        values[name] = float(found[-1])
    return values


def main():
    try:
        folder, header, netlist, vdd = environment()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    leak = os.environ.get("SIGNOFF_LEAK", "0")
    figures = {}
    try:
        stage_includes(folder, leak)
        for phase in PHASES:
            figures.update(simulate(phase, folder, header, netlist))
        lock = measure.read_raw(folder / "lock.raw")
        wake = measure.read_raw(folder / "wake.raw")
        figures.update(measure.loop_figures(lock, wake, vdd))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
