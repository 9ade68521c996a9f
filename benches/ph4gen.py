#!/usr/bin/env python3
# ==============================================================================
# ph4gen.py              overlaps and duty cycles of the ph4gen bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jigdelay.phases import PhaseError, edges, phases, printed, read_log, worst_figures  # noqa: E402

CELL = "jd_ph4gen_1"


def figures(result):
    """NAME = NUMBER lines, overlaps and the lowest duty rounded down, the highest up."""
    lines = worst_figures({CELL: result}) + [f"d_ps = {result.d:.3f}"]
    for (phase, following), overlap in result.overlaps.items():
        lines.append(f"overlap_{phase[-1]}{following[-1]}_ps = {printed(overlap, down=True)}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    log = Path(folder) / "run.log"
    try:
        if not folder or not log.is_file():
            raise PhaseError(f"{CELL}: no run.log in '{folder}'")
        found, failed = read_log(CELL, log.read_text())
        result = phases(CELL, *edges(CELL, found, failed))
        lines = figures(result)
    except PhaseError as error:
        print(f"ph4gen: {error}", file=sys.stderr)
        return 1
    (phase, following), _ = result.least
    print(f"ph4gen: least overlap {phase} to {following}, lowest duty {result.duty_min[0]}, "
          f"highest {result.duty_max[0]}, period {result.period:.3f} ps", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
