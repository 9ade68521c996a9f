# ==============================================================================
# conftest.py            test paths
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).parent.parent))
