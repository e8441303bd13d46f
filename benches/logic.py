"""SAR logic benches around the converter model."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "sar_adc_model.sv"]
PARAMS = ROOT / "tests" / "cases" / "model" / "ideal.params"

SUMMARY = re.compile(r"summary planned (\d+) checked (\d+) failures (\d+)")
CONVERSION = re.compile(r"conversion (\S+ )?\d+ \S+ \S+ -?\d+ \S+ +(ok|FAIL)")


class BenchError(Exception):
    pass


@dataclass
class Bench:
    name: str
    source: str
    top: str
    min_planned: int
    phases: int


BENCHES = [
    Bench("codes", "tests/logic/tb_model_codes.sv", "tb_model_codes", min_planned=256, phases=0),
    Bench("reset", "tests/logic/tb_model_reset.sv", "tb_model_reset", min_planned=12, phases=4),
]


def parse(text, bench):
    """Checked conversions and failures from a bench's log, after checking that the log is whole."""
    lines = text.splitlines()

    # Find the one summary line
    summaries = [line for line in lines if line.startswith("summary")]
    if not summaries:
        raise BenchError(f"{bench.name} bench printed no summary line")
    if len(summaries) > 1:
        raise BenchError(f"{bench.name} bench printed {len(summaries)} summary lines")
    match = SUMMARY.fullmatch(summaries[0].strip())
    if not match:
        raise BenchError(f"{bench.name} bench summary is garbled: {summaries[0]!r}")
    planned, checked, failures = (int(group) for group in match.groups())

    # Match the summary against the lines above it
    conversions = [line for line in lines if line.startswith("conversion")]
    for line in conversions:
        if not CONVERSION.fullmatch(line.strip()):
            raise BenchError(f"{bench.name} bench conversion line is garbled: {line!r}")
    wrong = sum(line.rstrip().endswith("FAIL") for line in conversions)
    messages = sum(line.startswith("FAIL") for line in lines)
    phases = sum(line.startswith("phase ") for line in lines)

    if len(conversions) != checked:
        raise BenchError(f"{bench.name} bench printed {len(conversions)} conversion lines for {checked} checked")
    if planned < bench.min_planned:
        raise BenchError(f"{bench.name} bench planned {planned} conversions, fewer than {bench.min_planned}")
    if checked > planned:
        raise BenchError(f"{bench.name} bench checked {checked} of {planned} planned conversions")
    if failures < planned - checked:
        raise BenchError(f"{bench.name} bench stopped after {checked} of {planned} conversions without counting the rest")
    if failures < wrong or (failures > 0) != (messages > 0):
        raise BenchError(f"{bench.name} bench counts {failures} failures against {wrong} wrong codes and {messages} messages")
    if phases != bench.phases:
        raise BenchError(f"{bench.name} bench printed {phases} phase lines, expected {bench.phases}")
    return checked, failures


def compile_bench(bench, folder):
    image = folder / f"{bench.name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tests" / "logic"), "-s", bench.top, "-o", str(image)]
    command += [str(path) for path in SOURCES] + [str(ROOT / bench.source)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog not found: {error}") from error
    (folder / f"{bench.name}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the {bench.name} bench:\n{done.stdout}{done.stderr}")
    if done.stderr.strip():
        print(f"{bench.name}: iverilog warnings\n{done.stderr.rstrip()}", flush=True)
    return image


def run_bench(bench, image, folder):
    """Run one image, echoing its progress and failure lines, and return its whole output."""
    command = ["vvp", "-n", str(image), f"+params={PARAMS}"]
    log = folder / f"{bench.name}.log"
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"vvp not found: {error}") from error

    # Stream the log
    lines = []
    with open(log, "w") as stream:
        for line in process.stdout:
            stream.write(line)
            lines.append(line)
            if line.startswith(("progress", "FAIL", "phase")):
                print(f"{bench.name}: {line.rstrip()}", flush=True)
    status = process.wait()
    text = "".join(lines)
    if status != 0:
        raise BenchError(f"vvp stopped the {bench.name} bench with status {status}:\n{text[-2000:]}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    for path in SOURCES + [PARAMS]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    print(f"logic benches in {folder}", flush=True)

    checked_total = 0
    failures_total = 0
    for bench in BENCHES:
        print(f"{bench.name}: compiling {bench.source}", flush=True)
        image = compile_bench(bench, folder)
        print(f"{bench.name}: running with {PARAMS.relative_to(ROOT)}", flush=True)
        checked, failures = parse(run_bench(bench, image, folder), bench)
        print(f"{bench.name}: {checked} conversions checked, {failures} failures", flush=True)
        checked_total += checked
        failures_total += failures

    # Print figures
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic benches took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)
    print(f"failures = {failures_total}")
    print(f"checked_conversions = {checked_total}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
