"""ngspice runs for the command benches."""

import os
import re
import resource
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


def cpu_seconds():
    """CPU seconds of this process and the runs that it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


class Pipe:
    """One ngspice process in pipe mode that keeps its parsed circuit across runs.

    Each command's output is read up to an echoed marker, written to the
    log, and refused like a batch log: any error line raises
    SimulationError. The circuit, and with it a mismatch draw, stays as
    parsed; only what the commands alter changes between runs.
    """

    MARKER = "altasar_command_done"

    def __init__(self, deck, folder, stem):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{stem}.sp"
        path.write_text(deck if deck.endswith("\n") else deck + "\n")
        self.log_path = folder / f"{stem}.log"
        self.log = self.log_path.open("w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo circuit loaded")

    def command(self, line):
        """Run one control command and return its output."""
        if self.process.poll() is not None:
            raise SimulationError(f"the ngspice process has ended; see {self.log_path}")
        self.process.stdin.write(f"{line}\necho {self.MARKER}\n")
        self.process.stdin.flush()
        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulationError(f"ngspice ended during '{line}'; see {self.log_path}")
            if text.strip() == self.MARKER:
                break
            output.append(text)
        self.log.write("".join(output))
        self.log.flush()
        text = "".join(output)
        try:
            values(text)
        except SimulationError as error:
            raise SimulationError(f"{error} (during '{line}'; see {self.log_path})") from None
        return text

    def measure(self, analysis, name, spec):
        """A .meas figure of the last run, by a meas command."""
        found = values(self.command(f"meas {analysis} {name} {spec}"))
        if name.lower() not in found:
            raise SimulationError(f"measure {name} printed no value; see {self.log_path}")
        return found[name.lower()]

    def close(self):
        """End the process, after a quit where it still runs."""
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        self.process.wait()
        self.log.close()
