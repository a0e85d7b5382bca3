"""Repository root on sys.path."""

import pathlib
import sys

# import lectrimladder from the tree
ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
