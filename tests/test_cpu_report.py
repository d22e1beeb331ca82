"""CPU report of a CI run"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cpu_report  # noqa: E402


def test_times_sums_children_user_and_system():
    text = "0m1.000s 0m0.500s\n2m30.500s 0m29.500s\n"
    assert cpu_report.parse_times(text) == pytest.approx(180.0)


def test_times_garbled_fails():
    with pytest.raises(ValueError):
        cpu_report.parse_times("0m1.000s 0m0.500s\n2 minutes\n")
    with pytest.raises(ValueError):
        cpu_report.parse_times("")


def test_runs_and_shares(tmp_path):
    for corner, minutes in (("tt_0p70v_25c", "4.5"), ("ss_0p665v_125c_wire_2", "12.25")):
        run = tmp_path / "spec" / "loop" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"loop: start\nlocked = 1\ncpu_min = {minutes}\n")
    fault = tmp_path / "faults" / "band_order" / "run" / "spec" / "tuning" / "tt_0p70v_25c"
    fault.mkdir(parents=True)
    (fault / "command.log").write_text("cpu_min = 3.5\n")
    silent = tmp_path / "spec" / "tuning" / "ff_0p735v_m40c"
    silent.mkdir(parents=True)
    (silent / "command.log").write_text("tuning: stopped\n")

    runs = cpu_report.bench_runs(tmp_path)
    assert runs[Path("spec/loop/ss_0p665v_125c_wire_2")] == pytest.approx(12.25)
    assert runs[Path("spec/tuning/ff_0p735v_m40c")] is None

    text = cpu_report.report(tmp_path, 60 * 30.0)
    assert "loop/ss_0p665v_125c_wire_2" in text
    loop_line = next(line for line in text.splitlines() if line.split()[:1] == ["loop"])
    assert float(loop_line.split()[-1]) == pytest.approx(16.75)
    fault_line = next(line for line in text.splitlines() if line.startswith("faults/band_order/run: tuning "))
    assert float(fault_line.split()[-1]) == pytest.approx(3.5)
    assert "printed no CPU figure" in text
    assert "9.75" in text  # 30 - 16.75 - 3.5 left for everything else
