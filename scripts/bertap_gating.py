#!/usr/bin/env python3
"""One half of the gating sweep: a locked run, then for each phase of EN against REF a gating, 5 us gated and a wake."""

import os
import re
import shutil
import sys

import numpy as np

import bertap_loop as loop
import bertap_measure as measure
from bertap_bench import BenchError, environment, ngspice

# REF edge this long after EN falls, 20 ps apart across the window where a comparison starts
# just before the lock control has reacted to EN. The two halves run side by side, each from a
# lock of its own.
LEADS_PS = {"1": tuple(range(300, 441, 20)), "2": tuple(range(460, 601, 20))}
# The first REF edge that a phase aims at lies this long after the locked run ends, clear of the
# restart. EN crosses half the supply at the pin about 60 ps after its source starts to fall
# (half the 100 ps ramp, then the 1 kOhm source into the pin).
AIM_AFTER = 3e-9
SOURCE_TO_PIN = 60e-12
# The lead that a run makes must lie this close to the wanted one.
LEAD_TOLERANCE = 15e-12


def next_reference(lock, vdd):
    """Run time, after the locked run, of the first REF edge at least AIM_AFTER past its end."""
    time = measure.vector(lock, "time")
    edges = measure.crossings(time, measure.vector(lock, "ref"), vdd / 2)
    if len(edges) < 10:
        raise BenchError("the locked run has fewer than ten REF edges")
    period = float(np.mean(np.diff(edges[-9:])))
    end = float(time[-1])
    count = int(np.ceil((end + AIM_AFTER - edges[-1]) / period))
    return edges[-1] + count * period - end


def gate_deck(header, netlist, en_fall):
    text = loop.deck("gating_gate", header, netlist)
    if ".param en_fall=3n\n" not in text:
        raise BenchError("benches/gating_gate.sp has no '.param en_fall=3n' line")
    return text.replace(".param en_fall=3n\n", f".param en_fall={en_fall:.6e}\n")


def run_phase(folder, header, netlist, vdd, wanted, aim):
    phase = folder / f"lead_{wanted}"
    shutil.rmtree(phase, ignore_errors=True)
    phase.mkdir()
    for name in ("loop_core.inc", "tap_loads.inc", "locked.ic"):
        shutil.copy(folder / name, phase / name)
    ngspice(phase, "gate", gate_deck(header, netlist, aim - wanted * 1e-12 - SOURCE_TO_PIN))
    gate = measure.read_raw(phase / "gate.raw")
    lead, _ = measure.gate_phase(gate, vdd)
    if abs(lead - wanted * 1e-12) > LEAD_TOLERANCE:
        raise BenchError(f"the {wanted} ps phase made a lead of {1e12 * lead:.1f} ps")
    for step in ("gated", "wake"):
        log = ngspice(phase, step, loop.deck(f"loop_{step}", header, netlist))
        if step == "gated" and not re.search(r"(?m)^gated_idd_ua\s*=\s*[-+0-9.]", log):
            raise BenchError(f"the gated run of the {wanted} ps phase did not finish")
    return wanted, gate, measure.read_raw(phase / "wake.raw")


def main():
    try:
        folder, header, netlist, vdd = environment()
        part = os.environ.get("SIGNOFF_PART", "")
        if part not in LEADS_PS:
            raise BenchError(f"SIGNOFF_PART is '{part}', not one of {', '.join(LEADS_PS)}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        loop.stage_includes(folder, os.environ.get("SIGNOFF_LEAK", "0"))
        ngspice(folder, "lock", loop.deck("gating_lock", header, netlist))
        aim = next_reference(measure.read_raw(folder / "lock.raw"), vdd)
        phases = [run_phase(folder, header, netlist, vdd, wanted, aim) for wanted in LEADS_PS[part]]
        figures = measure.gating_figures(phases, vdd)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
