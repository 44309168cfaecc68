"""What the project's command benches share: signoff's environment and one batch ngspice run."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted")


class BenchError(Exception):
    pass


def environment():
    """Run folder, model header, block netlist and supply that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"the bench needs signoff's environment ({error})") from None


def ngspice(folder, tag, deck):
    """Writes TAG.sp, runs it in batch in the folder, keeps TAG.log and returns the log."""
    path = folder / f"{tag}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(log)
    errors = [line for line in log.split("\n") if FAILURE.match(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in the {tag} run: {(errors or [f'exit code {done.returncode}'])[0]}")
    return log
