"""Logic bench and converter model tests"""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
IDEAL = CASES / "ideal.params"
INPUTS = CASES / "known_inputs.txt"
LSB_MV = 2.0 * 1.0e3 / 1024

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CODES = logic.BENCHES[0]
RESET = logic.BENCHES[1]


def require_icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH, so the logic benches cannot run"


# Summary parsing

def codes_log(planned=300, checked=300, failures=2, wrong=2, summary=None):
    lines = ["progress 300 inputs"]
    for index in range(checked):
        verdict = "FAIL" if index < wrong else "ok"
        lines.append(f"conversion {index} 0.600000000 0.600000000 512 {511 if index < wrong else 512} {verdict}")
    lines += [f"FAIL at 1.0 ns: input {index}" for index in range(wrong)]
    lines.append(summary or f"summary planned {planned} checked {checked} failures {failures}")
    return "\n".join(lines) + "\n"


def test_parse_gives_known_numbers():
    print("parsing a codes log with 300 checked and 2 failures")
    assert logic.parse(codes_log(), CODES) == (300, 2)


def test_parse_reads_reset_log():
    print("parsing a reset log with 4 phases, 12 checked and 1 failure")
    lines = []
    for phase in ("power_up", "falling_release", "rising_release", "short_pulse"):
        for index in range(3):
            lines.append(f"conversion {phase} {index} 0.700000000 0.500000000 614 614 ok")
        lines.append(f"phase {phase} results 3 failures so far 1")
    lines += ["FAIL at 22.0 ns: cmp is x after reset assertion", "summary planned 12 checked 12 failures 1"]
    assert logic.parse("\n".join(lines), RESET) == (12, 1)


@pytest.mark.parametrize("summary", [
    "summary planned 300 checked 3x0 failures 2",
    "summary planned 300 checked 300",
    "summary planned 300 failures 2 checked 300",
    "summary: planned 300 checked 300 failures 2",
])
def test_parse_rejects_garbled_summary(summary):
    print(f"parsing a log whose summary reads {summary!r}")
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse(codes_log(summary=summary), CODES)


def test_parse_rejects_missing_summary():
    print("parsing a log without its summary")
    text = "".join(line + "\n" for line in codes_log().splitlines() if not line.startswith("summary"))
    with pytest.raises(logic.BenchError, match="no summary"):
        logic.parse(text, CODES)


def test_parse_rejects_two_summaries():
    print("parsing a log with two summaries")
    with pytest.raises(logic.BenchError, match="2 summary lines"):
        logic.parse(codes_log() + "summary planned 300 checked 300 failures 0\n", CODES)


def test_parse_rejects_missing_conversion_lines():
    print("parsing a log that lost a conversion line")
    lines = codes_log().splitlines()
    lines.remove("conversion 150 0.600000000 0.600000000 512 512 ok")
    with pytest.raises(logic.BenchError, match="299 conversion lines for 300"):
        logic.parse("\n".join(lines), CODES)


def test_parse_rejects_short_plan():
    print("parsing a log that planned fewer than 256 conversions")
    with pytest.raises(logic.BenchError, match="fewer than 256"):
        logic.parse(codes_log(planned=200, checked=200), CODES)


def test_parse_rejects_uncounted_stop():
    print("parsing a log that stopped early without counting the rest")
    with pytest.raises(logic.BenchError, match="stopped after 290 of 300"):
        logic.parse(codes_log(checked=290, failures=2), CODES)


def test_parse_rejects_failures_without_messages():
    print("parsing logs whose failure count disagrees with their lines")
    with pytest.raises(logic.BenchError, match="counts 1 failures"):
        logic.parse(codes_log(failures=1), CODES)
    with pytest.raises(logic.BenchError, match="counts 0 failures"):
        logic.parse(codes_log(failures=0), CODES)


def test_parse_rejects_missing_phase():
    print("parsing a reset log without its phase lines")
    text = "conversion power_up 0 0.7 0.5 614 614 ok\n" * 12 + "summary planned 12 checked 12 failures 0\n"
    with pytest.raises(logic.BenchError, match="0 phase lines, expected 4"):
        logic.parse(text, RESET)


def test_compile_failure_stops_bench(tmp_path):
    require_icarus()
    print("compiling a bench whose source is missing")
    missing = logic.Bench("missing", "tests/logic/tb_none.sv", "tb_none", min_planned=1, phases=0)
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.compile_bench(missing, tmp_path)


def test_run_failure_stops_bench(tmp_path):
    require_icarus()
    print("running vvp on an image that is not one")
    image = tmp_path / "codes.vvp"
    image.write_text("not an image\n")
    with pytest.raises(logic.BenchError, match="vvp stopped"):
        logic.run_bench(CODES, image, tmp_path)


# Converter model

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    require_icarus()
    folder = tmp_path_factory.mktemp("logic")
    print(f"compiling the codes bench in {folder}")
    return logic.compile_bench(CODES, folder)


