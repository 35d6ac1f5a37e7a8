"""Test setup"""

import sys
from pathlib import Path

# Put the work tree first so a bare pytest finds the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
