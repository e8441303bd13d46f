"""A comparator deck run about the core's own threshold."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from altasar import ngspice, trim  # noqa: E402
from altasar.comparator_bench import Bench, own_threshold  # noqa: E402

BRACKET_MV = 25.0
HALVINGS = 10
PLACEHOLDER = ".param threshold=0"


def main():
    if len(sys.argv) != 2:
        raise ValueError("usage: threshold_deck.py DECK")
    deck_path = Path(sys.argv[1])
    text = deck_path.read_text()
    if PLACEHOLDER not in text:
        raise ValueError(f"{deck_path} holds no line '{PLACEHOLDER}' to set")
    bench = Bench()
    print(f"{deck_path.name} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    # Bisect the threshold at trim code 0 as a first decision
    # A deck that measures its own first decision is bisected on its own
    # netlist, whose mismatch draws are its own; the recovery deck, whose
    # four cores draw apart on a mismatch sample, takes the bench's.
    title, body = text.split("\n", 1)
    body = body.replace(".include ../spice/comparator.spice\n", "")
    probe = None
    if "first_decision_v" in body:
        threshold, probe = own_threshold(bench, title, body, f"{deck_path.stem}_threshold")
    else:
        threshold = trim.bisect(lambda inputs: bench.decisions([(0, False, value) for value in inputs], "threshold"),
                                [-BRACKET_MV], [BRACKET_MV], HALVINGS, rising=True)[0]
    print(f"threshold {threshold:+.4f} mV", flush=True)

    # Run the deck about it
    body = body.replace(PLACEHOLDER, f".param threshold={threshold * 1e-3:.6e}")
    measures = [line.split()[2].lower() for line in body.splitlines() if line.lower().startswith(".meas")]
    if probe is not None:
        lines = body.rstrip().splitlines()
        if lines[-1].strip().lower() != ".end":
            raise ValueError(f"{deck_path} does not end on .end")
        body = "\n".join(lines[:-1] + [".meas tran probe find v(vbn) at=0", ".end"]) + "\n"
    found = ngspice.run("\n".join([title, bench.includes, body]), bench.folder, deck_path.stem)
    if probe is not None and abs(found["probe"] - probe) > 1e-5:
        raise ngspice.SimulationError(f"vbn at the operating point differs from the bisection's ({probe:.9g} V, then {found['probe']:.9g} V)")
    for name in measures:
        print(f"{name} = {found[name]:.6g}")
    print(f"threshold_mv = {threshold:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"threshold deck failed: {error}", file=sys.stderr)
        sys.exit(1)
