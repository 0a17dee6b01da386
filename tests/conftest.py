import sys
from pathlib import Path

# the tests import the hush package from the work tree, which is not installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
