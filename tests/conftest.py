"""Test set-up"""
import sys
from pathlib import Path

# Import bench modules by their own names, as the bench scripts do
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
