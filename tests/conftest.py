import sys
from pathlib import Path

# Test the checkout's own package even where an older copy is installed.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
