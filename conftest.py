# Puts the project's root on sys.path so that tests import bench/ and model/ as packages.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
