#!/usr/bin/env python3
# ==============================================================================
# ph4gen_range.py        worst overlap and duty over the ph4gen_range cases
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jigdelay.phases import PhaseError, case_figures, read_cases, worst, worst_figures  # noqa: E402

CELL = "jd_ph4gen_1"
CASES = ("odd_light", "even_light", "slow_edge")


def figures(results):
    """NAME = NUMBER lines, the worst over the cases first, then each case's own."""
    lines = worst_figures(results)
    for case, result in results.items():
        lines += case_figures(case, result) + [f"{case}_d_ps = {result.d:.3f}"]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    log = Path(folder) / "run.log"
    try:
        if not folder or not log.is_file():
            raise PhaseError(f"{CELL}: no run.log in '{folder}'")
        results = read_cases(CELL, log.read_text(), CASES)
        lines = figures(results)
    except PhaseError as error:
        print(f"ph4gen_range: {error}", file=sys.stderr)
        return 1

    least, lowest, highest = worst(results)
    print(f"ph4gen_range: least overlap {least[1][0]} to {least[1][1]} in {least[0]}, "
          f"lowest duty {lowest[1]} in {lowest[0]}, highest {highest[1]} in {highest[0]}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
