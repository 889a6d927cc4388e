"""Test setup."""

import sys
from pathlib import Path

# put the project root on the path, so the model package imports from any folder
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