def convert(image, params):
    """Codes that the model gives for the known inputs under one parameter file."""
    print(f"converting {INPUTS.name} with {params.name}")
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+inputs={INPUTS}"],
                          cwd=image.parent, capture_output=True, text=True, timeout=60)
    codes = [int(line.split()[5]) for line in done.stdout.splitlines() if line.startswith("conversion")]
    return done, codes


def known_inputs():
    rows = []
    for line in INPUTS.read_text().splitlines():
        if line and not line.startswith("#"):
            positive, negative, code = line.split()
            rows.append((float(positive), float(negative), int(code)))
    return rows


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#") and fields[0] != "tau":
            values[fields[0]] = float(fields[1])
    return values


def reference_code(positive, negative, values):
    """Code and smallest comparator margin in mV, from the charge equation with settled plates."""
    def top(side, held, code):
        level = values["vcm"] - values[f"weight_{side}_dummy"] * held
        for index in range(10):
            level += values[f"weight_{side}_{index}"] * (((code >> index) & 1) * values["vref"] - held)
        return level

    trial = 512
    margin = float("inf")
    for bit in range(9, -1, -1):
        difference = 1.0e3 * (top("n", negative, 1024 - trial) - top("p", positive, trial)) - values["threshold_mv"]
        margin = min(margin, abs(difference))
        if difference <= 0.0:
            trial &= ~(1 << bit)
        if bit:
            trial |= 1 << (bit - 1)
    return trial, margin


def changed_lines(path):
    ideal = set(IDEAL.read_text().splitlines()[1:])
    other = set(path.read_text().splitlines()[1:])
    return sorted(ideal - other), sorted(other - ideal)


def test_case_files_differ_from_ideal_in_one_line():
    print("comparing the model case files with ideal.params")
    assert changed_lines(CASES / "missing_key.params") == (["weight_n_dummy 0.0009765625"], [])
    assert changed_lines(CASES / "unknown_key.params") == ([], ["weight_p_10 0.0009765625"])
    assert changed_lines(CASES / "garbled_line.params") == (["decision_ns 5"], ["decision_ns five"])
    assert changed_lines(CASES / "threshold_1lsb.params") == (["threshold_mv 0"], ["threshold_mv 1.953125"])
    assert changed_lines(CASES / "weight_p9_double.params") == (["weight_p_9 0.5"], ["weight_p_9 1.0"])


def test_reference_gives_known_codes():
    print("checking the reference equation on the ideal parameters")
    values = read_params(IDEAL)
    assert values["threshold_mv"] == 0 and values["noise_mv"] == 0
    for positive, negative, code in known_inputs():
        assert reference_code(positive, negative, values)[0] == code
        assert reference_code(positive, negative, values)[1] > 0.25 * LSB_MV - 1e-6


def test_model_converts_known_inputs(image):
    done, codes = convert(image, IDEAL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert codes == [code for _, _, code in known_inputs()]
    assert re.search(r"^summary planned 9 checked 9 failures 0$", done.stdout, re.M), done.stdout[-2000:]


@pytest.mark.parametrize("name, message", [
    ("missing_key.params", "weight_n_dummy missing from"),
    ("unknown_key.params", "unknown key weight_p_10"),
    ("garbled_line.params", "bad line in"),
])
def test_model_stops_on_bad_params(image, name, message):
    done, codes = convert(image, CASES / name)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert codes == []


def test_threshold_moves_codes_down(image):
    done, codes = convert(image, CASES / "threshold_1lsb.params")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert codes == [code - 1 for _, _, code in known_inputs()]


def test_positive_msb_weight_moves_codes(image):
    doubled = read_params(CASES / "weight_p9_double.params")
    swapped = dict(doubled, weight_p_9=0.5, weight_n_9=1.0)
    expected = [reference_code(positive, negative, doubled) for positive, negative, _ in known_inputs()]
    other_side = [reference_code(positive, negative, swapped)[0] for positive, negative, _ in known_inputs()]

    # Check that the inputs tell the two sides apart with margin
    assert min(margin for _, margin in expected) > 0.02
    assert sum(code != other for (code, _), other in zip(expected, other_side)) >= 6
    assert sum(code != ideal for (code, _), (_, _, ideal) in zip(expected, known_inputs())) >= 6

    done, codes = convert(image, CASES / "weight_p9_double.params")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert codes == [code for code, _ in expected]


# Whole bench

def test_bench_passes_on_rtl(tmp_path):
    require_icarus()
    print(f"running benches/logic.py in {tmp_path}")
    done = subprocess.run(["python3", str(ROOT / "benches" / "logic.py")], cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    assert figures == {"failures": "0", "checked_conversions": "1054"}
    assert (tmp_path / "codes.log").is_file() and (tmp_path / "reset.log").is_file()
