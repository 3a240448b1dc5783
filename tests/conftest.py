# Test setup

import sys
from pathlib import Path

# Import the scripts as modules
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
