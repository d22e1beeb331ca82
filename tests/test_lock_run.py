"""Typical-corner lock run"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import lock_run  # noqa: E402


def test_follower_keeps_a_partial_line_for_later(tmp_path):
    log = tmp_path / "command.log"
    follower = lock_run.Follower(log)
    assert follower.lines() == []
    log.write_text("loop: first\nloop: sec")
    assert follower.lines() == ["loop: first"]
    with log.open("a") as handle:
        handle.write("ond\n")
    assert follower.lines() == ["loop: second"]
    assert follower.lines() == []


def test_progress_keeps_stage_lines_only():
    lines = ["loop: preset search done, 1.2 CPU-minutes so far", "loop: ring period from 1.0 ns, 312.5 ps, refs high",
             "power_mw = 0.95", "locked = 1", "loop: not locked: divider count wrong"]
    assert lock_run.progress_lines(lines) == [lines[0], lines[3], lines[4]]


def test_rows_are_taken_from_signoff_lines():
    text = "loop tt: locked=1\nrow lock, met on the schematic: 1\nrow model_agreement, missed: 28 %\nNot a sign-off."
    assert lock_run.row_lines(text) == ["row lock, met on the schematic: 1", "row model_agreement, missed: 28 %"]


def test_locked_takes_the_last_line():
    assert lock_run.locked_value("locked = 0\nmore\nlocked = 1\n") == 1
    assert lock_run.locked_value("locked = 1\nlocked = 0\n") == 0


def test_locked_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        lock_run.locked_value("loop: transistor run\n")
    with pytest.raises(ValueError):
        lock_run.locked_value("locked = yes\n")
