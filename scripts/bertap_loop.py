#!/usr/bin/env python3
"""The loop bench: cold start, lock, gated interval and wake of the whole core, in three transients."""

import os
import re
import subprocess
import sys
from pathlib import Path

import bertap_measure as measure

ROOT = Path(__file__).resolve().parents[1]
TAPS = " ".join(f"v(clk{k})" for k in range(measure.TAPS))

# TIMELINE
ENABLE_ON = 2e-9
RESET_OFF = 52e-9
ENABLE_OFF = 352e-9
LOCK_STOP = ENABLE_OFF + 20e-9
GATED = 5e-6
WAKE_AT = 1e-9
WAKE_STOP = 82e-9

# The gated transient starts from the state that ends the locked one and runs with a 1 ns
# step, because nothing switches in it. The locked and wake transients take a 50 ps step with a
# tight truncation error, which put edges within 0.4% of a 5 ps run at a third of its cost.
PHASES = {
    "lock": f"""
venable enable_source 0 pwl(0 0 {ENABLE_ON} 0 {ENABLE_ON + 1e-10} {{vdd}} {ENABLE_OFF} {{vdd}} {ENABLE_OFF + 1e-10} 0)
vreset reset_source 0 pwl(0 {{vdd}} {RESET_OFF} {{vdd}} {RESET_OFF + 1e-10} 0)
.ic v(xcore.vctrl)=0
.save {TAPS} v(xcore.fb) v(en) v(rst) v(supply) i(vsupply)
.tran 2p {LOCK_STOP} 0 50p
.control
run
let supply_power = -v(supply)*i(vsupply)
meas tran power_w avg supply_power from={ENABLE_OFF - 200e-9} to={ENABLE_OFF}
let power_mw = 1000*power_w
echo "power_mw = $&power_mw"
let fb = v(xcore.fb)
write lock.raw {TAPS} fb v(en) v(rst)
wrnodev lock.ic
quit
.endc
""",
    "gated": f"""
.include lock.ic
venable enable_source 0 0
vreset reset_source 0 0
.save i(vsupply) v(xcore.vctrl)
.tran 1n {GATED - 20e-9} 0 1n uic
.control
run
let supply_current = -i(vsupply)
meas tran gated_idd avg supply_current from={GATED - 1.02e-6} to={GATED - 20e-9}
let gated_idd_ua = 1e6*gated_idd
echo "gated_idd_ua = $&gated_idd_ua"
let droop = 1000*(v(xcore.vctrl)[0]-v(xcore.vctrl)[length(v(xcore.vctrl))-1])
echo "gated_droop_mv = $&droop"
wrnodev gated.ic
quit
.endc
""",
    "wake": f"""
.include gated.ic
venable enable_source 0 pwl(0 0 {WAKE_AT} 0 {WAKE_AT + 1e-10} {{vdd}})
vreset reset_source 0 0
.save {TAPS} v(xcore.fb) v(en)
.tran 2p {WAKE_STOP} 0 50p uic
.control
run
let fb = v(xcore.fb)
write wake.raw {TAPS} fb v(en)
quit
.endc
""",
}
WANTED = {"lock": ["power_mw"], "gated": ["gated_idd_ua", "gated_droop_mv"], "wake": []}


class BenchError(Exception):
    pass


def top_cell():
    """The top subcircuit alone, since signoff supplies the blocks under it."""
    text = (ROOT / "circuits/bertap.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def deck(phase, header, netlist, leak):
    return "\n".join([
        f"* bertap loop, {phase}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        top_cell(),
        f".param leak={leak}",
        ".options klu trtol=1" if phase != "gated" else ".options klu",
        (ROOT / "benches/loop_core.sp").read_text(),
        PHASES[phase],
        ".end",
        "",
    ])


def simulate(phase, folder, header, netlist, leak):
    path = folder / f"{phase}.sp"
    path.write_text(deck(phase, header, netlist, leak))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{phase}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in the {phase} run: {(errors or [f'exit code {done.returncode}'])[0]}")
    values = {}
    for name in WANTED[phase]:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found or found[-1] == "failed":
            raise BenchError(f"the {phase} run did not measure {name}")
        values[name] = float(found[-1])
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: the bench needs signoff's environment ({error})", file=sys.stderr)
        return 1
    leak = os.environ.get("SIGNOFF_LEAK", "0")
    figures = {}
    try:
        for phase in PHASES:
            figures.update(simulate(phase, folder, header, netlist, leak))
        lock = measure.read_raw(folder / "lock.raw")
        wake = measure.read_raw(folder / "wake.raw")
        figures.update(measure.loop_figures(lock, wake, vdd))
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
