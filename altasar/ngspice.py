"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters|"
                   r"could not find a valid modelname|is not a valid .* line", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)|^\s*(\w+)\s*=\s*failed\s*$", re.I)


class SimulationError(RuntimeError):
    pass


def signoff_includes():
    """Include lines for the corner's header and the bench's cells that signoff hands a command."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name, "")
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} does not name a file ({path!r}); run the bench through signoff")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def values(text):
    """Printed figures of a log, or SimulationError for any error line or failed measure."""
    found = {}
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"ngspice: {line.strip()[:200]}")
        failed = FAILED.match(line)
        if failed:
            raise SimulationError(f"measure {next(filter(None, failed.groups()))} found no event")
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(deck, folder, stem):
    """Run a deck in batch mode in its folder and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        causes = [line.strip()[:200] for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
        raise SimulationError(f"ngspice exited with {done.returncode} ({causes[0] if causes else 'no error line'}); see {log}")
    return values(done.stdout + "\n" + done.stderr)
