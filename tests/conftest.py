"""Puts the repository root on sys.path, so `pytest tests` imports lectrimladder from the tree."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
