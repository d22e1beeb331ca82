"""Test set-up"""
import sys
from pathlib import Path

# Import bench modules by their own names, as the bench scripts do
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

# Load the loop model package now, because bench modules put benches/ first on the path, where
# "model" is the model bench
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402,F401
