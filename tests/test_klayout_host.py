# ==============================================================================
# test_klayout_host.py   primitives placed in KLayout with string parameters
# ==============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_klayout_host_places_primitives():
    done = subprocess.run(["make", "--no-print-directory", "test-klayout"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "12 cells placed, 0 failed" in done.stdout
